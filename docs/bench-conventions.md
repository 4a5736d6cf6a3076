# Bench conventions

How every simulation bench of the three comparator cells is built and run, so that the
specification checker (`scripts/check_spec.tcl`) and the sizer comparison can read all of them.

## Cells and netlists
- Cells: `comparator_st` (topology ST), `comparator_dt` (DT), `comparator_dtc` (DTC); pins in this
  order: `VDD VSS CLK INP INN OUTP OUTN Q QB`. INP > INN gives OUTP high (ST: OUTN falls; DT/DTC:
  OUTP rises), and Q = 1 after the clock's falling edge.
- Simulation netlist: `scripts/netlist.sh CELL build/netlist sim` writes `build/netlist/CELL.spice`
  (full device lines with junction areas). The cells hold no ideal element.

## Decks and runs
- A bench is one ngspice deck template `bench/tb_<name>.sp` with placeholders that
  `scripts/run_bench.sh` fills: `@PDK_ROOT@`, `@SECTION@` (the kit's section of the combined
  `sky130.lib.spice`), `@CORNER@` (the project's corner name), `@TEMP@`, `@CELL@`, `@TOPO@`,
  `@NETLIST@`, `@OUT@` (the results file), `@DATA@` (a data file for plots); the table's
  conditions (`scripts/spec_env.tcl`): `@VDD@`, `@FCLK@`, `@CM_LOW@`, `@CM_HIGH@`, `@CSRC@` (the
  kickback row's 200 fF source) and `@VOD@` (the delay row's 1 mV overdrive, at which every
  decision a bench judges is made; results carry it as `dvin=`, and kickback its source as
  `csrc=`); plus the bench's own `@KEY@` values given on the runner's command line.
- One ngspice process per corner and temperature runs the bench's whole sweep in its `.control`
  loop (models load once). Ideal sources (VDD, clock, inputs) live only in the bench, and the deck
  says so in a comment.
- Corners are named by what they measure: `tt ff ss fnsp snfp` (fnsp = the kit's `sf` section,
  fast n / slow p; snfp = `fs`); mismatch corners `tt_mm ff_mm ss_mm`.
- Every run writes to `build/sim/<cell>/<bench>/<corner>_<temp>/`.

## Results
- Results lines, one figure each, SI units, in the checker's format:
  `TOPO CORNER TEMP schematic ROW VALUE [key=value ...]`, rows from `spec/comparator.spec`.
  A measurement that failed writes `NaN`, never a guess.
- Limits and conditions (VDD, clock, CM range, overdrive, 200 fF) are read from the table by
  the runner (`tclsh` + `spec/spec.tcl`), never retyped in a deck.

## ngspice compatibility mode (measured 2026-12-16)

The benches run without a `.spiceinit`, so ngspice selects no compatibility mode ("No compatibility
mode selected" in every log); the kit's `libs.tech/ngspice/spinit` (`ngbehavior=hsa`) is not read.
It matters for mismatch: the DTC's 40-seed offset at tt_mm/27 is σ = 3.09 mV without it and
1.82 mV with the kit's spinit as `.spiceinit` (same seeds; delay, energy and kickback move < 0.2 %).
The Pelgrom estimate from the kit's own coefficient (8.2 mV·µm, the input pair alone, 48/0.5 µm)
is 2.37 mV, so 1.82 mV for the whole cell is below what the pair's area allows; the figure without
the mode is the one consistent with the area law, and the benches keep it. CACE is pointed at an
empty `cace/spiceinit` for the same reason (docs/cace.md). Open: which multi-finger (nf = 10)
mismatch handling the kit intends; to be settled against the kit's documentation.
