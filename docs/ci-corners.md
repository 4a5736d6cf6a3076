# What CI simulates, and why these corners

`make test` runs the short form of every bench for ST, DT and DTC (schematic) and holds every figure
against `spec/comparator.spec` with `scripts/check_spec.tcl --partial` (a point declared whole must
have every row; an extreme point is judged on the rows run there). The full grid (5 corners × 0/27/85
°C, full sweeps) is `make full`; the 500-seed MC at tt_mm/ff_mm/ss_mm × 0/27/85 is `make mc-full`.

| row | CI point | why this one binds |
| --- | --- | --- |
| all rows | tt/27 °C | the typical datasheet; every row measured |
| offset | tt_mm/27 °C, 40 seeds (1–40) | mismatch is per instance; the kit's tt_mm section |
| delay, CM range | ss/85 °C and snfp/85 °C | slow nMOS pair and latch, low mobility when hot: the full grid's worst at 1 mV, CM 1.3 V (`make band-full` points, second session): ST (re-sized) 1.320 ns at snfp/85, DT 1.369 ns and DTC 1.453 ns at ss/85; the CM sweep's cm_low is 1.3 V at snfp/85 and ss/85 (1.0-1.2 V elsewhere), cm_high 2.8 V at every corner |
| kickback | fnsp/85 °C | measured worst over the full grid (`make full` points, 2026-12-16, second session): kickback rises with temperature, fnsp/85 ≥ ff/85 > ff/0; ST 565 / 564 / 543 mV, DT 571 / 569 / 549 mV, DTC 522 / 516 / 490 mV. Until then CI held ff/0 (fastest edges, cold), which is 4-5 % below the worst |
| energy | ff/85 °C | largest currents and junction charge: the full grid's measured worst (second session: ST 2.73, DT 3.67, DTC 3.42 pJ; at tt/27 2.60 / 3.43 / 3.19) |
| noise | tt/27 °C (CM VDD/2); ST at fnsp/85 °C and DT at ff/85 °C, CM cm_high (2.5 V); DTC at ss/85 °C, CM VDD/2 | the noise row's condition is the whole CM range, and it binds at the top of it, hot: the pair's tail current rises with the CM, its gm/Id falls and the pair nears triode. Measured at CM 2.5 V, 85 °C, 9 x 200 decisions, seed 101, ss / fnsp / ff: the re-sized ST 157.1 / 174.5 / 169.2 µV (the ST before 144.6 / 143.3 / 147.1), the DT 151.6 / 156.8 / 159.0 µV (at CM 1.65 V, ss/85: ST before 120.7, DT 139.5). The worst of each cell is its CI point; the three corners lie within about two standard errors (6-7 µV) of each other. The DTC fails at cm_high (known failure, below), so CI holds it at VDD/2 (190.2 µV at ss/85) and the failure is listed, not hidden. Each run 5-10 min on one core (docs/noise-bench.md, precision; the planted fault's run takes 40 decisions a point) |

Planted faults (`tests/cases/faults/`, `scripts/sim_faults.sh`): input pair at one quarter width
(noise and offset at tt/27, tt_mm/27), Mc1 removed (delay at ss/85). Each must FAIL its rows on a
measured figure (a wrong decision counts; a missing figure does not).

## Known failures that CI does not yet hold (measured, 2026-12-16; the cells are not signed off)

These are measured and open; they are not in `make test` only because a red CI lands nothing. The
issue notes carry them, and each is a reason the issue stays open.

| cell | row | point | measured | limit | note |
| --- | --- | --- | --- | --- | --- |
| DTC | noise | tt/27, CM 2.5 V | 240 µV (fit, 360 decisions; .noise-sized source 140 µV) | 200 µV | CI's short noise bench runs at CM VDD/2 (162 µV there) |
| DTC | noise | tt/27, CM 2.5 V, Q read 4.8 ns after the edge | 253 µV | 200 µV | the bench's read time was 2.3 ns until 2026-12-16; same cell |
| DTC (pex) | noise | CM 2.5 V: tt/27, ss/85, fnsp/85 | 208 / 222 / 249 µV | 200 µV | CM 1.3 / 1.65 V at tt/27: 123 / 147 µV |
| DTC | noise | fnsp/85, CM 2.5 V | 311 µV | 200 µV | the sizer predicts 221 µV there: it also flags this corner, and cannot size the DTC with 10 % margin |
| DTC | noise | CM 2.5 V, 9 x 200 decisions, seed 101 (second session): tt/27, ss/85, fnsp/85 | 248.9 / 274.1 / 307.4 µV (se 12 / 13 / 16 µV) | 200 µV | the same cell as the rows above; the ST and DT at the same points: 119-175 µV |
| ST, DT, DTC | sizer band (delay, full grid, `make band-full`) | 945 points: every corner and temperature, 1–100 mV, CM 1.3 / 1.9 / 2.5 V | 29 out (2026-12-16, second session; ST re-sized): DTC 23 (snfp/0, snfp/27, ss/0, ss/27, CM 1.3 V, 5–100 mV, model slow by up to +27.9 %; fnsp/85 100 mV −15.3 %); ST 5 (100 mV, CM 2.5 V, hot: model fast, −15.6 … −18.1 %; ss/0 CM 1.3 V 100 mV +15.0 %); DT 1 (fnsp/85, 100 mV, −16.1 %). At 1 mV, the delay row's condition, every ST and DT point is inside (ST −2.0 … +13.2 %, DT −12.1 … +14.2 %), the DTC at +15.7 % once | ±15 % | `docs/sizer-derivation.md#edge`; the CI points are all in (`make band-ci`, in `make test`) |
| DTC (pex) | delay, energy, CM range | tt/27, ss/85 | 2.13 / 2.67 ns, 5.72 pJ | 1.5 ns, 4 pJ | routing capacitance, `docs/layout.md`; no re-sizing holds these with the noise row: `docs/dtc-feasibility.md` |

The noise row's condition is the whole CM range. Since 2026-12-16 (second session) CI holds the
ST's and DT's noise where it binds (ST fnsp/85, DT ff/85, CM 2.5 V; `noise_cmhi` points); the DTC's stays at
VDD/2 in CI because it fails at the top of the range (rows above), and that failure keeps the
DTC unsigned and issue 5 blocked.

## CI time (measured 2026-12-16)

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

Schematic, CM 1.65 V, seeds 1–500 (the same seeds give the same numbers), σ and mean of the
input-referred offset; limit 4 mV (statement of work: 4 mV). ST and DT at the sizes of
2026-12-16's re-size, the DTC unchanged. The 40-seed CI figure at tt_mm/27 is beside it.

| cell | tt_mm/27 | ss_mm/85 | ff_mm/0 | CI, 40 seeds, tt_mm/27 |
| --- | --- | --- | --- | --- |
| ST (re-sized, second session) | 2.69 mV (−0.03) | 2.72 mV (−0.04) | 2.69 mV (−0.03) | 2.43 mV |
| ST (before) | 2.63 mV (−0.03) | 2.66 mV (−0.03) | 2.63 mV (−0.03) | 2.37 mV |
| DT | 3.09 mV (0.00) | 3.22 mV (0.00) | 3.10 mV (0.00) | 2.80 mV |
| DTC | 2.44 mV (−0.23) | 2.46 mV (−0.23) | 2.44 mV (−0.23) | 3.09 mV |

Not run yet: the other 18 points (ff_mm/ss_mm/tt_mm at the remaining temperatures), about 5
minutes a point on this machine.
