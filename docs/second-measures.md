# Second measures

Every figure CI reports is held against the same figure measured another way (`make second-ci`,
part of `make test`; `scripts/second_check.tcl`). A figure with no second measure fails CI, as does
one outside its band; a disagreement that stands is listed on `spec/unmet.txt` (a `second` row)
and blocks a release. The bands are stated below with the disagreement measured. Each band
lo .. hi (in %) meets the band rule `hi < 100 + 2 lo`: its ends' ratio (100 + hi) / (100 + lo) is
under 2, so wherever in the band the true error sits, the figure doubled or halved falls outside
it, as does a units slip (a factor of 1000) and a sign (an error under -100 %). The bands need not
be symmetric: the noise band, -10 % .. +50 %, meets it (50 < 80). A min taken for a max falls
outside where the two differ by more than the band (the delay's 0.94 against 3.85 ns over the CMs,
the energy's 23 % or more; stated beside the deck's bands in `scripts/second_check.tcl`).

The error is the reported figure against the second, (reported / second - 1) in %. Both NaN (neither
finds a figure, e.g. no 1 mV decision at snfp/0) agree; one NaN does not.

## What measures what

| row | source | second measure | method | band | measured (CI's points, 2026-12-18) |
| --- | --- | --- | --- | --- | --- |
| area | pex | the GDS Magic writes from `mag/`, its top cell's box read by KLayout (`scripts/area_gds.sh`, `scripts/gds_bbox.py`); held against the judged record (Magic's box of the extracted view, `scripts/pex.sh`), the generator's `LAYOUT` line (its area and its W x H) and the status table's figure | gds | ±1 % | 24.480 x 58.100 um = 1422.3 um2 in both; the generator's rounded 1422 um2 -0.02 % |
| area | schematic | the estimate recomputed from the netlisted devices (W, L, nf, m of each g5v0d10v5 instance; `scripts/area_netlist.tcl`), not from the sizer's sizes | netlist | ±1 % | ST, DT 0.00 %; DTC +0.07 % (1265.7 against 1264.8 um2) |
| area | schematic (DTC) | the drawn layout's box (the GDS, as above): the estimate's routing factor against a real layout of the same sizes | layout | ±30 % | -11.0 % (1265.7 against 1422.3 um2) |
| delay | schematic, pex | `bench/tb_second_delay.sp` at the table's three CMs, both polarities: its own stimulus (PWL overdrive in series with the CM, three cycles -, +, -), both outputs' 50 % crossings measured each on its own and the earlier taken, its own correctness and its own maximum | deck | ±1 % | within 0.02 %; NaN where the first is NaN (snfp/0, the extracted DTC at ss/85) |
| fclk | schematic, pex | the same deck: every decision right at the table's clock at the three CMs, outputs back at rest before the next evaluation | deck | equal | equal at every point (20 MHz at tt/27 and ff/85, NaN at snfp/0) |
| cm_low, cm_high | schematic, pex | the same deck at the first measure's ends and one grid step (0.1 V) beyond each, inside the window the CM bench's short form searches (CM_LOW - 0.2 V to CM_HIGH + 0.2 V): the end must decide right within the delay limit and the step beyond must not | deck | equal | equal at every point |
| energy | schematic, pex | `bench/tb_second_energy.sp`: one transient per CM, the polarity alternating every cycle, the supply's and clock pin's charge read through 0 V ammeters over two steady cycles (one decision of each polarity), its own worst CM | deck | ±1 % | within 0.17 % (ST: the first bench's clock charge counts the trapezoidal ringing at the edges, 5 % of a part that is 2 % of the figure) |
| supply | schematic, pex | the same deck: the VDD pin's voltage averaged over the window | deck | ±0.1 % | equal (3.3 V) |
| kickback | schematic, pex | `bench/tb_second_kickback.sp`: each 200 fF input capacitor held by a conductance that ramps to zero 1 ns before the evaluating edge, the kicked charge integrated through a 0 V ammeter and divided by the capacitance, four overdrives (±1, ±100 mV) in one transient per CM, its own worst | deck | ±3 % | within 0.13 %, the same worst CM (2.5 V) everywhere |
| offset | schematic, pex | `bench/tb_second_offset.sp`: the first eight seeds' trip points found again (the same mismatch draw: `setseed`, `mc_source`) by another search (the outputs' race during evaluation, then a bracket of the final decision to 60 µV). Held: the sample sigma of the first bench's 40 per-seed points (recomputed from its data) times the least-squares slope of the re-found points against the first bench's on the eight seeds | deck | ±5 % | slope 0.980 to 1.008 (DT ss_mm/85 0.980, +2.0 %: the first bench's own per-seed error, below) |
| noise | schematic, pex | the noise bench's own `.noise` figure at the frozen start of evaluation (`sigma_noise_analysis`), from which it sizes the transient noise source; the decisions' spread also holds the latch's regeneration noise, so the band is one-sided | noise_analysis | -10 % .. +50 % | schematics +4 % to +37 %; the extracted DTC +183 % (tt/27) and +1075 % (fnsp/85, CM 2.5 V): listed, below |

The sizer's delay and noise against ngspice (`make band-ci`, the statement of work's acceptance) stay
as they were: a third figure for those two rows, held with its own band and list rows.

## Not borne out

- **The extracted DTC's noise.** Its 1 mV decisions spread 290 µV at tt/27 (CM 1.65 V) and
  1409 µV at fnsp/85 (CM 2.5 V, standard error 770 µV), where the same bench's `.noise` figure is
  103 and 120 µV and the schematic's decisions spread 110 and 166 µV. On the schematics the two
  methods agree within +4 to +37 %. The extracted figures are therefore not taken as the cell's
  noise: both stand on `spec/unmet.txt` as `second` rows, beside the noise row's misses they were
  already listed as. The same runs show a decision memory (`memory_v`) of 0.18 and 0.37 mV on the
  extracted netlist, against 0.004-0.035 mV on the schematic, and the offset's second deck sees the
  extracted DTC's outputs swing fully one way and then reverse for inputs up to about 0.6 mV past
  the trip point (0.03-0.1 mV on the schematic). Which of the extracted netlist's features moves
  the decisions is not found yet.

## Known limits of the first benches, seen by the second ones

- The offset bench's operating point sometimes starts the SR latch (Q/QB) at its middle solution
  (about 1.5 V) with CLK low; the latch then settles during the evaluation and moves the trip point
  by up to 0.29 mV (DT at 85 °C: 24 to 30 of 40 seeds by 60-290 µV, both ways). The sigma moves
  by less than 1 %, inside the offset band; the second deck starts the latch at a rail.
- The CM bench's short form reads its window's top (CM_HIGH + 0.2 V = 2.7 V) as the top of the CM
  range: the schematics decide right within the limit up to 3.3 V at tt/27. The row's verdict
  (at least 2.5 V) holds; the figure is a bound, not an edge, and the second measure tries no CM
  above the window either.
- Which of +100 mV and -100 mV gives the kickback's peak is a tie to five or six digits: the two
  kickback benches name different signs (`od_at`) at equal figures. Only the figure is held.

## Run

`make second-ci` after `make check-ci` (it needs the first measures' records and data files):
one second point per CI point (`build/second/MODE/CELL/BENCH/CORNER_TEMP.txt`,
`scripts/second_point.sh`), the area's measures (`build/second/area.txt`) and the verdicts
(`build/second.check`). On 6 cores the 76 second points took about 6 minutes (24 core-minutes).
