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

### kickback (first review; replaced by 10 mV, see [below](#energy-and-kickback-at-twice-the-statement))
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

### energy (first review; replaced by 2 pJ, see [below](#energy-and-kickback-at-twice-the-statement))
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

## Energy and kickback at twice the statement

*Third session, 2026-12-16.* The two revisions above broke the project's rule that a limit changes
once, for a written reason, by a factor of 2 at most: energy 1 → 4 pJ (×4) and kickback
5 → 600 mV (×120). They are replaced by **energy 2 pJ** and **kickback 10 mV**, the statement's
figures times 2; cm_low stays at 1.3 V (×1.63 of 0.8 V; the range 1.3–2.5 V is 1.2 V wide against
the statement's 1.7 V, ×1.42). `spec/spec.tcl` now refuses any limit that relaxes its statement
figure by more than 2 (and a range narrowed by more than 2 in width), naming the row
(`tests/cases/spec/relaxed_x3.spec`, `range_narrowed.spec`). The reasons given above still hold,
and they say that the cells as drawn cannot meet these rows: they are not met, and they stand on
the unmet list (`spec/unmet.txt`) for all three cells, with the figures below, until a circuit
change meets them. The measured physics:

**Energy: the noise × energy product of the integrating stage.** The stage that sets the noise
integrates the pair's current on C (fn/fp, or the ST's X nodes) over ΔV_int:
σ² ≈ 4kTγ / ((gm/Id)·C·ΔV_int), and each decision swings that C by about VDD on both sides,
E ≥ 2·C·VDD². So σ²·E ≥ 8kTγ·VDD² / ((gm/Id)·ΔV_int), a product the sizes do not change: scaling C
trades noise for energy one for one. Measured in CI's run (schematic, tt/27, CM 1.65 V for noise,
worst CM for energy): ST 133.6 µV × 2.60 pJ → σ²E = 4.6·10⁻²⁰ V²J; DT 124.4 µV × 3.43 pJ → 5.3·10⁻²⁰;
DTC 175.3 µV × 3.19 pJ → 9.8·10⁻²⁰. Held at exactly 200 µV, these products need 1.16 (ST), 1.33 (DT)
and 2.45 pJ (DTC) at tt/27 and mid CM, before any margin. The noise row binds hot at the top of the
CM range (ST 175.3 µV at fnsp/85, CM 2.5 V: σ² × 1.72 against tt/27) and energy at ff/85 (× 1.05),
so the most efficient cell, the ST, needs about 2.1 pJ at its worst corner to hold 200 µV, 2.6 pJ
with the 10 % design margin. The statement's 1 pJ is out of reach by more than 2 with these
topologies at 3.3 V; 2 pJ is at the edge for the ST and beyond the DT and DTC as drawn (measured
worst: ST 2.73, DT 3.67, DTC 3.43 pJ schematic, DTC 6.06 pJ after extraction, all at ff/85).

**Kickback: charge per µm of pair width.** Every cell has a 48/0.5 µm pair per side. The CM peak on
the 200 fF sampled node, measured in CI's run at tt/27 (worst CM 2.5 V): ST 530 mV, DT 536 mV, DTC
477 mV, i.e. 106 / 107 / 95 fC left on each source, 2.0–2.2 fC per µm of pair width (the model's
2.4 fC/µm: overlap, gate charge and, once fn/fp fall, half the channel). 10 mV on 200 fF is 2 fC: a
pair of about 1 µm. The offset row alone needs W·L ≥ 10.4 µm² (W ≥ 21 µm at L = 0.5 µm; a longer L
keeps the channel charge, which scales with W·L), i.e. about 0.2 V of kickback, twenty times the
limit; the noise row needs about 48 µm. No sizing of these three topologies meets 10 mV: it takes a
circuit change that keeps the pair's charge off the source (a cascode or an isolating preamplifier,
or a cross-coupled neutralising dummy pair), which issue [2]'s redesign may weigh. The worst
measured figures: ST 565, DT 571, DTC 522 mV (schematic), 531 mV (extracted), all at fnsp/85.

## Which topology keeps the table

All three are sized to the revised table with 10 % margin at every corner (tool: binding row
noise for all three). ST is the most economical (1.5 pJ, 626 µm²) but its delay model is the
least accurate so far (−33 %). DTC, the block to be laid out, saves 20 % of DT's energy through
its control pair (the loser returns to VDD after dipping by |Vthp|) and is the recommended cell.

(Third session: with energy at 2 pJ and kickback at 10 mV no topology can be sized with its
margins; the cells keep their last sizes and their misses stand on `spec/unmet.txt`.)

## After this review

`spec/comparator.spec` carries the three revised limits with a pointer to this file; the
statement's figures stay beside them in every printed table. The table is now fixed: the sizer
and the benches adapt to it, never the other way.
