# Specification review (first milestone)

The statement of work (`../shared/reference/statement-of-work.txt`, requirement 2) lets the tool's
hand analysis confirm or revise each row of the table once, at this milestone, with reasons; the
table (`spec/comparator.spec`) is fixed from here on. Every row of the statement stays, its
figure printed beside the project's limit.

**Source of the numbers.** "Tool" figures are `tclsh sizer/sizer.tcl` on the kit's tables
(`make devtables`: tt ff ss fnsp snfp, 0/27/85 °C), worst over corners, temperatures and the
common modes of the table; derivations in `docs/sizer-derivation.md`. "Measured" figures are
ngspice schematic simulations of this project's benches (`bench/`, `scripts/run_bench.sh`) on the
*provisional* sizes that the tool chose before this review (input pair W = 96–128 µm, L = 0.5,
tt 27 °C unless stated; Monte Carlo at tt_mm with seeds 1–40); they were used to check the
model's capacitances and kickback, not to set limits. The model's remaining errors against
ngspice (next section) are what issue 4 closes; a 10 % design margin is held on every row.

**State of the model at the review** (tool against ngspice, provisional sizes, tt 27 °C):
kickback −15 % (ST, DT) and −2 % (DTC) at CM 2.5 V; DT delay −4 % to −13 % at CM 1.65–2.5 V
but +40 % at CM 0.8 V; DT noise +11 %; ST delay −33 % at CM ≥ 1.65 V (the StrongARM's slow tail
node and clock edge are not yet modelled); energy low by up to 1.6× on those large designs.
The revised limits below keep margin for these.

## Confirmed rows

| row | SoW | limit | reason |
| --- | --- | --- | --- |
| supply | 3.3 V | 3.3 V | The thick-oxide g5v0d10v5 devices hold 3.3 V with margin; all benches run at it. |
| fclk | 20 MHz | 20 MHz | Tool: the slowest decision plus reset allows ≥ 196 MHz (DTC ss 85 °C), ten times the clock. Measured: every decision correct at 20 MHz (ST, DT, provisional sizes, tt 27 °C). |
| noise | 200 µV | 200 µV | The reason the block exists ("a quiet clocked comparator"). It binds every topology (tool worst: ST 179 µV at ff 85 °C, DT and DTC 179 µV at fnsp 85 °C, against a 180 µV target); it is kept and the rows below are revised around it. |
| offset | 4 mV | 4 mV | Pelgrom with the kit's avt = 8.2 mV·µm: σ_pair = √2·avt/√(WL) ≤ 3.6 mV (10 % margin) needs W·L ≥ 10.4 µm². The noise row already asks for a larger pair (W·L = 24 µm²), so the offset row costs nothing more: tool 2.6 (ST) / 2.7 (DT) / 3.3 (DTC) mV. Measured 1.69 mV (ST, 40 seeds, provisional W = 96). |
| delay | 1.5 ns at 1 mV | 1.5 ns | Held at every corner from CM 1.3 V upward (tool worst 1.32 ns ST snfp 85 °C; DT 1.29 ns; DTC 1.28 ns). At 20 MHz the evaluation half-period is 25 ns, so the row is not what binds the system; relaxing it (tried at 3 and 5 ns) buys back neither the kickback nor the energy below, because noise fixes gm·T_int and hence the pair. Kept. |
| cm_high | 2.5 V | 2.5 V | The nMOS pair works up to the top: measured cm_high 2.8 V for ST, DT and DTC (tt 27 °C, the cells' first drawing before sizing); the tool holds every row at 2.5 V. |
| area | 1500 µm² | 1500 µm² | Tool estimate 626 (ST) / 713 (DT) / 739 (DTC) µm²; the layout's bounding box will replace it. |

## Revised rows

### cm_low
**0.8 V → 1.3 V.** All three reference topologies (`../shared/reference/001_deab3ac3657941d6.txt`,
Figs. 1, 3, 5) have an nMOS input pair under a clocked nMOS tail. At CM 0.8 V the pair's Vgs is
below the thick-oxide threshold (0.84 V tt, ≈ 1.0 V ss 0 °C), so it runs in weak inversion at
microamps and fn/fp discharge takes nanoseconds:

| ss, 0 °C, 1 mV (tool) | CM 0.8 V | 1.0 V | 1.2 V | 1.3 V |
| --- | --- | --- | --- | --- |
| ST | 16.7 ns | 3.0 ns | 1.51 ns | 1.22 ns |
| DT | 15.8 ns | 2.6 ns | 1.35 ns | 1.13 ns |
| DTC | 15.9 ns | 2.6 ns | 1.34 ns | 1.12 ns |

Measured (provisional sizes): at ss 0 °C, CM 0.8 V, ST decides in 9.8 ns and DT in 6.1 ns; the
CM sweep at ss 0 °C gives cm_low = 1.3 V for ST. No sizing brings 0.8 V under 1.5 ns: a wider pair
only lowers the current density further. A pMOS pair mirrors the problem: at CM 2.5 V its
|Vgs| ≤ 3.3 − 2.5 = 0.8 V, below |Vthp| (0.93 V tt, ≈ 1.03 V at snfp/ss), so it fails the top of
the range. Only a complementary input stage (nMOS and pMOS pairs both feeding fn/fp) keeps
0.8–2.5 V; it is not one of the reference's three topologies, it doubles the input capacitance
(kickback, energy) and needs its own analysis. We keep the three reference topologies and revise
the row to 1.3 V, the lowest CM at which all three hold the delay row at ss 0 °C with margin.
A complementary-input variant that restores 0.8 V is proposed as a separate issue.

### kickback
**5 mV → 600 mV** (the worse of the CM and differential peak on a 200 fF sampled node, as before).
The charge that an input device pulls from its source when the comparator fires is
(`docs/sizer-derivation.md` §9):

    Q = Cgd·VDD + W·∫ cgg dVgs (reset Vgs → evaluation Vgs) + ½·Cox·W·L·(Vcm − Vthn)

— the drain falling through the overlap, the gate charge as the tail node steps down, and,
once fn falls below Vcm − Vth, half the channel (triode). With the kit's 0.32 fF/µm overlap and
0.84 fF of channel per µm of width at L = 0.5, every micron of input width costs about 2.4 fC at
CM 2.5 V (1.06 fC overlap, 0.66 fC gate charge, 0.70 fC triode channel). Noise fixes the pair: σ² = 4kTγ/(gm·T_int), so at T_int ≈ 1 ns (the delay row) and
85 °C, gm ≥ 0.8 mS, i.e. W ≈ 40–50 µm at the current densities the tail allows; offset alone would
already need W·L ≥ 10.4 µm². That is Q ≈ 120 fC for W = 48 µm, and on 200 fF (plus the pair's own 65 fF) a
CM step of about 0.45 V: tool worst 458 (ST) / 466 (DT) / 466 (DTC) mV; measured 0.82 / 0.95 / 0.73 V on
the wider provisional pairs and 0.12 V even on an 8 µm pair that fails the offset row. The
statement's 5 mV would need Q ≤ 1 fC, which no pair meeting the noise and offset rows can give.
The disturbance is transient: measured, it returns to within 10 µV of the held value by the end
of the cycle, and the decision is taken before its peak. The limit is set at 600 mV (tool 466 mV
worst, with the 15 % the model may still miss and the 10 % design margin). For the converter
designer: what the comparator takes per decision is about 120 fC; to see 5 mV, a source needs
about 24 pF or a buffer that settles within the evaluation phase, or the input stage needs a
cascode or a cancelling dummy pair — both design changes left to a separate issue.

### energy
**1 pJ → 4 pJ.** Noise bounds the integrating capacitance: σ² = 4kTγ/((gm/Id)·C·ΔV_int) needs
C·(gm/Id)·ΔV_int ≥ 4kTγ/σ² = 7.9·10⁻¹³ F·V at 85 °C, γ ≈ 1.3 and σ = 180 µV (10 % margin).
With gm/Id ≈ 8–12 (the tail sets the current density at the top of the CM range) and
ΔV_int ≈ 2 V (DT) or ≈ 1.2 V (DTC: the control pair ends integration early), C ≈ 35–80 fF per side,
and each decision swings it by VDD: DT discharges both fn and fp, 2·C·VDD² ≈ 0.8–1.7 pJ before the
latch stage's crowbar current, the outputs, the clock buffer and the hold latch; ST discharges
both X nodes. Tool minimum with every other row met: ST 1.51 pJ, DTC 2.27 pJ, DT 2.79 pJ (worst
corner; the chosen sizes give 1.51 / 2.79 / 2.27 pJ). Measured on the provisional sizes, the
tool's energy was up to 1.6× low. 1 pJ cannot hold with the noise row at 3.3 V; the row is set
at 4 pJ (80 µW per comparator at 20 MHz), covering DT, the least efficient topology, with the
model's known error. DTC and ST stay well inside it.

## Which topology keeps the table

All three are sized to the revised table with 10 % margin at every corner (tool: binding row
noise for all three). ST is the most economical (1.5 pJ, 626 µm²) but its delay model is the
least accurate so far (−33 %). DTC, the block to be laid out, saves 20 % of DT's energy through
its control pair (the loser returns to VDD after dipping by |Vthp|) and is the recommended cell.

## After this review

`spec/comparator.spec` carries the three revised limits with a pointer to this file; the
statement's figures stay beside them in every printed table. The table is now fixed: the sizer
and the benches adapt to it, never the other way.
