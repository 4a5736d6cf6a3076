# What CI simulates, and why these corners

`make test` runs the short form of every bench for ST, DT and DTC (schematic) and for the DTC's
C-extracted netlist (`build/pex/comparator_dtc_pex_c.spice`, source `pex`), and holds every figure
against `spec/comparator.spec` and the unmet list `spec/unmet.txt` with
`scripts/check_spec.tcl --partial --unmet spec/unmet.txt` (a point declared whole must have every
row; an extreme point is judged on the rows run there). The full grid (5 corners × 0/27/85 °C,
full sweeps) is `make full`; the 500-seed MC at tt_mm/ff_mm/ss_mm × 0/27/85 is `make mc-full`.

| row | CI point | why this one binds |
| --- | --- | --- |
| all rows | tt/27 °C | the typical datasheet; every row measured (noise at CM VDD/2: the bench's typical condition; the row binds at cm_high, below) |
| offset | tt_mm/27 °C, 40 seeds (1–40), CM (cm_low + cm_high)/2 = 1.9 V | mismatch is per instance; the kit's tt_mm section; the offset row's condition (the bench computes the CM from the table's cm_low and cm_high) |
| delay, CM range | ss/85 °C and snfp/85 °C | slow nMOS pair and latch, low mobility when hot: the full grid's worst at 1 mV, CM 1.3 V (`make band-full` points, second session): ST (re-sized) 1.320 ns at snfp/85, DT 1.369 ns at ss/85; the CM sweep's cm_low is 1.3 V at snfp/85 and ss/85 (1.0-1.2 V elsewhere), cm_high 2.8 V at every corner. The redesigned DTC (`make full FULL_CELLS=comparator_dtc`, 2026-12-17): delay worst ss/85 1.327 ns, then snfp/85 1.291 ns (1.20-1.21 ns tt/85, 0.94-1.16 ns elsewhere); cm_low 1.2 V at ss/85 and snfp/0, snfp/85 (1.0-1.1 V elsewhere), cm_high 2.8 V everywhere |
| kickback | fnsp/85 °C | measured worst over the full grid (`make full` points, 2026-12-16, second session): kickback rises with temperature, fnsp/85 ≥ ff/85 > ff/0; ST 565 / 564 / 543 mV, DT 571 / 569 / 549 mV; the redesigned DTC (2026-12-17) worst at fnsp/85 797 mV (ff/85 789, tt/85 759 mV) |
| energy | ff/85 °C | largest currents and junction charge: the full grid's measured worst (second session: ST 2.73, DT 3.67 pJ; at tt/27 2.60 / 3.43; the redesigned DTC 7.28 pJ at ff/85, 6.85 at tt/27) |
| noise | CM cm_high (2.5 V): ST and DTC at fnsp/85 °C, DT at ff/85 °C | the noise row's condition is the whole CM range, and it binds at the top of it, hot: the pair's tail current rises with the CM, its gm/Id falls and the pair nears triode. Measured at CM 2.5 V, 85 °C, 9 x 200 decisions, seed 101, ss / fnsp / ff: the ST 157.1 / 174.5 / 169.2 µV, the DT 151.6 / 156.8 / 159.0 µV, the DTC before its redesign 274.1 (ss/85) / 307.4 (fnsp/85) µV. The worst of each cell is its CI point. The redesigned DTC (2026-12-17, with its target wiring; full grid, 9 x 200 decisions a CM): CM 2.5 V at 85 °C ss 163.8, tt 157.9, fnsp 157.8, ff 156.4, snfp 155.6 µV; CM 1.3 / 1.65 V at most 115.4 / 126.8 µV (ss/85). ss/85 and fnsp/85 are within the fit's standard error of each other (about 3.5 %); CI keeps fnsp/85, whose short form reads the higher figure (165.6 µV against 162.9 µV at ss/85 in the study) |

**The extracted DTC** (source `pex`, `make pex`, C extraction of `mag/`) runs the same points as
the schematic DTC: every bench at tt/27, the 40-seed MC at tt_mm/27, delay at ss/85 and snfp/85, CM
range at ss/85, noise at fnsp/85 CM 2.5 V, kickback at fnsp/85, energy at ff/85; its area row is
the layout's bounding box (the generator's `LAYOUT` line, 24.85 × 59.80 µm). The R+C netlist is not
in CI: it counts the ground capacitance twice (the C netlist's lumped capacitors plus extresist's distributed ones; `docs/layout.md`, open items), which makes its delay and energy pessimistic and its noise optimistic.

**The noise short form** takes 6 × 200 decisions (k = ±1, ±1.5, ±2 sigma of the `.noise` sizing;
`docs/noise-bench.md`, short form): about 4 % standard error on sigma; a noise point of the
extracted netlist costs about 2.5 times a schematic one.

Planted faults (`tests/cases/faults/`, `scripts/sim_faults.sh`): input pair at one quarter width
(noise at fnsp/85, CM 2.5 V, where the row binds: at tt/27, CM 1.65 V the redesigned DTC's quarter pair
reads 172.8 µV, inside the limit; offset at tt_mm/27), Mc1 removed (delay at ss/85). Each must FAIL its rows on a
measured figure (a wrong decision counts; a missing figure does not).

## Figures not yet met: `spec/unmet.txt`

Every figure that misses its limit at a CI point stands in one list, `spec/unmet.txt` (cell, row,
source, corner, temperature, condition, measured figure, date, the issue that works on it). The
checker holds it against every run; `.ci/run` prints it, measured, before its last line. On
2026-12-17 (the DTC redesign) it holds 21 rows: energy and kickback for all three cells (tt/27 and
their binding corners; the DTC's 6.85 / 7.28 pJ and 732 / 797 mV), and after extraction of today's
(tiered, not yet compact) layout the DTC's delay at ss/85 (one wrong decision at 1 mV, CM 2.5 V: NaN),
noise at tt/27 (283 µV) and fnsp/85, CM 2.5 V (1076 µV: a decision memory the extraction adds,
`docs/layout.md`), CM range at ss/85 (1.4 .. 2.3 V), energy (7.15 / 7.63 pJ) and kickback (791 /
863 mV). The redesigned DTC's schematic meets noise (165.6 µV at fnsp/85, CM 2.5 V), delay, offset
and the CM range at its CI points and over the full grid.

Measured outside CI and not on the list (the list holds CI's points only):

| cell | row | point | measured | limit | note |
| --- | --- | --- | --- | --- | --- |
| DTC before the redesign (rcx) | delay, energy | tt/27 | 2.874 ns, 7.29 pJ | 1.5 ns, 2 pJ | R+C extraction, `docs/layout.md` |
| ST, DT, DTC | sizer band (delay, full grid, `make band-full`) | 945 points | 13 out (2026-12-17, the redesigned DTC: ST 5, DT 1, DTC 7, every one at 100 mV overdrive, the model 15-19 % fast; 29 in the second session; `docs/sizer-derivation.md#edge`) | ±15 % | the CI points are all in (`make band-ci`, in `make test`) |

## CI time (measured 2026-12-16 and 2026-12-17)

2026-12-17 (the DTC redesign): clean clone of b0e469a, `HOME=$(mktemp -d) CI=true taskset -c 6,7 bash
.ci/run` (the full grid ran on cores 0-5): set-up 17 s, `make test` 2581 s, total 2598 s (43.3 min);
411 passed, 0 failed; the checker 55 of 76 figures PASS, 21 UNMET (listed), 0 FAIL. 12 minutes more
than the day before: the extracted DTC is larger (92 devices against 54, 146 capacitors) and its two
noise points take about 22 min each on one core; they start last (after the layout and its
extraction) and end the run. 17 minutes of headroom remain to the 60-minute limit.

Third session, with the DTC's C-extracted netlist in CI (15 points, 2 of them noise) and the noise
short form at 6 x 200 decisions: clean clone of 298705a, `HOME=$(mktemp -d) CI=true taskset -c 6,7
bash .ci/run` (other simulations on other cores): set-up 16 s, `make test` 1538 s, total 1554 s
(25.9 min); 356 passed, 0 failed; the checker 51 of 76 figures PASS, 25 UNMET (listed), 0 FAIL;
each of the 25 listed rows, deleted alone, fails the set. The same machine ran the previous main
(d350501, 306 passed) in 1487 s the same hour: the extracted points cost about what the three
dropped noise input points saved, plus about one minute. The final code (582b2ae), the same way
pinned to `taskset -c 0,1`: set-up 17 s, `make test` 1836 s, total 1853 s (30.9 min); 356 passed,
0 failed; 51 of 76 PASS, 25 UNMET (listed), 0 FAIL; the list printed before the last line.

Second session, before the ST re-size and the noise points' move to cm_high: clean clone of
4be278a, `CI=true taskset -c 0,1 bash .ci/run`, other simulations on the remaining cores: set-up
24 s, `make test` 2550 s, total 2574 s (42.9 min); 304 passed, 0 failed; the checker 57 of 57
figures PASS. After the ST re-size and the ST/DT noise at ff/85, CM 2.5 V (d8d1cda), the same way:
total 2527 s (42.1 min), 306 passed, 0 failed, 57 of 57 figures PASS. With the ST's noise at
fnsp/85 and kickback at fnsp/85 (042bea4): 306 passed, 0 failed, 57 of 57 PASS, but 3951 s,
because this run shared the machine with a clean `make` and three noise runs (its first eight
points took 6 min against 2.5 min in the run before; the two sets of points cost the same). The
landed CI of the previous stop took 990 s where this machine measured 2221 s.

After the noise bench went to 200 decisions a point: clean clone, `CI=true bash .ci/run` pinned to
2 cores (`taskset -c 0,1`): set-up 21 s, `make test` 2537 s, total 2558 s (42.6 min); the checker
57 of 57 figures PASS, all planted faults caught (one tcltest failed on a datasheet string, fixed
after the run). The six noise points take most of the added 30 min; 17 min of headroom to the
60 min limit remain for the layout checks and the ADC to come, so the next CI additions need
the noise points' time back (fewer input points, or the ST/DT noise at one corner).

Earlier (40 decisions a point):

Clean clone, `CI=true bash .ci/run` pinned to 2 cores (`taskset -c 0,1`), nothing else on them:
set-up 17 s (CACE already cached by pip), `make test` 729 s (tcltest suites, layout sign-off and
faults, 36 simulation points, 3 planted-fault simulations), total 746 s (12.4 min): 201 passed,
0 failed. An earlier run with a stray simulation competing for the same cores took 1508 s.
`make` (size, netlist, typical benches, datasheet) on 2 cores: 13 min.

## Offset, 500 seeds (`make mc-full` points run so far; measured 2026-12-16)

Schematic, CM 1.9 V (the offset row's (cm_low + cm_high)/2; earlier versions of this page said
1.65 V, but `tb_offset_mc` has always run at 1.9 V), seeds 1–500 (the same seeds give the same numbers), σ and mean of the
input-referred offset; limit 4 mV (statement of work: 4 mV). ST and DT at the sizes of
2026-12-16's re-size, the DTC unchanged. The 40-seed CI figure at tt_mm/27 is beside it.

| cell | tt_mm/27 | ss_mm/85 | ff_mm/0 | CI, 40 seeds, tt_mm/27 |
| --- | --- | --- | --- | --- |
| ST (re-sized, second session) | 2.69 mV (−0.03) | 2.72 mV (−0.04) | 2.69 mV (−0.03) | 2.43 mV |
| ST (before) | 2.63 mV (−0.03) | 2.66 mV (−0.03) | 2.63 mV (−0.03) | 2.37 mV |
| DT | 3.09 mV (0.00) | 3.22 mV (0.00) | 3.10 mV (0.00) | 2.80 mV |
| DTC (before the redesign) | 2.44 mV (−0.23) | 2.46 mV (−0.23) | 2.44 mV (−0.23) | 3.09 mV |
| DTC (redesign, 2026-12-17, with its target wiring) | 1.74 mV (−0.16) | 1.77 mV (−0.17) | 1.74 mV (−0.16) | 2.20 mV |

The redesigned DTC at all nine points (`make full FULL_CELLS=comparator_dtc`, 500 seeds each, one
chunk): 1.73 (ss_mm/0) to 1.78 mV (ff_mm/85), means −0.16 to −0.17 mV; worst ff_mm/85 1.777 mV, 56 %
under the limit. (The 40 seeds of CI read 2.20 mV: their σ carries a sampling error of about 11 %.)

Not run yet: the other 18 points (ff_mm/ss_mm/tt_mm at the remaining temperatures), about 5
minutes a point on this machine.
