# CACE datasheets

One CACE datasheet per cell: `cace/comparator_st.yaml`, `comparator_dt.yaml`, `comparator_dtc.yaml`.
They are **generated** by `scripts/gen_cace.tcl` from `spec/comparator.spec` (limits, the statement of
work's figures, conditions) and `bench/tb_*.sp` (stimulus and measurement). Nothing is retyped, so do not edit
`cace/*.yaml` or `cace/templates/` by hand: `make cace-yaml` regenerates them and `make cace-check`
fails if the committed copies are stale.

## What CACE drives

| CACE parameter | rows (spec)               | bench                 | conditions                                    |
|----------------|---------------------------|-----------------------|-----------------------------------------------|
| delay          | delay                     | bench/tb_delay.sp     | tt ff ss sf fs x 0/27/85 C, full sweep        |
| cm             | cm_low, cm_high           | bench/tb_cm.sp        | same, full CM grid                            |
| energy         | energy, supply, fclk      | bench/tb_energy.sp    | same                                          |
| kickback       | kickback                  | bench/tb_kickback.sp  | same                                          |
| offset_mc      | offset (sigma), mean      | bench/tb_offset_mc.sp | tt_mm ff_mm ss_mm x 0/27/85 C, seeds 1..40    |

Corners are the kit's sections: `sf` is the project's `fnsp` (fast n, slow p) and `fs` is `snfp`.
Limits and figures are in the table's units (1.5 ns, 1 pJ, 5 mV): `cace/scripts/bench_rows.py`
returns a figure in SI where CACE converts the unit itself (ns, mV, MHz, V) and in the table's unit
where it cannot (CACE knows no joule: an SI energy would show as "0.000 J").

Offset: an `iterations` condition (1..4) collated. Each iteration runs the bench's own seed loop for
10 fixed seeds (`SEED0 = 10 (iteration-1) + 1`). CACE runs the iterations in parallel, and
`cace/scripts/bench_rows.py` takes the sample sigma over all 40. `gen_cace.tcl --mc-seeds N` sets
another count.

**The DTC's wiring.** CACE netlists the cell from its schematic itself
(`build/cace/netlist/schematic/CELL.spice`), and the schematic holds devices only. The DTC is
judged with the wiring its layout is drawn to deliver on its nodes (`sizer/wiring_dtc_target.txt`,
put into its simulation netlist by `scripts/netlist.sh`). So the DTC's templates carry the same
capacitors, generated from the same file by the same procedure (`wiring::caps` in
`sizer/wiring.tcl`): an inner net's on the instance's node (`X1.FN`, the name ngspice gives it once
it flattens the subcircuit), a pin's on the net the instance connects it to (`inp1`), each to the
instance's VSS net. `gen_cace.tcl` stops on a wired net the schematic does not have, since a
capacitor on a name ngspice does not know would hang on a node of its own and change nothing. A
new wiring file changes the templates, and `make cace-check` then fails until `make cace-yaml`. A
cell without a target wiring file (ST, DT) has no wiring in its templates, as in its judged netlist.
The datasheets name no layout, so CACE runs the schematic source only; the extracted views are run
by the project's own flow (`make pex`, CI's pex points), where this wiring must not be added.

**Not driven by CACE:**
- **noise**: the bench calls `tclsh scripts/fit_cdf.tcl` for the Gaussian-CDF fit and takes a long
  time (9 x 100 decisions per CM). The fallback is plain ngspice: `bench/tb_noise.sp` via
  `scripts/run_bench.sh noise CELL CORNER TEMP SHORT=0` (`make full`).
- **area**: not a simulation. It comes from the sizer's estimate, or from the layout's bounding box.

Each datasheet says this in its closing comment.

## How the templates work (and why)

`cace/templates/CELL/tb_BENCH.sch` is an xschem sheet with two parts:
- the cell's symbol `xschem/CELL.sym`. There is one instance per `X` line of the deck, so
  tb_kickback has two (the sampled node and the Thevenin source). Pins are VDD VSS CLK INP INN OUTP
  OUTN Q QB.
- one code block that holds the bench deck rendered for CACE. The run-time placeholders become
  CACE variables (`@SECTION@`/`@CORNER@` -> `CACE{corner}`, `@TEMP@` -> `CACE{temperature}`,
  `@NETLIST@` -> `CACE{DUT_path}`, `@OUT@`/`@DATA@` -> `CACE{simpath}/results.txt`/`data.txt`). The
  table's conditions (VDD, fclk, CM range, 200 fF, the delay limit) are filled in at generation,
  exactly as `scripts/run_bench.sh` fills them.

The deck is the only definition of the stimulus and the measurement. Drawing its ideal sources
as symbols would create a second copy that has to be kept in step with it. So the sheet embeds the
deck's text, and the generator plus `cace-check` keep the two equal. The ideal sources are bench-only.
The deck marks them in a comment and the sheet marks them in a text line. The cell holds none.

CACE reads the figures through a post-processing script, `cace/scripts/bench_rows.py`. It parses the
project's results lines (`TOPO CORNER TEMP SOURCE ROW VALUE ...`). CACE's required `.data` file is
an empty marker, except for offset, where it holds the per-seed offsets. A NaN figure (a failed
measurement) is returned as +inf for a max row and -inf for a min row, because CACE compares with
< and >, and a NaN passes both.

`spiceinit_path: cace/spiceinit` is an empty init. By default CACE copies the kit's spinit, which
sets `ngbehavior=hsa`, while `scripts/run_bench.sh` runs ngspice with no compatibility mode. With
hsa, DTC's tt/27 delay came out 0.08 % higher and its energy 0.13 % higher. Every per-seed mismatch
offset also changed: sigma over seeds 1..40 was about 1.9 mV instead of 3.09 mV. So the
compatibility mode changes how the kit's mismatch is drawn, and CACE now runs the benches the way
the plain runs do.

## How to run

```
make cace-yaml        # regenerate cace/ (after a change in spec/ or bench/)
make cace-check       # committed cace/ == fresh generation?
make cace-typ         # tt/27 C only (offset tt_mm/27 C), all three cells, from build/cace/*.yaml
make cace             # every corner and temperature of the table, all three cells (hours)
make cace-agree       # CACE's tt/27 figures against CI's judged records (part of make test)
make datasheet-md     # build/datasheet/CELL.md + PNG plots, from the results in build/sim/
.venv/bin/cace cace/comparator_dtc.yaml --no-progress-bar -s schematic -j 8 -p delay
```
CACE has no option to restrict conditions, so `cace-typ` uses datasheets generated with
`gen_cace.tcl --scope typ --outdir build/cace`. `-p`/`-sp` select parameters and `-j` sets the
number of parallel ngspice jobs. Reports go to `build/cace/runs*/`.

`make datasheet-md` uses matplotlib from `.venv`, which was installed as a CACE dependency. It plots
delay against overdrive, error probability against input with the fitted CDF, the MC offset
histogram and the CM sweep. It also prints every row with its tt/27 figure, its worst figure, the
limit and the statement of work's figure (equal: the table holds the statement's figures).

## CACE against the judged figures

`make cace-agree`, part of `make test`, runs the typical datasheets (tt/27 C, schematic) and holds
each figure CACE reports in its summary against CI's judged record of the same cell, row and point
(`build/results/short.txt`; `scripts/cace_agree.tcl`): each cell's delay, and the DTC's energy
(with supply and fclk) and kickback. A figure agrees within 0.1 % plus half of CACE's last shown
decimal; one shown in another unit than the table's, a missing figure or a run on another netlist
source fails. The taken case is `tests/fixtures/cace_agree/`: CACE on the bare DTC schematic
showed 2.657 ns against the judged 3.851 ns, kickback 776.196 mV against 732.145 mV, and the energy
as "0.000 J".

### The DTC in CI's last run <!-- flow -->

At the typical point; CACE as its summary shows it, judged as CI's set records it.

| row      | CACE                                        | judged (CI)                                            |
|----------|---------------------------------------------|--------------------------------------------------------|
| delay    | <!--fig:cace.DTC.delay-->3.851 ns           | <!--fig:ci.DTC.schematic.delay.tt_27-->3.851 ns        |
| energy   | <!--fig:cace.DTC.energy-->9.391 pJ          | <!--fig:ci.DTC.schematic.energy.tt_27-->9.39 pJ        |
| kickback | <!--fig:cace.DTC.kickback-->732.145 mV      | <!--fig:ci.DTC.schematic.kickback.tt_27-->732 mV       |
| supply   | <!--fig:cace.DTC.supply-->3.300 V           | <!--fig:ci.DTC.schematic.supply.tt_27-->3.3 V          |
| fclk     | <!--fig:cace.DTC.fclk-->20.000 MHz          | <!--fig:ci.DTC.schematic.fclk.tt_27-->20 MHz           |

### Measured once

2026-12-18, outside CI, on the DTC of pair 96/0.5 in 20 fingers: all five parameters of
`build/cace/comparator_dtc.yaml` (`make cace-typ`) gave cm_low 1.100 V and cm_high 2.800 V on the
full CM grid (`make sim-typical`'s figures; CI's set sweeps the short grid, where cm_high is 2.7 V,
so `make cace-agree` does not hold the CM range) and offset 2.197 mV, mean -0.148 mV (seeds 1..40 at
tt_mm/27 C), CI's record. The data files of the delay (against overdrive), CM sweep, energy and
kickback benches were equal line by line to `scripts/run_bench.sh`'s on the judged netlist. This
holds with `cace/spiceinit`: with CACE's default (hsa) init, measured on an earlier DTC sizing, the
figures were 0.08 % (delay), 0.13 % (energy) and 0.17 % (kickback) off, and the MC offsets differed
seed by seed.

CACE run time, the same day: 54 s for the DTC at tt/27 with all five parameters, `-j 6` (the CM and
MC benches take the longest: 48 transients, 40 seeds); one parameter alone, one job: delay 40 s,
energy 49 s, kickback 27 s. The full datasheet is 15 points per bench and 9 MC points per cell, so
plan for hours, or use `-p`.
