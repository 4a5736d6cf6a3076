# What CI simulates, and why these corners

`make test` runs the short form of every bench for ST, DT and DTC (schematic) and for the DTC's
C-extracted netlist (`build/pex/comparator_dtc_pex_c.spice`, source `pex`), and holds every figure
against `spec/comparator.spec` and the unmet list `spec/unmet.txt` with
`scripts/check_spec.tcl --partial --extremes 2 --unmet spec/unmet.txt` (a point declared whole must
have every row; an extreme point is judged on the rows run there). `--extremes 2` holds the statement
of work's rule for CI (each figure at typical and at least two extreme corners): for each cell and
source, every row the table names at more than one corner must have a figure at its typical point
(tt/27, the MC's tt_mm/27) and at two or more other process corners, two temperatures of one corner
counting once; a row held at fewer fails the set, naming the corners it was held at. Figures measured
outside the set (`tests/fixtures/held/`: a bench point run by hand, an independent deck) are held
against the judged set by `make check-held` (`scripts/set_holds.tcl`): the set must carry each, no
better than it was measured, with a verdict on it. The full grid (5 corners × 0/27/85 °C,
full sweeps) is `make full`; the 500-seed MC at tt_mm/ff_mm/ss_mm × 0/27/85 is `make mc-full`.

| row | CI point | why this one binds |
| --- | --- | --- |
| all rows | tt/27 °C | the typical datasheet; every row measured (noise at CM VDD/2: the bench's typical condition; the row binds at the ends of the CM range, below) |
| offset | tt_mm/27, ss_mm/85 and ff_mm/85 °C, 40 seeds (1–40) each (the statement's count, `spec/statement.spec`; the checker refuses a record over other seeds, `--mc ci`), CM (cm_low + cm_high)/2 = 1.65 V | mismatch is per instance; the kit's mismatch sections; the offset row's condition (the bench computes the CM from the table's cm_low and cm_high). The 500-seed MC (below) moves little with corner; its worst points are ss_mm/85 (ST 2.72, DT 3.22 mV) and ff_mm/85 (the DTC 1.78 mV). CI's 40 seeds, 2026-12-17: ST 2.38 / 2.40 / 2.43 mV (tt_mm/27, ss_mm/85, ff_mm/85), DT 2.67 / 2.76 / 2.79, DTC 2.20 / 2.21 / 2.21, the extracted DTC 1.67 / 1.68 / 1.71 mV |
| delay | ss/85, snfp/85 and snfp/0 °C | the delay bench runs CM 0.8 (cm_low), 1.65 and 2.5 V (cm_high) at each point, 1 mV, both polarities. From CM 1.2 V up the worst is slow and hot (low mobility): ss/85 and snfp/85. At CM 0.8 V the nMOS pairs sit near their threshold (Vthn 0.84 V at tt/27, higher cold): a 1 mV decision at CM 0.8 V binds slow n and cold. Measured 2026-12-17 (short form, all 15 corner/temperature points, schematic): no correct 1 mV decision at snfp/0 for all three cells (ST also at ss/0 and snfp/27); the slowest correct ones at CM 0.8 V are DT 10.3 ns (snfp/27), DTC 11.5 ns (snfp/27), ST 7.9 ns (ss/27); at ff/fnsp 2.0-3.6 ns |
| CM range | ss/85 and snfp/85 °C | measured 2026-12-17 at all 15 corner/temperature points (short form, 1 mV decisions within 1.5 ns), the three schematics and the extracted DTC. The low end is highest slow and hot: ST 1.3 V at snfp/85 (1.2 V at ss/85), DT 1.3 V at both, DTC 1.2 V at both, the extracted DTC 1.4 V at ss/85 and 1.3 V at snfp/85; 1.0–1.2 V at tt/ff/fnsp. The top end reads 2.7 V (the window's top) at every point for the three schematics, but the extracted DTC's reads 2.3 V at ss/85 (at 2.4 V its 1 mV decision takes 1.53 ns; from 2.5 V it decides wrong when INP < INN) and 2.6 V at fnsp/85 (2.7 V at the other 13 points). So the corner that binds a row on the schematic is not always the one that binds it after extraction, and both slow corners are held. The short form walks from mid (1.65 V) down to the first bad CM, so the low end is measured wherever it lies; above mid it runs 2.3–2.7 V |
| kickback | fnsp/85 and ff/85 °C | measured worst over the full grid (2026-12-16/17): kickback rises with temperature, fnsp/85 ≥ ff/85 > ff/0, at CM 2.5 V; ST 565 / 564 / 543 mV, DT 571 / 569 / 549 mV, the DTC 797 mV at fnsp/85 (ff/85 789, tt/85 759 mV); the extracted DTC (all 15 points, 2026-12-17) 862.6 mV at fnsp/85, 851.7 at ff/85, 820.2 at tt/85, least 734.6 at snfp/0. With CM 0.8 V in the bench (2026-12-17) the peak stays at CM 2.5 V; slow and cold it is lower (ST 503 mV at snfp/0) |
| energy, fclk | ff/85 and snfp/0 °C | at CM 2.5 V the largest currents and junction charge bind hot and fast: ff/85 (ST 2.73, DT 3.67 pJ; the DTC 7.28 pJ; at tt/27 2.60 / 3.43 / 6.85 pJ at CM 2.5 V). At CM 0.8 V the double tails' first stage barely discharges and their latch conducts through the evaluation: DT 7.36 / DTC 9.39 pJ at tt/27, 15.3 / 19.3 pJ at ss/0 and 34.1 / 36.9 pJ at snfp/0, where no cell decides 1 mV correctly (the clock row, every decision correct at 20 MHz, misses there for all three: fclk NaN, 2 wrong of 6). The ST's energy stays worst at CM 2.5 V (2.55 pJ at snfp/0). Measured 2026-12-17, short form |
| noise | CM cm_high (2.5 V): ST and DTC at fnsp/85 °C, DT at ff/85 °C; CM cm_low (0.8 V): snfp/0 °C | the noise row's condition is the whole CM range. At the top it binds hot: the pair's tail current rises with the CM, its gm/Id falls and the pair nears triode (CM 2.5 V, 85 °C, 9 x 200 decisions, seed 101, ss / fnsp / ff: ST 157.1 / 174.5 / 169.2 µV, DT 151.6 / 156.8 / 159.0 µV; the redesigned DTC ss 163.8, tt 157.9, fnsp 157.8, ff 156.4, snfp 155.6 µV; CI keeps fnsp/85, whose short form reads the higher figure). At the bottom (CM 0.8 V) no cell decides 1 mV by the bench's read time (4.8 ns after the clock edge) at snfp/0, snfp/85, ss/0 (all three) or ss/85 (ST): the bench reports NaN there at once (its decision gate, `docs/noise-bench.md`); CI runs snfp/0, where the delay bench sees no decision either |

**The extracted DTC** (source `pex`, `make pex`, C extraction of `mag/`) runs the same points as
the schematic DTC: every bench at tt/27, the 40-seed MC at tt_mm/27, ss_mm/85 and ff_mm/85, delay
at ss/85, snfp/85 and snfp/0, the CM range at ss/85 and snfp/85, noise at fnsp/85 CM 2.5 V and at
snfp/0 CM 0.8 V, kickback at fnsp/85 and ff/85, energy at ff/85 and snfp/0; its area row is the bounding box of the extracted view (Magic's,
`scripts/pex.sh`), held against KLayout's box of the GDS written from `mag/` (`docs/second-measures.md`). The R+C netlist is not in CI yet (it stands on `spec/unmet.txt` as a part not built): it
counts the ground capacitance twice (the C netlist's lumped capacitors plus extresist's distributed
ones; `docs/layout.md`, open items), which makes its delay and energy pessimistic and its noise
optimistic.

**The short forms** and what they lose against the full grid (`make full`):
- delay: 1 mV only (the full form adds 2-100 mV), CM 0.8 / 1.65 / 2.5 V, both polarities;
- CM sweep: above mid only 2.3-2.7 V (a cm_high between mid and 2.3 V reads NaN, window_failed);
  below mid nothing is skipped (the walk stops at the first bad CM, as the full form's result does);
- noise: one CM a point, 6 input points (k = ±1, ±1.5, ±2 sigma of the `.noise` sizing;
  `docs/noise-bench.md`, short form), 200 decisions each where the row binds (the schematics at
  CM 2.5 V and 0.8 V: about 4 % standard error on sigma) and 50 at the typical CM VDD/2 and on the
  extracted netlist (about 8 %). The typical points sit 35-42 % inside the limit (ST / DT / DTC
  128 / 139 / 110 µV at 50 decisions) and the extracted DTC's figures 50 % and more past it, and
  the sizer's noise at tt/27 reads -13 to +4 % off these figures against its ±20 % band, so no
  verdict turns on the lost precision; it saves about 45 core-minutes (a noise point of the extracted netlist costs about
  2.5 times a schematic one: 22-30 minutes on one core at 200 decisions). A CM without a 1 mV
  decision at the read time costs about 20 s (the decision gate) and reads NaN;
- offset: 40 seeds, whose σ has a standard error of about 11 % (1/sqrt(2·39)): seeds 1-40 read
  the sound DTC 2.20 mV against 1.73-1.78 mV over 500 seeds, about two standard errors high. A
  verdict on it is held beyond that error where it decides a planted fault (below).

## Planted faults

`tests/cases/faults/`, `scripts/sim_faults.sh`: input pair at one quarter width (noise at fnsp/85,
CM 2.5 V, where the row binds; offset at tt_mm/27), Mc1 removed (delay at ss/85). Each must FAIL
its rows on a measured figure (a wrong decision counts; a missing figure does not) where the sound
cell PASSes the same row (`scripts/fault_judge.tcl`).

**Sampled figures are judged beyond their own error.** The offset row's figure is a sample sigma
of n Monte Carlo runs (relative standard error about 1/sqrt(2(n-1)): 11 % at 40 runs), the noise
row's a fit of n decisions with its standard error `se_sigma`. A fault is caught on such a row only
when the figure's lower one-sided 95 % bound is over the limit, and the sound cell counts as
meeting it only when its upper bound is under: for a sample sigma s of n runs the bounds are
s·sqrt((n-1)/χ²(n-1; 0.95)) and s·sqrt((n-1)/χ²(n-1; 0.05)) (at n = 40: s/1.183 and s·1.232), for
the fit s ∓ 1.645 se. So at CI's 40 seeds a faulted offset sigma must read above 4.73 mV to count
as exceeding 4 mV, and a sound one below 3.25 mV to count as meeting it.

**The quarter-width pair does not push the offset row over 4 mV** (measured 2026-12-17, tt_mm/27,
CM 1.65 V, the project's offset bench on the planted netlist):

| seeds | runs | sigma | 95 % bounds |
| --- | --- | --- | --- |
| 1-40 (CI's) | 40 | 4.466 mV | 3.78-5.50 mV |
| 1-240 | 240 | 3.763 mV | 3.50-4.07 mV |

The sound DTC reads 2.197 mV on seeds 1-40 and 1.73-1.78 mV on 500 seeds at all nine MC points.
Pelgrom's law says why the fault cannot do more. The kit's nfet_g5v0d10v5 mismatch is about
8 mV·µm/sqrt(WL) per device (100 instances of a 10/1 device at tt_mm, each at 1 µA: gate-source
sigma 2.49 mV; 2.62 mV from threshold extraction, 8.3 mV·µm). That gives sqrt(2)·8/sqrt(96·0.5) =
1.63 mV for the sound pair, nearly all of the 1.75 mV measured, and a quarter of the width only
doubles it: sqrt(2)·8/sqrt(24·0.5) = 3.3 mV for the pair, 3.3-3.8 mV with the rest of the cell
(whose input-referred share grows as the pair's gain falls). For the fault to be caught at 40
seeds the quarter pair's sigma would have to read over 4.73 mV, so the sound cell's pair over about
2.4 mV: a pair of W·L ≤ (sqrt(2)·8/2.4)² ≈ 22 µm² (W ≤ 44 at L 0.5), under half today's. At
L 0.5 (the device's least) the pair's width sets both its offset and its gm/Id, so a smaller pair
that makes the fault visible also loses the noise row. Measured 2026-12-17 on the DTC with only the
pair's width changed (the project's benches, short form):

| pair W (nf 20, L 0.5) | offset, tt_mm/27, seeds 1-40 | noise, fnsp/85, CM 2.5 V (1200 decisions, seed 101) |
| --- | --- | --- |
| 96 (the cell) | 2.197 mV (bounds 1.86-2.71) | 165.6 µV (se 7.1) |
| 44 | 3.274 mV (bounds 2.77-4.03: not shown to meet 4 mV) | 236.9 µV (se 10): misses 200 µV |
| 11 (the quarter of 44) | 6.416 mV (bounds 5.42-7.90: would be caught) | - |
| 24 (the quarter of 96) | 4.466 mV (bounds 3.78-5.50) | 255.1 µV (se 23, 240 decisions) |

The offset half of this planted fault is therefore not caught; it stands on `spec/unmet.txt` as a
`fault` row with its 40-seed figure, and blocks a release. The noise half is caught: 255.1 µV,
se 23 µV (240 decisions), lower bound 217 µV over 200 µV, where the sound cell meets the row.

## Not met or not built: `spec/unmet.txt`

One list holds every figure that misses its limit at a CI point (cell, row, source, corner,
temperature, condition, measured figure, date, the issue that works on it), every point where the
sizer misses its band with ngspice (`band` rows, judged by `scripts/band_check.tcl` in
`make band-ci`), every row of a planted fault that its run does not catch (`fault` rows, judged by
`scripts/fault_judge.tcl` in `make sim-faults`) and every part of the statement of work not built yet (`notbuilt` rows, each with a
probe that CI runs: a file that exists once it is built, or a record of a topology and source in
CI's results). The checker holds it against every run; `.ci/run` prints it, measured, before its
last line (`scripts/unmet_report.sh`). What it holds on 2026-12-17, by cause:

- **CM 0.8 V** (the statement's low end of the CM range): no cell decides 1 mV there at snfp/0
  (delay, noise and the clock row NaN), and at tt/27, ss/85 and snfp/85 the 1 mV decision at
  CM 0.8 V takes 3.8-6.6 ns (limit 1.5 ns); the CM sweep's low end is 1.1 V at tt/27 and 1.2-1.3 V
  at ss/85 and snfp/85 (the extracted DTC 1.4 V at ss/85); the double tails' energy at CM 0.8 V is 7.4-9.4 pJ at tt/27 and 34-37 pJ at snfp/0.
  The figures per cell are the list's. An nMOS input pair on the thick-oxide devices cannot reach it: the circuit
  changes (a complementary input stage), not the table.
- **The sizer's band at CM 0.8 V**: its delay model is 21-43 % slow there (weak inversion of the
  pair) at tt/27, ss/85 and snfp/85, and has no ngspice figure to meet where the cell does not
  decide (snfp/0, delay and noise).
- **Energy and kickback** for all three cells at tt/27 and at their binding corners (ST, DT,
  DTC: 2.6 / 3.4 / 6.9 pJ and 530 / 536 / 732 mV at tt/27, against 1 pJ and 5 mV).
- **The extracted DTC** (today's tiered layout): delay, noise, the CM range, energy and kickback
  (`docs/layout.md`); the top of its CM range too, 2.3 V at ss/85 against 2.5 V (above, the CM
  range), where its schematic reads 2.7 V.
- **A planted fault's row**: the quarter-width input pair does not push the DTC's offset over
  4 mV (3.76 mV over 240 seeds; above, Planted faults).
- **Not built**: the 4-bit flash ADC (its table, ladder, layout and extraction, encoder, INL/DNL,
  major-carry codes, planted faults), LEF, behavioural Verilog, Liberty, the ADC's hand-over
  views, the DTC's rows after R+C extraction, the 6-bit flash and the 5 V variant.

Measured outside CI and not on the list (the list holds CI's points only):

| cell | row | point | measured | limit | note |
| --- | --- | --- | --- | --- | --- |
| DTC before the redesign (rcx) | delay, energy | tt/27 | 2.874 ns, 7.29 pJ | 1.5 ns, 1 pJ | R+C extraction, `docs/layout.md` |
| ST, DT, DTC | sizer band (delay, full grid, `make band-full`) | <!--fig:bandfull.points-->945 points | <!--fig:bandfull.out-->247 out on the CM grid 0.8 / 1.65 / 2.5 V (`docs/band-full.txt`, held by CI against its own points): ST <!--fig:bandfull.out.ST-->97, DT <!--fig:bandfull.out.DT-->66, DTC <!--fig:bandfull.out.DTC-->84; <!--fig:bandfull.out_cm.0.8-->238 at CM 0.8 V, where the model is slow (above), <!--fig:bandfull.out_1mv-->32 of them at 1 mV. On 2026-12-17, with the grid's CMs from 1.3 V: 13 out (ST 5, DT 1, DTC 7, every one at 100 mV overdrive, the model 15-19 % fast) | ±15 % | `docs/sizer-derivation.md#edge` |

## CI time

Measured 2026-12-17 on a clean clone, `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`,
nothing else running on the machine, with every row held at two or more extreme corners (the CM
range at ss/85 and snfp/85, kickback at fnsp/85 and ff/85, the 40-seed MC at tt_mm/27, ss_mm/85 and
ff_mm/85): set-up 26 s, `make test` 2664 s, total 2690 s (44.8 min); 832 tests passed, 0 failed;
the checker 53 of 116 figures PASS, 63 UNMET (listed), 0 FAIL; the band 30 IN, 15 UNMET (listed);
each listed figure, band point and fault row, deleted alone, fails its set; the Mc1 fault caught,
the quarter-width pair caught on noise and listed on offset; the held figure (the extracted DTC's
cm_high at ss/85) held.

Where the time goes: the extracted DTC's three noise points 6 minutes each on one core at 50
decisions (the gated one at CM 0.8 V under a minute), the schematic noise points where the row
binds 4-7 minutes each at 200 decisions, the typical ones about 2-3 minutes at 50; a 40-seed MC
about 1-1.5 minutes on a schematic and 3.3 minutes on the extracted netlist; every other point
20-70 s on the schematics and up to 4 minutes on the extracted netlist (a CM sweep about 2
minutes); the tcltest suites about 4 minutes (the kit's model check 2.3 minutes, the thread count
0.7). The points added for the second extreme corner cost about 20 core-minutes. About 15 minutes
of headroom remained to the 60-minute limit on two cores.

Measured 2026-12-18 the same way, with every CI point's second measure (`make second-ci`,
`docs/second-measures.md`: 76 second points, about 19 core-minutes, and the area's measures):
set-up 23 s, `make test` 2980 s, total 3003 s (50.1 min); 1250 tests passed, 0 failed; second-ci
118 PASS, 2 UNMET (listed), 0 FAIL. About 10 minutes of headroom remain.

## Offset, 500 seeds (`make mc-full` points run so far; measured 2026-12-16)

Schematic, CM 1.9 V (the offset row's mid-range CM while the table's low end was measured from
1.3 V; the row's condition is now (0.8 + 2.5)/2 = 1.65 V, where CI's 40 seeds run), seeds 1–500 (the same seeds give the same numbers), σ and mean of the
input-referred offset; limit 4 mV (statement of work: 4 mV). ST and DT at the sizes of
2026-12-16's re-size, the DTC unchanged. The 40-seed CI figure at tt_mm/27 is beside it.

| cell | tt_mm/27 | ss_mm/85 | ff_mm/0 | CI, 40 seeds, tt_mm/27 |
| --- | --- | --- | --- | --- |
| ST (re-sized 2026-12-16) | 2.69 mV (−0.03) | 2.72 mV (−0.04) | 2.69 mV (−0.03) | 2.43 mV |
| ST (before) | 2.63 mV (−0.03) | 2.66 mV (−0.03) | 2.63 mV (−0.03) | 2.37 mV |
| DT | 3.09 mV (0.00) | 3.22 mV (0.00) | 3.10 mV (0.00) | 2.80 mV |
| DTC (before the redesign) | 2.44 mV (−0.23) | 2.46 mV (−0.23) | 2.44 mV (−0.23) | 3.09 mV |
| DTC (redesign, 2026-12-17, with its target wiring) | 1.74 mV (−0.16) | 1.77 mV (−0.17) | 1.74 mV (−0.16) | 2.20 mV |

The redesigned DTC at all nine points (`make full FULL_CELLS=comparator_dtc`, 500 seeds each, one
chunk): 1.73 (ss_mm/0) to 1.78 mV (ff_mm/85), means −0.16 to −0.17 mV; worst ff_mm/85 1.777 mV, 56 %
under the limit. (The 40 seeds of CI read 2.20 mV: their σ carries a sampling error of about 11 %.)

Not run yet: the other 18 points (ff_mm/ss_mm/tt_mm at the remaining temperatures), about 5
minutes a point on this machine.
