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
Offset: an `iterations` condition (1..4) collated. Each iteration runs the bench's own seed loop for
10 fixed seeds (`SEED0 = 10 (iteration-1) + 1`). CACE runs the iterations in parallel, and
`cace/scripts/bench_rows.py` takes the sample sigma over all 40. `gen_cace.tcl --mc-seeds N` sets
another count.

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

## Measured agreement (DTC, tt / 27 C, schematic)

Reference: `scripts/run_bench.sh` with the bench keys of `make full` (SHORT=0, offset seeds 1..40),
run tagged `cacecmp`. CACE: `build/cace/comparator_dtc.yaml` (tt/27, tt_mm/27), `-j 8`.

| row       | CACE                        | run_bench                   | difference |
|-----------|-----------------------------|-----------------------------|------------|
| delay     | 1.15867 ns                  | 1.15867 ns                  | 0          |
| cm_low    | 1.1 V                       | 1.1 V                       | 0          |
| cm_high   | 2.8 V                       | 2.8 V                       | 0          |
| energy    | 3.19276 pJ                  | 3.19276 pJ                  | 0          |
| supply    | 3.3 V                       | 3.3 V                       | 0          |
| fclk      | 20 MHz                      | 20 MHz                      | 0          |
| kickback  | 477.397 mV                  | 477.397 mV                  | 0          |
| offset    | 3.08896 mV, mean -0.18164 mV | 3.08896 mV, mean -0.18164 mV | 0          |

The data files (delay vs overdrive, CM sweep, energy and kickback points, the 40 per-seed
offsets) are identical line by line. This holds with `cace/spiceinit`. With CACE's default
(hsa) init the figures were 0.08 % (delay), 0.13 % (energy) and 0.17 % (kickback) off, and the
MC offsets differed seed by seed.

CACE run time: about 4.7 min for DTC at tt/27 with all five parameters in parallel on a loaded
8-core machine (load 8 to 45). The delay and cm benches take the longest (42 and 48 transients).
`make cace-typ` takes about 4 min per cell. The full datasheet is 15 points per bench and 9 MC
points per cell, so plan for hours, or use `-p`.
