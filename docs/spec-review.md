# The specification table as written: the first milestone's analysis

The statement of work, requirement 2, gives the table and says: "At the first milestone, the tool's
hand analysis confirms or revises the table, with reasons. The table is fixed after that." This page
is that analysis. It **confirms every row at the statement's figure**: `spec/comparator.spec` holds
each limit exactly as written (supply 3.3 V, clock 20 MHz, noise 200 µV, offset 4 mV, delay 1.5 ns
at 1 mV, common mode 0.8 to 2.5 V, energy 1 pJ, kickback 5 mV onto 200 fF, area 1500 µm²), and
`spec/spec.tcl` refuses a table whose limit is easier than its figure by any amount. For each row it
gives what the row costs (the device or parameter it forces) and where it binds (corner,
temperature, common mode). Three rows are not met by the cells drawn today: the low end of the
common-mode range (and with it the delay and any other row measured at CM 0.8 V), energy and
kickback. None of the three is a physical bound of the task: each has a known circuit that closes it
(below), so the misses are the circuits' to close. They stand on `spec/unmet.txt` with their
measured figures, and no release is cut while that list holds a row.

**Where the numbers come from.** "Tool": `tclsh sizer/sizer.tcl` on the kit's tables (`make
devtables`: tt ff ss fnsp snfp at 0/27/85 °C), equations in `docs/sizer-derivation.md`.
"Measured": ngspice 45 on the project's benches (`bench/`), schematic unless stated: ST and DT
as sized on 2026-12-16 (input pair 48/0.5 µm per side), the DTC as redesigned on 2026-12-17 (pair
96/0.5 µm, `docs/dtc-redesign.md`) with its target wiring; worst over the full grid of 5 corners ×
0/27/85 °C where a corner is named. The references for the physics are the reference paper,
sections 2 to 4 (the three topologies, all with an nMOS input pair under a clocked nMOS tail),
and the noise and latch papers named in `../shared/reference/` (its INDEX.md).

## The rows at a glance

| row | figure | what it forces | binds at | ST / DT / DTC today | met |
| --- | --- | --- | --- | --- | --- |
| supply | 3.3 V | thick-oxide g5v0d10v5 devices; every charge costs C·VDD² = 10.9 fJ per fF | every bench | 3.3 V | yes |
| fclk | 20 MHz | a 25 ns reset the DTC's precharge must recover in; a decision within the evaluation | DTC reset memory; CM 0.8 V, snfp/0 | every decision correct from CM 1.2 V; a wrong decision at CM 0.8 V, snfp/0 (all three) | **no** at CM 0.8 V |
| noise | ≤ 200 µV | pair gm and integration C·ΔV_int | CM 2.5 V, 85 °C; CM 0.8 V, slow n | 174.5 / 159.0 / 163.8 µV at CM 2.5 V; no decision to measure at CM 0.8 V, snfp/0 | **no** at CM 0.8 V |
| offset | ≤ 4 mV | pair W·L ≥ 8.4 µm² | ss_mm/85 (DT 20 % under) | 2.72 / 3.22 / 1.78 mV | yes |
| delay | ≤ 1.5 ns at 1 mV | tail current at the low CM, latch tail | CM 0.8 V: snfp/0 (no decision), ss/85, snfp/85 | 4.56 / 4.02 / 3.85 ns at CM 0.8 V, tt/27; no correct decision at snfp/0; 1.320 / 1.369 / 1.327 ns at CM 1.3 V | **no** (from CM 1.3 V only) |
| cm_low | ≤ 0.8 V | an input pair that conducts at 0.8 V | snfp/85 (the CM sweep); snfp/0 (no decision at all) | 1.3 / 1.3 / 1.2 V (snfp/85), 1.1 V at tt/27 | **no** |
| cm_high | ≥ 2.5 V | headroom of the pair under the tail | (2.8 V everywhere) | 2.8 / 2.8 / 2.8 V | yes |
| energy | ≤ 1 pJ | the integrating C swung by VDD, latch crowbar, clock | CM 2.5 V, ff/85; CM 0.8 V, snfp/0 (double tails) | 2.73 / 3.67 / 7.28 pJ at CM 2.5 V; DT / DTC 34 / 37 pJ at CM 0.8 V, snfp/0 | **no** |
| kickback | ≤ 5 mV on 200 fF | ≤ 1 fC drawn from each source | CM 2.5 V, fnsp/85 | 565 / 571 / 797 mV | **no** |
| area | ≤ 1500 µm² | guard ring, dummies, isolated wells | DTC layout | DTC layout <!--fig:layout.area-->1422 µm² | yes |

The DTC after C extraction of today's (tiered, not yet compact) layout misses more rows (delay,
noise, the CM range); those stand on `spec/unmet.txt` with the compact layout's issue and are
analysed in `docs/layout.md`.

## Rows the cells meet

**supply 3.3 V.** The g5v0d10v5 devices hold 3.3 V with margin. The supply sets the thresholds'
share of the headroom (Vthn 0.84 V, |Vthp| 0.93 V at tt/27; Vthn 1.04 V with 1 V of body bias) and
the price of every swing: C·VDD², 10.9 fJ per fF.

**fclk 20 MHz.** Evaluation needs under 1.5 ns of the 25 ns half period (tool, on the first
sizes: decision plus reset allow ≥ 196 MHz at the slowest corner). What the clock does cost is the
reset: the DTC's 1 µm precharge pMOS take about 12 ns of the 25 ns to recover the pair's drains,
and what is left at the next edge is a decision memory of −35 to −51 µV on the redesigned cell at
85 °C, CM 2.5 V (`docs/sizer-derivation.md`, section 6a). Measured: every decision correct at
20 MHz on all three cells at every CI point.

**noise 200 µV.** The pair integrates its current on C (fn/fp, the ST's X nodes) over a swing
ΔV_int: σ² ≈ 4kTγ/((gm/Id)·C·ΔV_int) (section 6 of the derivation). At 85 °C, γ ≈ 1.3, 200 µV needs
C·(gm/Id)·ΔV_int ≥ 6.4·10⁻¹³ F·V: with gm/Id ≈ 10 and ΔV_int ≈ 2 V (DT) 32 fF per side, with
gm/Id ≈ 8 and the DTC's shorter window (the control pair ends it, ≈ 1.2 V) 67 fF, plus a pair gm
of about 0.8 mS over a 1 ns window: 48 µm at L = 0.5 (ST, DT), 96 µm for the DTC with its wiring.
It binds at the top of the CM range, hot: the tail current rises with the CM, the pair's gm/Id
falls and it nears triode. Measured worst: ST 174.5 µV (fnsp/85), DT 159.0 µV (ff/85), DTC
163.8 µV (ss/85), all at CM 2.5 V.

**offset 4 mV.** Pelgrom with the kit's avt = 8.2 mV·µm: σ = √2·avt/√(W·L) ≤ 4 mV needs
W·L ≥ 8.4 µm² (10.4 µm² with the sizer's 10 % margin). The noise row already asks for 24 µm², so
offset costs nothing more. Measured, 500 seeds at CM 1.9 V, worst of tt_mm/27, ss_mm/85, ff_mm/0
(the DTC: of all nine points): ST 2.72, DT 3.22, DTC 1.78 mV. The row's condition is the middle of
0.8..2.5 V, CM 1.65 V, where CI measures it.

**delay 1.5 ns at 1 mV.** t0 (the pair discharging fn/X) plus tlatch (regeneration from ΔV0). It
forces the input tail's current at the low CM, where the tail is in triode and the pair's
overdrive small, and the latch tail's current. It binds at the lowest CM on slow-n corners, hot:
measured worst at CM 1.3 V ST 1.320 ns (snfp/85), DT 1.369 ns (ss/85), DTC 1.327 ns (ss/85). Down
to 0.8 V it is not held: that is the cm_low row below.

**cm_high 2.5 V.** The nMOS pair works to the top: measured cm_high 2.8 V for all three cells at
every corner. What the top of the range costs is noise (above).

**area 1500 µm².** Tool estimates on the first sizes: ST 626, DT 713 µm². The redesigned DTC:
estimate 1292 µm², layout bounding box <!--fig:layout.area-->1422 µm² (<!--fig:layout.margin-->5.2 % under) with a common-centroid pair, dummies,
guard ring and Msw's isolated p-wells (`docs/layout.md`).

## Rows the cells do not meet

### cm_low

All three topologies of the reference paper (sections 2 to 4) have an nMOS input pair under a
clocked nMOS tail. At CM 0.8 V the pair's Vgs is at most 0.8 V even with the tail node at ground,
below the thick-oxide threshold (0.84 V at tt/27, about 1.0 V at ss/0 °C): the pair runs in weak
inversion at microamps and fn/fp take nanoseconds to fall. The tool at ss/0 °C, 1 mV:

| ss, 0 °C, 1 mV (tool) | CM 0.8 V | 1.0 V | 1.2 V | 1.3 V |
| --- | --- | --- | --- | --- |
| ST | 16.7 ns | 3.0 ns | 1.51 ns | 1.22 ns |
| DT | 15.8 ns | 2.6 ns | 1.35 ns | 1.13 ns |
| DTC | 15.9 ns | 2.6 ns | 1.34 ns | 1.12 ns |

Measured on the first (wider) sizes at ss/0 °C, CM 0.8 V: ST 9.8 ns, DT 6.1 ns. On today's
cells (2026-12-17, short form, 1 mV, both polarities) at CM 0.8 V: ST / DT / DTC 4.56 / 4.02 /
3.85 ns at tt/27, 4.48 / 4.01 / 3.77 ns at ss/85, 6.65 / 5.12 / 5.07 ns at snfp/85, and no correct
decision at snfp/0 (all three; the ST also at ss/0 and snfp/27). There the noise bench finds no
decision to measure (NaN), the clock row fails (a wrong decision at 20 MHz), and the double tails'
latch conducts through the evaluation: 34 / 37 pJ (DT / DTC) at snfp/0 against 1 pJ. The CM sweep of
today's cells gives cm_low 1.3 V (ST, DT; ss/85 and snfp/85, 1.0-1.2 V elsewhere) and 1.2 V (DTC;
ss/85, snfp/0, snfp/85). No sizing of an nMOS pair reaches 0.8 V: a wider pair only lowers the
current density further. A pMOS pair mirrors the problem at the top: at CM 2.5 V its |Vgs| is at
most 3.3 − 2.5 = 0.8 V, below |Vthp| (0.93 V tt, about 1.03 V at ss and snfp). **What closes it:** a
rail-to-rail input stage, nMOS and pMOS pairs both feeding fn/fp, so that one pair conducts at
every CM from 0.8 to 2.5 V. It adds input capacitance (kickback, energy), and the sizer needs its
analysis. CI measures the low end at CM 0.8 V; the figures stand on `spec/unmet.txt`.

### energy

Each decision swings the integrating capacitance by about VDD on both sides: E ≥ 2·C·VDD² for
the noise stage alone. With the noise row's C (32-67 fF per side, above) that is 0.70-1.46 pJ
before the latch stage's crowbar current (the latch tail drives against MR1/MR2 until they
release), the clock buffer and its loads, the outputs and hold latch, and the pair's channel and
common-source charge returned in reset, which rises with the CM. So the row binds at CM 2.5 V
and at ff/85 (the largest currents and junction charge). Measured at tt/27: ST 2.60, DT 3.43, DTC
6.85 pJ; worst, ff/85: 2.73, 3.67, 7.28 pJ.

Noise and energy trade through the integrating C: scaling C by a multiplies σ² by 1/a and the
C-dependent energy by a, so holding σ at exactly 200 µV costs at least E·(σ/200 µV)² on a given
cell. With each cell's worst noise and worst energy: ST 2.1, DT 2.3, DTC 4.9 pJ, before any margin.
These topologies, as sized in strong inversion at the top of the CM range (gm/Id 8-12), cannot reach
1 pJ by sizing. The bound itself is lower: σ²·E ≥ 8kTγ·VDD²/((gm/Id)·ΔV_int), and a pair in weak
inversion (gm/Id near 25 V⁻¹ at 85 °C) integrating over 2 V needs only about 0.3 pJ in that stage at
200 µV. **What closes it:** a different first stage that keeps the pair at high gm/Id over the whole
CM range and meters its charge, for example a dynamic-bias stage whose tail is a capacitor instead
of a clocked device, with a latch stage that draws no crowbar current. The figures stand on
`spec/unmet.txt`.

### kickback

When the comparator fires, each input device pulls a charge from its source
(`docs/sizer-derivation.md`, section 9):

    Q = Cgd·VDD + W·∫ cgg dVgs (reset Vgs → evaluation Vgs) + ½·Cox·W·L·(Vcm − Vthn)

the drain falling through the overlap, the gate charge as the tail node steps down, and, once fn
falls below Vcm − Vth, half the channel (triode). With the kit's 0.32 fF/µm overlap, one micron of
pair width at L = 0.5 costs about 2.4 fC at CM 2.5 V (1.06 fC overlap, 0.66 fC gate charge, 0.70 fC
channel). The row allows 5 mV × 200 fF = 1 fC per source: the overlap term alone limits the pair to
under 1 µm. The offset row alone (W·L ≥ 8.4 µm²) leaves about 25 fC at any W/L (the area terms scale
with W·L), about 0.1 V on 200 fF; the noise row's 48 µm (96 µm for the DTC) about 0.45 V (0.7 V).
Measured, CM peak on the 200 fF sampled node at CM 2.5 V, tt/27: ST 530, DT 536, DTC 732 mV (2.0-2.2
fC per µm of pair width on ST and DT); worst at fnsp/85: 565, 571, 797 mV. It binds at the top of
the CM range (the channel term) and hot. **What closes it:** a circuit that keeps the pair's charge
off the source: a cross-coupled neutralising pair (dummy devices whose overlap charge cancels the
pair's Cgd·VDD), a cascode or an isolating preamplifier in front of the pair, or a first stage whose
drains do not swing by VDD. The figures stand on `spec/unmet.txt`.

## What follows from the table

The sizer sizes to these limits with its margins (`docs/sizer-derivation.md#margins`); where no
design holds them, `size` says so and writes nothing, and the cells keep the sizes the benches
judge. The rows above that the cells miss are listed, measured, at every CI point, and each leaves
the list only when CI measures it met: the CM range with a rail-to-rail input stage, energy and
kickback with a different first stage. The table itself does not change.
