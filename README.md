# UbTailSizer

Equation-driven sizing of clocked dynamic comparators on SKY130 thick-oxide devices
(`sky130_fd_pr__nfet_g5v0d10v5` / `pfet_g5v0d10v5` at 3.3 V), for a precision sensor front end.
Three topologies: the single-tail StrongARM latch (ST), the conventional double-tail (DT) and the
double-tail with the pMOS control pair Mc1/Mc2 (DTC). The client's requirements are in
`../shared/reference/statement-of-work.txt`; the delay analysis follows the reference paper
`../shared/reference/001_deab3ac3657941d6.txt` (see `../shared/reference/INDEX.md`).

## Two commands

On a fresh machine of this kind (ngspice, xschem, Magic, netgen, KLayout, tclsh on PATH and
`$PDK_ROOT/sky130A` present), with nothing else installed by hand:

```
make          # set up, size the comparators, netlist, simulate at typical, print the datasheet
make test     # the test suite that CI runs (.ci/run calls exactly this)
```

Both first run `make setup` (`scripts/setup.sh`): it checks the tools and the kit and names what is
missing, installs Debian's `tcllib` if absent, and creates `.venv` with CACE. It is quiet when all is
present. While later issues are open, `make` does what exists and says plainly what is not built yet.

## Folders

| folder | what |
| --- | --- |
| `spec/` | `comparator.spec`, the one specification table; `spec.tcl` reads it |
| `sizer/` | the sizing tool (tclsh), pure procs, one file per concern |
| `xschem/` | cells and benches |
| `bench/` | ngspice control scripts |
| `cace/` | CACE datasheets |
| `mag/` | Magic layout, one cell per file |
| `scripts/` | flow glue: set-up, the specification checker, status |
| `docs/` | derivations, the specification review, reasons for any revised row |
| `tests/` | tcltest suites; inputs written by the project in `tests/cases/`, taken ones in `tests/fixtures/` |

## The sizing tool

```
tclsh sizer/sizer.tcl size --topology ST|DT|DTC|all     # size to spec/comparator.spec, write xschem/*.sch
tclsh sizer/sizer.tcl predict --topology DTC            # figures of the sizes in the schematic
tclsh sizer/sizer.tcl size --topology DTC --wiring sizer/wiring_dtc.txt --dry-run   # with the layout's wiring
tclsh sizer/sizer.tcl --help
```

It reads the kit's device tables (`make devtables`: one ngspice run per corner, gm/Id-style
lookups), sizes every device to hold every row with a margin of at least 10 %, and at least the
model's largest optimistic error measured against ngspice for that row and topology (for
example energy 18 / 20 / 23 % for ST / DT / DTC; `docs/sizer-derivation.md#margins`) at tt/ff/ss and the two skew
corners (`fnsp`, `snfp`), 0/27/85 °C and the table's common-mode range, minimising energy then
area, prints the predicted t0, tlatch, delay, noise, offset, energy, kickback and area per corner
beside the limits, and names the binding row. Equations: `docs/sizer-derivation.md`.
`--wiring FILE` adds the wiring capacitance of a layout's extraction per node role (`make wiring`
writes `sizer/wiring_dtc.txt` from the DTC's; `docs/sizer-derivation.md#wiring`).
The table was reviewed once from its analysis (`docs/spec-review.md`) and is now fixed.
Where no design holds those margins (today the DT: noise with 17 %; the DTC: noise at CM 2.5 V
and kickback, `docs/dtc-feasibility.md`), `size` exits 3, reports each topology at the closest
design it found, names the rows, writes nothing, and the schematics keep the sizes the benches
judge (`make size` sizes one topology at a time: the ST is written, DT and DTC keep their drawing).

## The specification checker

`tclsh scripts/check_spec.tcl RESULTS` holds measured figures (SI units, one per line:
`topology corner temp source row value [key=value ...]`, plus `expect topology corner temp source`
for each point that must be fully measured) against `spec/comparator.spec`. It prints row, condition,
measured, limit, the statement of work's figure, margin and PASS/FAIL, and exits 1 on any FAIL, any
missing figure or NaN, and 2 on a malformed file (the message names file and line).

## Benches, corners and the checks in CI

| command | what |
| --- | --- |
| `make sim-typical datasheet` | every bench at tt/27 °C (MC tt_mm, 40 seeds) for ST, DT, DTC; the checker's table |
| `make check-ci` | the CI set: every bench's short form at tt/27 and the corner that binds each row (`docs/ci-corners.md`), held against the table |
| `make band-ci` | the sizer's delay and noise against ngspice at the CI points (band: delay ±15 %, noise ±20 %; `docs/sizer-derivation.md#edge`); part of `make test` |
| `make band-full` | the sizer's delay against the full delay sweep at every corner and temperature (945 points; long, outside CI; 29 out on 2026-12-16 after the ST re-size, every ST and DT point at 1 mV inside) |
| `make sim-faults` | planted faults (`tests/cases/faults/`): quarter-width input pair, Mc1 removed; each must fail its rows |
| `make full` | every bench, full sweeps, 5 corners × 0/27/85 °C, judged (long: outside CI) |
| `make mc-full` | 500-seed mismatch MC at tt_mm/ff_mm/ss_mm × 0/27/85 °C, in parallel chunks (long) |

A simulation point is a file, `build/pts/MODE/CELL/BENCH/CORNER_TEMP.ok` (`scripts/sim_point.sh`),
so `make -j` runs points in parallel and reruns only what changed. Benches: `bench/tb_*.sp`, run by
`scripts/run_bench.sh` (`NETLIST=`, `SOURCE=pex|rcx`, `TAG=` run them on another netlist).

## Status

Filled by `make status` (`scripts/status.tcl`) from what the flow measured (`build/status/`), not by hand.
No cell is signed off: the measured failures that CI does not yet hold (DTC noise at CM 2.5 V, the
DTC's post-layout delay and energy) are listed in
`docs/ci-corners.md#known-failures-that-ci-does-not-yet-hold-measured-2026-12-16-the-cells-are-not-signed-off`.

<!-- status:begin (scripts/status.tcl writes this table) -->
| cell | spec | sch | sim | lay | drc | lvs | pex |
| --- | --- | --- | --- | --- | --- | --- | --- |
| comparator_st | 10 rows, 3 revised | netlisted, 29 devices | tt/27 schematic: 10 PASS, 0 FAIL | not built | not built | not built | not built |
| comparator_dt | 10 rows, 3 revised | netlisted, 30 devices | tt/27 schematic: 10 PASS, 0 FAIL | not built | not built | not built | not built |
| comparator_dtc | 10 rows, 3 revised | netlisted, 36 devices | tt/27 schematic: 10 PASS, 0 FAIL | 1486 um2 | 0 errors (magic), 0 (klayout) | match uniquely | extracted C, RC |
<!-- status:end -->

## Stand-ins for what the statement names

| named in the statement | used here | why |
| --- | --- | --- |
| CACE (no version given) | CACE 2.13.0 from PyPI, in `.venv` | the newest release served by the registry here |
| `sky130.lib.spice` | `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` | the same kit models, loads about three times faster than `libs.tech/ngspice/sky130.lib.spice`; used everywhere, never mixed |
| skew corners `sf` / `fs` | named `fnsp` (fast n, slow p) and `snfp` by what they measure | for g5v0d10v5 the kit's section names do not say which device is fast |
