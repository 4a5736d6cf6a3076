# UbTailSizer

Equation-driven sizing of clocked dynamic comparators on SKY130 thick-oxide devices
(`sky130_fd_pr__nfet_g5v0d10v5` / `pfet_g5v0d10v5` at 3.3 V), for a precision sensor front end.
Three topologies: the single-tail StrongARM latch (ST), the conventional double-tail (DT) and the
double-tail with the pMOS control pair Mc1/Mc2 (DTC). The client's requirements are the statement
of work; the delay analysis follows the reference paper, sections 2 to 4. Both documents sit in
`../shared/reference/` (its INDEX.md gives their titles and sections).

## Two commands

On a fresh machine of this kind (ngspice, xschem, Magic, netgen, KLayout, tclsh on PATH and
`$PDK_ROOT/sky130A` present), with nothing else installed by hand:

```
make          # set up, size the comparators, netlist, simulate at typical, print the datasheet and the status (no committed file changes)
make test     # the test suite that CI runs (.ci/run calls exactly this)
```

Both first run `make setup` (`scripts/setup.sh`): it checks the tools and the kit and names what is
missing, installs Debian's `tcllib` if absent, and creates `.venv` with CACE. It is quiet when all is
present. While later issues are open, `make` does what exists and says plainly what is not built yet.

## Folders

| folder | what |
| --- | --- |
| `spec/` | `comparator.spec`, the one specification table; `statement.spec`, the statement of work's figures and conditions it is held against; `spec.tcl` reads both |
| `sizer/` | the sizing tool (tclsh), pure procs, one file per concern |
| `xschem/` | cells and benches |
| `bench/` | ngspice control scripts |
| `cace/` | CACE datasheets |
| `mag/` | Magic layout, one cell per file: the committed view every sign-off reads; `make layout` rewrites it from the schematic, and CI fails when it differs from what the generator writes |
| `scripts/` | flow glue: set-up, the specification checker, status |
| `docs/` | derivations, the first milestone's analysis of the table (`docs/spec-review.md`), studies and measurements |
| `tests/` | tcltest suites; inputs written by the project in `tests/cases/`, taken ones in `tests/fixtures/` |

## The sizing tool

```
tclsh sizer/sizer.tcl size --topology ST|DT|DTC|all     # size to spec/comparator.spec, write xschem/*.sch
tclsh sizer/sizer.tcl predict --topology DTC            # figures of the sizes in the schematic
tclsh sizer/sizer.tcl size --topology DTC --wiring sizer/wiring_dtc.txt --dry-run   # with the layout's wiring
tclsh sizer/sizer.tcl size --topology DTC --wiring sizer/wiring_dtc_target.txt --unmet spec/unmet.txt --dry-run
tclsh sizer/sizer.tcl --help
```

It reads the kit's device tables (`make devtables`: one ngspice run per corner, gm/Id-style
lookups), sizes every device to hold every row with a margin of at least 10 %, and at least the
model's largest optimistic error measured against ngspice for that row and topology (for
example energy 18 / 20 / 25 % for ST / DT / DTC; `docs/sizer-derivation.md#margins`) at tt/ff/ss and the two skew
corners (`fnsp`, `snfp`), 0/27/85 °C and the table's common-mode range, minimising energy then
area, prints the predicted t0, tlatch, delay, noise, offset, energy, kickback and area per corner
beside the limits, and names the binding row. Equations: `docs/sizer-derivation.md`.
`--wiring FILE` adds the wiring capacitance of a layout's extraction per node role (`make wiring`
writes `sizer/wiring_dtc.txt` from the DTC's; `docs/sizer-derivation.md#wiring`); the DTC's
schematic view carries its target wiring (`sizer/wiring_dtc_target.txt`), so it is sized and
compared (`scripts/compare_predict.tcl`) with that file. `--unmet FILE` (`spec/unmet.txt`) lets the
rows the list names for a topology's schematic not bind that topology (still reported; energy
stays the objective); every other row keeps its margin.
The table holds the statement of work's figures as written (requirement 2: energy 1 pJ, kickback
5 mV onto 200 fF, common mode 0.8 to 2.5 V among them) and does not change; the first milestone's
analysis of what each row costs and where it binds is `docs/spec-review.md`.
Where no design holds those margins, `size` exits 3, reports each topology at the closest design it
found, names the rows, writes nothing, and the schematics keep the sizes the benches judge. With
kickback at 5 mV and energy at 1 pJ that is every topology: no input pair that holds the noise and
offset rows kicks back less than about 0.1 V onto 200 fF (`docs/spec-review.md#kickback`), so the
sizer's closest designs shrink the pair and fail noise and offset. The cells keep the sizes last
written (the ST as the sizer wrote it on 2026-12-16, the DT its drawing, the DTC the redesign of
2026-12-17, `docs/dtc-redesign.md`); their misses stand on `spec/unmet.txt`. On 2026-12-17, with
the CM range then evaluated from 1.3 V and energy and kickback listed, `--unmet spec/unmet.txt` let
the sizer find a DTC for its target wiring (pair 96/0.5, Mtail1 8, MR 3, Mc 3, Mtail2 8, MCAP
0.42 um), but that design measured 192.7 µV of noise at ss/85, CM 2.5 V (3.7 % under the limit, not
the 10 % margin) and 1.190 ns: the model's offset term (4.4 mV for the drawn design against 2.2 mV
measured) pushed it off the drawn design, which holds 18 % noise and 11 % delay margin at its
binding points; so `make size` keeps the drawn DTC (`docs/sizer-derivation.md`, DTC).

## The specification checker

`tclsh scripts/check_spec.tcl RESULTS [--unmet spec/unmet.txt]` holds measured figures (SI units, one
per line: `topology corner temp source row value [key=value ...]`, plus `expect topology corner temp
source` for each point that must be fully measured) against `spec/comparator.spec`. It prints row,
condition, measured, limit, the statement of work's figure, margin and PASS / FAIL / UNMET (listed),
and exits 1 on any FAIL, any missing figure or NaN not on the list, and 2 on what cannot be a
measurement (a record at a corner or temperature where the table does not name its row, a negative
delay, energy, kickback or noise, a record measured at another condition than the table's: a note
`dvin=`, `csrc=` or `fclk=` off the table's overdrive, source capacitance or clock, a set with no
figure judged) or a malformed file (the message names file and line). With `--conditions` (CI's set,
the typical datasheet, the full grid) every record of a row whose bench writes its conditions must
carry them (delay, CM range, fclk, energy: `dvin=`; energy: `fclk=`; kickback: `csrc=`, `dvin=`).
With `--mc ci` (CI's set, the typical datasheet) or `--mc full` (the full grid) every offset record
must say it was taken over the statement's Monte Carlo for that set, `n=40 seeds=1-40` or
`n=500 seeds=1-500` (requirement 3, held in `spec/statement.spec` as `montecarlo {ci 40 full 500}`
and read from there by the benches, `scripts/spec_env.tcl`): a set run over other seeds is refused
whatever its figures read (`tests/fixtures/mc_seeds/`: CI's offsets over 20 seeds).

`spec/spec.tcl` holds the table against `spec/statement.spec`, the statement of work's figures and
the conditions written with them (requirement 2), its points and its Monte Carlo runs (requirement
3: typical, ff and ss at 0 and 85 °C, typical at 27 °C; 40 fixed-seed runs in CI, 500 in `make
mc-full`). It refuses, naming the row:
- a limit easier than the statement's figure by any amount (a max row's limit above it, a min row's
  below it, an equal row's moved);
- a figure (`sow`), unit or scale, or sense (`kind`) other than the statement's, so that moving
  figure and limit together, or a units slip, is refused as an eased limit is;
- an equal row's band (`tol`) wider than the statement's: the supply's 1 %, which is the table's
  reading of "3.3 V" fixed at the first milestone (the statement writes no band); a narrower one is
  accepted, as a stricter limit is;
- a condition other than the statement's, either way, by any amount: the kickback's 200 fF source
  (`source_cap`; the 5 mV limit means 1 fC on 200 fF only) and the delay's 1 mV overdrive
  (`overdrive`), or a condition on a row the statement writes none with; the row's printed
  `param` and `cond` must name that condition as the statement writes it ("200 fF", "1 mV");
- a row whose corners or temperatures leave out a point where the statement holds it, a row
  missing, or a row the statement has no figure for.

The benches take supply, clock, CM points, overdrive and source capacitance from the table
(`scripts/spec_env.tcl`) and write the overdrive, clock and source they measured at into their
records. `tests/checker.test` holds `spec/statement.spec` against the statement's own text, so
neither file moves alone, and runs the taken table edits of `tests/fixtures/spec_conditions/`.
A figure not met goes on the unmet list, never into the table. The sizer holds a table of another
converter against that converter's statement (`--statement FILE`).

## Benches, corners and the checks in CI

| command | what |
| --- | --- |
| `make sim-typical datasheet` | every bench at tt/27 °C (MC tt_mm, 40 seeds) for ST, DT, DTC; the checker's table |
| `make check-ci` | the CI set: every bench's short form at tt/27 and at two or more extreme corners for every row, chosen where the row binds (`docs/ci-corners.md`), for the three cells' schematics and the DTC's C-extracted netlist, held against the table and the unmet list; a row held at fewer than two extreme corners or not at its typical point fails the set (`check_spec.tcl --extremes 2`) |
| `make check-held` | figures measured outside the set (`tests/fixtures/held/`: a bench point run by hand, an independent deck) that CI's judged set must carry, no better than measured, with a verdict on each (`scripts/set_holds.tcl`); part of `make test` |
| `make band-ci` | the sizer's delay and noise against ngspice at the CI points (band: delay ±15 %, noise ±20 %; `docs/sizer-derivation.md#edge`); a point outside its band fails unless `spec/unmet.txt` lists it (a `band` row; `scripts/band_check.tcl`); part of `make test` |
| `make second-ci` | every figure CI reports against a second measure of it, made another way, within a stated band (`docs/second-measures.md`, `scripts/second_check.tcl`): independent ngspice decks (`bench/tb_second_*.sp`) at every CI point for delay, fclk, the CM range's ends, energy, supply, kickback and offset; the noise bench's own `.noise` figure for noise; for the area, KLayout's box of the GDS Magic writes from `mag/` (held against the judged record, the generator's `LAYOUT` line and the status table), the schematics' estimates recomputed from their netlists, and the DTC's estimate beside its drawn layout. A figure without a second measure or outside its band fails unless `spec/unmet.txt` lists it (a `second` row); part of `make test` |
| `make band-full` | the sizer's delay against the full delay sweep (1 to 100 mV, the CM grid 0.8 / 1.65 / 2.5 V) at every corner and temperature (945 points; long, outside CI). Its run on the landed design is committed, `docs/band-full.txt` (`make band-report` writes it), and CI holds it against the points CI measures itself (`make check-band-report`, part of `make test`: a figure that moved makes it stale and fails). It gives <!--fig:bandfull.out-->247 of <!--fig:bandfull.points-->945 points outside the ±15 % band, <!--fig:bandfull.out_cm.0.8-->238 of them at CM 0.8 V, where the model's delay runs long (the pair near its threshold); <!--fig:bandfull.out_1mv-->32 at 1 mV, all at CM 0.8 V (<!--fig:bandfull.out_1mv_cm.0.8-->32: ST <!--fig:bandfull.out_1mv.ST-->13, DT <!--fig:bandfull.out_1mv.DT-->9, DTC <!--fig:bandfull.out_1mv.DTC-->10). **The acceptance's band does not hold at CM 0.8 V**; CI's points there stand on `spec/unmet.txt` as band rows. On 2026-12-17, on the grid's CMs from 1.3 V, 13 points were out, all at 100 mV |
| `make sim-faults` | planted faults (`tests/cases/faults/`): quarter-width input pair, Mc1 removed; each must fail its rows where the sound cell meets them (`scripts/fault_judge.tcl`; Mc1 at the mid CM, since the sound cell misses delay at CM 0.8 V). Offset and noise are sampled figures: a fault counts as caught on them only when the figure's lower 95 % bound is over the limit, and the sound cell as meeting the row only when its upper bound is under it. A row a fault does not catch fails CI unless `spec/unmet.txt` lists it (a `fault` row) |
| `make test-layout` | the DTC's layout sign-off on the committed `mag/` as committed: DRC (Magic, KLayout), LVS, the layout check, `layout-same` (the committed cells byte-identical to the generator's copy from the committed schematic, `scripts/layout_same.sh`) and the planted layout faults (`tests/cases/layout_faults/`, and the taken damage in `tests/fixtures/layout_faults/`: for the layout check, a fault per term that must fail on that term (its `# expect:` line), and cases on each side of its limits: the pair's centroid moved 4 nm passes and 6 nm fails on either axis, the n-well ring's band one grid step short fails; `tests/layout_terms.test` holds every message the check can fail with against a fault) and the LVS damage cases (`tests/cases/lvs_damage/`, the taken ones in `tests/fixtures/lvs_damage/`: copies of the schematic's LVS netlist with a device's W or L just past or inside the kit's 1 %, or ports swapped on the `.subckt` line, each must fail or pass as written). LVS holds the top cell's port order (netgen pairs pins by name); devices on the same four nets are compared by their summed W, as the kit's setup does, so one of the two all-VSS dummies 1.25 % wide passes. Each DRC deck is judged on its own on every DRC fault: it must report the rule the fault names, or 0 where the fault is drawn at a rule (one 5 nm grid step past and at the rule for both decks: diffusion-to-tap spacing (difftap.3) in an n-well and from the input pair's guard ring (where Magic's diff/tap.15b binds), met1 spacing; a floating metal2 for KLayout's floating-metal check, an untapped n-well for Magic's drc(full)). A layout file Magic would read as less than it is, a Magic style other than drc(full), or a KLayout run without its FEOL, BEOL or OFFGRID section is refused, never counted as 0 (`tests/cases/layout_faults/*.awk` garble the input). No case draws an off-grid vertex: Magic writes only the 5 nm grid, so the off-grid check is held only by its section's log line. CI then fails if the run changed any committed file (`scripts/tree_unchanged.sh`) |
| `make full` | every bench, full sweeps, 5 corners × 0/27/85 °C, with the 500-seed MC, judged (long: outside CI); `FULL_CELLS=comparator_dtc` for one cell |
| `make mc-full` | 500-seed mismatch MC at tt_mm/ff_mm/ss_mm × 0/27/85 °C, in parallel chunks (long) |
| `make check-docs` | every figure the documents mark for the landed design (`docs/layout.md`, `docs/spec-review.md`, this README) against what the flow prints (`scripts/doc_figures.tcl`; "Figures in the documents", below); part of `make test`. `make docs` rewrites them from the build |
| `make cace-agree` | the CACE datasheets at tt/27 °C on CACE's own netlist of each schematic: each cell's delay and the DTC's energy and kickback as CACE reports them, against CI's judged records of the same points, within 0.1 % (`scripts/cace_agree.tcl`, `docs/cace.md`); part of `make test` |
| `make release` | a tag and the datasheet bundle; refused while `spec/unmet.txt` holds a row other than a miss recorded out of reach |

The DTC's simulation netlist is its schematic with the wiring its compact layout is drawn to
deliver on its nodes (`sizer/wiring_dtc_target.txt`, appended by `scripts/netlist.sh`;
`docs/dtc-redesign.md#wiring`): its schematic points are judged with that wiring. CACE netlists the
bare schematic itself, so the DTC's CACE benches put the same capacitors on the cell's nodes, made
from the same file (`docs/cace.md`); `make cace-agree` holds CACE's figures against the judged ones. `make netlist`
also puts every cell through the kit's models at the five corner sections
(`scripts/check_models.sh`): some finger splits of the g5v0d10v5 devices stop BSIM4 at every bench.

A simulation point is a file, `build/pts/MODE/CELL/BENCH/CORNER_TEMP.ok` (`scripts/sim_point.sh`),
so `make -j` runs points in parallel and reruns only what changed. Benches: `bench/tb_*.sp`, run by
`scripts/run_bench.sh` (`NETLIST=`, `SOURCE=pex|rcx`, `TAG=` run them on another netlist).

**A claim that does not hold: the quarter-width input pair is not caught on the offset row.** The
statement of work's acceptance asks that shrinking the input pair to a quarter of its width makes
the noise and offset rows exceed their limits. Measured on 2026-12-17 (CI's fault runs; the 240
seeds in `tests/fixtures/quarter_pair_offsets/`), with this DTC it exceeds the noise row (255 µV,
lower bound 217 µV at fnsp/85, CM 2.5 V) but not the offset row: its offset sigma is 3.76 mV over
240 seeds (4.47 mV on CI's 40, whose lower 95 % bound is 3.78 mV), under the 4 mV limit. The
sound pair's offset (1.75 mV over 500 seeds) is so far inside the limit that a quarter width,
which only doubles a pair-limited sigma, cannot cross it (`docs/ci-corners.md#planted-faults`).
The offset half of that fault stands on `spec/unmet.txt` and blocks a release.

## Second measures

No figure rests on one measurement: CI measures each again another way and fails when the two part
by more than the band stated for that row and method (`docs/second-measures.md`): 1 % for the area
(two tools reading one layout) and for delay and energy (two decks), 3 % for kickback, 5 % for the
offset (the same seeds searched again), -10 % .. +50 % for noise against the bench's own `.noise`
figure, equality for fclk and the CM range's ends. A factor of 2, a units slip, a sign or a min
taken for a max falls outside every band; `tests/second.test` plants each, one step past and inside
each end of each band, and the taken case (`tests/fixtures/area_second/`: the area's width printed at
half its scale) must fail.

**A claim that does not hold: the extracted DTC's noise figures.** Its decisions spread
<!--fig:ci.DTC.pex.noise.tt_27-->290.2 µV at tt/27 and <!--fig:ci.DTC.pex.noise.fnsp_85-->1409.0 µV at fnsp/85, where the rms of the same
bench's `.noise` analysis is <!--fig:ci.DTC.pex.noise.tt_27.sigma_noise_analysis-->102.7 and <!--fig:ci.DTC.pex.noise.fnsp_85.sigma_noise_analysis-->119.9 µV (on the schematics the decisions
spread 1.04 to 1.37 times it, CI of 2026-12-18). They are not borne out by their second measure and stand on
`spec/unmet.txt` as `second` rows, beside the noise row's misses.

## Figures in the documents

A figure the documents give for the landed design is the one the flow prints for it: each is
marked in the source with where the flow prints it (`<!--fig:NAME-->`, which does not render;
`scripts/doc_figures.tcl` names the sources: the layout generator's box, the schematic's LVS
netlist, the layout check, the DRC counts, the C extraction, CI's judged records, the table's
limits). `make check-docs`, part of `make test`, holds every marked figure in `docs/` and this
README against the build: a figure the flow no longer prints, one it cannot check (its source not
built) and a number with a unit left unmarked in a section of the flow's figures (a heading marked
`<!-- flow -->`, such as the layout's sign-off in `docs/layout.md`) fail. After new sizes or a new
layout, `make docs` rewrites the marked figures from the build. A figure measured once, outside the
flow, is stated with its date and what it was measured on (`tests/doc_figures.test`; the taken
case, `tests/fixtures/doc_figures/`: the sign-off section stating an earlier input pair's figures).

## Status

Written by `make status-readme` (`scripts/status.tcl --write`) from what the flow measured
(`build/status/`, `build/results/short.check`), not by hand, after a whole build, and held by CI
against its own (`make check-status`, part of `make test`: a line that differs from what CI
measured fails it). `make status`, the last step of `make`, prints the status of the build at hand
and writes nothing, so a partial build (the typical run) leaves this one as committed. No cell is
signed off. The one unmet list,
[`spec/unmet.txt`](spec/unmet.txt), holds the figures not yet met, the points where the sizer misses
its band, the rows of the statement's planted faults that their runs do not catch, and the parts of
the statement not built yet: every row that misses its limit at a point CI measures (schematic, and the DTC's
C-extracted netlist) stands on it, and the checker holds it against every run: a listed miss prints
`UNMET (listed)`, an unlisted miss, a listed row that now passes (stale) or one that was not measured
fails CI. `.ci/run` prints the list, measured, before its last line; `make release` refuses while it
holds a row.

<!-- rows:begin (scripts/status.tcl writes this from build/results/short.check) -->
The one list of what is not met or not built is [`spec/unmet.txt`](spec/unmet.txt): 63 figures not yet met at CI's points, 15 points where the sizer misses its band with ngspice, 1 row(s) of the statement's planted faults not caught, 2 reported figure(s) their second measure does not bear out, and 25 parts of the statement not built yet. CI prints it, measured beside limit and statement figure; no release is cut while it holds a row other than a miss recorded out of reach.

| cell | source | met at every CI point | on the unmet list | failing, not listed |
| --- | --- | --- | --- | --- |
| DT | schematic | supply, offset, cm_high, area | fclk, noise, energy, kickback, delay, cm_low |  |
| DTC | pex | supply, offset, area | fclk, energy, kickback, noise, delay, cm_low, cm_high |  |
| DTC | schematic | supply, offset, cm_high, area | fclk, energy, kickback, noise, delay, cm_low |  |
| ST | schematic | supply, offset, cm_high, area | fclk, energy, kickback, noise, delay, cm_low |  |
<!-- rows:end -->

<!-- status:begin (scripts/status.tcl writes this table) -->
| cell | spec | sch | sim | lay | drc | lvs | pex |
| --- | --- | --- | --- | --- | --- | --- | --- |
| comparator_st | 10 rows, the statement's figures | netlisted, 29 devices | short set, schematic: 14 PASS, 15 UNMET (listed), 0 FAIL | not built | not built | not built | not built |
| comparator_dt | 10 rows, the statement's figures | netlisted, 30 devices | short set, schematic: 14 PASS, 15 UNMET (listed), 0 FAIL | not built | not built | not built | not built |
| comparator_dtc | 10 rows, the statement's figures | netlisted, 36 devices | short set, schematic: 14 PASS, 15 UNMET (listed), 0 FAIL; short set, pex: 11 PASS, 18 UNMET (listed), 0 FAIL | 1422 um2 | 0 errors (magic), 0 (klayout) | match uniquely | extracted C, RC; figures: docs/layout.md |
<!-- status:end -->

## Stand-ins for what the statement names

| named in the statement | used here | why |
| --- | --- | --- |
| CACE (no version given) | CACE 2.13.0 from PyPI, in `.venv` | the newest release served by the registry here |
| `sky130.lib.spice` | `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` | the same kit models, loads about three times faster than `libs.tech/ngspice/sky130.lib.spice`; used everywhere, never mixed |
| skew corners `sf` / `fs` | named `fnsp` (fast n, slow p) and `snfp` by what they measure | for g5v0d10v5 the kit's section names do not say which device is fast |
