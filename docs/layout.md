# DTC comparator layout (issue 5)

## How to run
```
make layout          # netlist the schematic (LVS form), generate build/layout/gen/*.mag and the
                     # device cells build/layout/dev/*.mag, and copy the cells into mag/ (commit them)
make layout-same     # mag/ against the generator's copy of the committed schematic: byte-identical
make drc             # Magic drc(full) + KLayout sky130A_mr.drc (feol beol offgrid floating_met)
make lvs             # Magic ext2spice lvs vs the xschem netlist, netgen with the kit setup (unchanged),
                     # and the top cell's port order on the two .subckt lines
make lvs-damage      # tests/cases/lvs_damage/ and tests/fixtures/lvs_damage/ (taken): copies of the
                     # schematic's LVS netlist damaged by one sed expression each, must fail or pass
make pex             # build/pex/comparator_dtc_pex_{c,rc}.spice (flat, same pins as the schematic)
                     # + per-net capacitance of the differential pairs (build/pex/caps_{c,rc}.txt)
                     # + the bounding box (the area row's figure after extraction)
make check-layout    # scripts/check_layout.tcl: dtc_inpair (ring, centroid, dummies), isolated wells
make layout-faults   # tests/cases/layout_faults/ and tests/fixtures/layout_faults/ (taken): *.tcl
                     # (Magic edits), *.awk (text edits of one committed file), each on a copy of mag/
make docs            # rewrite the figures this document marks from the build (after make layout)
make check-docs      # every marked figure against the build (part of make test)
```
(`mk/layout.mk`, included from the Makefile.) Status lines: `build/status/comparator_dtc.{lay,drc,lvs,pex}`.
Every sign-off target reads the committed `mag/`, never the generator's copy: what is signed off is
what a user takes. Only `make layout` writes `mag/`; `make test` does not call it, and CI fails when
a run leaves any committed file changed. A committed cell that differs from the generator's copy
(edited by hand, or not regenerated after new sizes), a committed cell the generator no longer
writes, or a generated cell not committed fails `layout-same`, which names the file and the layers
whose rectangle counts differ.
All seven targets together take about 80 s on an idle machine (each DRC fault about 6 s; longer with the machine loaded by
simulations). Run a bench on an extracted netlist (the run directory gets the tag as suffix):
```
NETLIST=$PWD/build/pex/comparator_dtc_pex_c.spice  SOURCE=pex TAG=pex bash scripts/sim_point.sh short comparator_dtc delay tt 27
NETLIST=$PWD/build/pex/comparator_dtc_pex_rc.spice SOURCE=rcx TAG=rcx bash scripts/sim_point.sh short comparator_dtc delay tt 27
tclsh scripts/pex_caps.tcl build/pex/comparator_dtc_pex_c.spice        # per-net C, pair mismatch
```

The figures this document gives for the landed design are the ones the flow prints for it, each
marked in the source (`<!--fig:NAME-->`, which does not render) with where the flow prints it
(`scripts/doc_figures.tcl` lists the sources: the generator's `LAYOUT` line, the schematic's LVS
netlist, the layout check's printout, the DRC counts, the C extraction, CI's judged records, the
table's limits). `make check-docs` (part of `make test`) holds every marked figure in `docs/` and
the README against the build and fails on one the flow no longer prints, on a figure it cannot
check, and on a number with a unit left unmarked in a section of the flow's figures (headings
marked `<!-- flow -->`); `make docs` rewrites the marked figures from the build after new sizes or
a new layout. A figure measured once, outside the flow, says when and on what.

## Generator
`scripts/gen_layout.tcl` (Magic Tcl) reads device sizes only from the LVS netlist that
`scripts/netlist.sh` writes from `xschem/comparator_dtc.sch`. Every transistor is drawn by
`magic::gencell sky130::sky130_fd_pr__{n,p}fet_g5v0d10v5` (guard 0, one gate contact per finger at
the bottom, or at the top for a flipped row). A device and its mirror are one generated cell each
(all their fingers: Msw 4, the others 1); a device without a mirror in a symmetric cell is split
into two halves, one per side (Mtail1: 2 x 1 finger). The input pair is drawn in units (below).
The device cells (`dtcdev_*`, `_t` = gate contacts at the top) are written to `build/layout/dev`
at every run and found through `addpath`; the isolated switches are flattened into their cell
(their body is the p-well drawn there, which a subcell's substrate terminal would not see).
`mag/` holds only our cells, with no cell paths or timestamps, so a re-run with the same sizes
writes the committed cells byte for byte (`make layout-same` checks it at every CI run). A device of the schematic without a place in the floorplan, a
floorplan entry missing from the schematic, a body on another net than VSS/VDD outside an
isolated well, or dummies that are not one finger of the pair stop the generator. Tried on
2026-12-17 with pair nf 20, 22, 24 and 26: DRC 0/0, LVS unique, layout check PASS (nf 26, pair
128/0.5: 26.78 x 54.42 um = 1457 um2).

The landed schematic's sizes (docs/dtc-redesign.md): pair <!--fig:sch.M1.w-->96/<!--fig:sch.M1.l-->0.5 in <!--fig:sch.M1.nf-->20 fingers, Msw <!--fig:sch.Msw1.w-->20/<!--fig:sch.Msw1.l-->0.5 in <!--fig:sch.Msw1.nf-->2,
Mtail1 <!--fig:sch.Mtail1.w-->11/<!--fig:sch.Mtail1.l-->0.5 in <!--fig:sch.Mtail1.nf-->2, Mtail2 <!--fig:sch.Mtail2.w-->5/<!--fig:sch.Mtail2.l-->0.5 in <!--fig:sch.Mtail2.nf-->2 on CLKB, MCAP <!--fig:sch.MCAP1.w-->3/<!--fig:sch.MCAP1.l-->2; the generator's box <!--fig:layout.w-->24.48 x <!--fig:layout.h-->58.10 um = <!--fig:layout.area-->1422 um2.

## Floorplan (bottom to top; bounding box <!--fig:layout.w-->24.48 x <!--fig:layout.h-->58.10 um = <!--fig:layout.area-->1422 um2)
| tier (y0, um) | cell | devices, left to right (the right half is the mirror image of the left) |
|---|---|---|
| 1 (0) | dtc_inpair | p+ guard ring round <!--fig:check.pair.rows-->2 rows: MD1, A B A B, MD2 over MD1, B A B A, MD2 (A = M1, B = M2; <!--fig:check.pair.units-->4 units of each, <!--fig:check.pair.fingers-->20 fingers in all) |
| 2 (flipped) | dtc_ctrlpair | p-tap, Mtail1 (one finger), M3, Mc2, [n-well ring, p-well: Msw1, p-tap SN] \| n-well strip \| mirror (Msw2 on SP, Mc1, M4) |
| 3 | dtc_latch | p-tap, MCAP1, MR1, M9, M7, Mtail2 (one finger), n-tap \| Mtail2 (its other finger), M8, M10, MR2, MCAP2, p-tap |
| 4 | dtc_outsr | n-tap, MOIP1 MSRP1 MSRP2, MOIN1 MSRN1 MSRN2, p-tap \| mirror (MSRx3/4, MOIx2) |
| 5 | dtc_clkbuf (left of a 5.6 um gap on the axis) | p-tap, MCKN1, MCKN2, MCKP1, MCKP2, n-tap |


- Input pair: each row is A_p B_q A_q B_p (row 1 the same with A and B swapped), p + q = nf/2
  fingers per row and device, every inner unit even (nf 24: 6+6; nf 26: 7+6, the odd unit at the
  row ends with its drain towards the dummy). The centroids of M1 and M2 coincide on both axes and
  the x-mirror maps M1's units onto M2's, so SN and SP are exact mirror images. The units of a row
  abut on their shared tail contacts; each unit's gate contacts are joined in metal1 and take one
  stub (the two rows' units use contacts one finger apart). The lower row has its gate contacts at
  the top, the upper row at the bottom: one gate channel (VSS INP INN VSS) between the rows, a
  source/drain channel (VSS SN SP VSS, TAIL) below and above. The dummies (all terminals VSS) are
  tied to the ring's metal1 sides in the cell. A schematic dummy of one finger (MD1, MD2: W = the
  pair's finger width) covers both row ends on its side with half its width each, so LVS compares
  pair's finger width) covers both row ends on its side with half its width each, so LVS compares
  <!--fig:check.dummy.n-->4 x <!--fig:check.dummy.w-->2.4 um against <!--fig:sch.MD1.w-->4.8 + <!--fig:sch.MD2.w-->4.8 um (parallel devices add); with MD1/MD2 at m=2 (or nf=2) the
  generator draws full-width dummies instead.
- Isolated p-wells: one deep n-well under Msw1 and Msw2; n-well 0.4 um outside to 1.03 um inside
  its edge (the ring, with an n-tap column on each side, tied to VDD) and a 1.0 um n-well strip
  on the axis splitting it into two p-wells; a p-tap in each p-well on SN (SP). Magic extracts
  each p-well as its own node: the switches' bodies come out on SN and SP. The p-MOS beside the
  ring (Mc, M3) share its n-well. The latch's centre p-MOS well lies over the ring and is joined
  to it by an n-well slab (drawn in the top cell): an unrelated n-well would have to keep 4.5 um
  from the deep n-well (nwell.7). Tiers keep HV n-wells 2.0 um apart (nwell.8).
- The control tier is flipped (sources/drains below, gates above), so its source/drain channel
  meets the pair's upper one (SN, SP, TAIL) and its gate channel the latch's (FN, FP).

Symmetry, for the differential nets (FN/FP, SN/SP, OUTP/OUTN, INP/INN, SP_B/SN_B, Q/QB, SRX1/SRX2):
- Every cell of tiers 1-4 is mirror-symmetric about the layout's vertical axis: the left half
  holds one side of the circuit, the right half its mirror devices with source and drain
  swapped; each group of same-type transistors has its tap column on its outer side, or in the
  middle when it straddles the axis.
- Each tier has a metal2 channel on each side of its row (the pair: three channels). Track pitch
  0.46 um (width 0.32, space 0.14). A net's track runs only as far as its contacts and trunk; tracks
  share a row where they do not overlap. The two nets of a pair get mirror-image tracks; where they
  overlap they take two adjacent rows between two VSS shield tracks, and successive stacks of the
  same pair alternate which net is next to the row (the pair's two source/drain channels: SN once,
  SP once). A net without a mirror but with two trunks (VDD, CLKI, TAIL, CLKB, CLK) is joined
  trunk to trunk in the one channel where that costs least wire and split into two mirror-image
  parts elsewhere.
- Vertical metal3 trunks: a pair's two trunks sit mirrored about the axis and span the same height.
  Every net without a mirror has two trunks mirrored about the axis, from the layout's edges inwards
  (TAIL, CLKI, VDD, CLKB, CLK), so that a clock couples to both nets of a pair alike and no tail or
  clock trunk passes over the pair's rows. Pair trunks from the axis outwards: Q, OUTP, INP, SP_B,
  SN, FN, then the VSS shield trunk.
- The clock buffer sits left of a gap on the axis through which only the output pins' trunks pass.
  Pins: INP, INN at the bottom edge; VDD, VSS, CLK, OUTP, OUTN, Q, QB at the top edge (metal3 ports
  numbered in the schematic's order).


### Per-net parasitic capacitance (C extraction, total on the net, fF) <!-- flow -->
| net | landed layout | target (sizer/wiring_dtc_target.txt) |
|---|---|---|
| FN / FP | <!--fig:pex.cap.FN-->18.05 / <!--fig:pex.cap.FP-->18.16 | <!--fig:wiring.fn-->14 |
| SN / SP | <!--fig:pex.cap.SN-->35.03 / <!--fig:pex.cap.SP-->35.04 | <!--fig:wiring.sn-->28 |
| OUTP / OUTN | <!--fig:pex.cap.OUTP-->13.60 / <!--fig:pex.cap.OUTN-->13.68 | <!--fig:wiring.out-->12 |
| INP / INN | <!--fig:pex.cap.INP-->19.13 / <!--fig:pex.cap.INN-->19.14 | <!--fig:wiring.in-->16 |
| SP_B / SN_B | <!--fig:pex.cap.SP_B-->5.61 / <!--fig:pex.cap.SN_B-->5.61 | <!--fig:wiring.logic-->6 |
| Q / QB | <!--fig:pex.cap.Q-->10.23 / <!--fig:pex.cap.QB-->10.32 | <!--fig:wiring.logic-->6 |
| TAIL | <!--fig:pex.cap.TAIL-->53.03 | <!--fig:wiring.tail-->40 |
| CLKI / CLKB / CLK / TL | <!--fig:pex.cap.CLKI-->19.34 / <!--fig:pex.cap.CLKB-->20.56 / <!--fig:pex.cap.CLK-->6.48 / <!--fig:pex.cap.TL-->6.90 | <!--fig:wiring.clki-->16 / <!--fig:wiring.clkb-->10 / <!--fig:wiring.clk-->7 / <!--fig:wiring.tl-->8 |

The target is the wiring the redesign was sized for (docs/dtc-redesign.md#wiring); a net over it
is one the compact layout of issue [3 of 8] has to bring under it. CLKB carries Mtail2 split over
the latch tier's two halves. Most of SN/SP's and TAIL's capacitance lies inside the pair cell (its
contact columns); SN/SP also carry the p-well junction of the isolated switches. The couplings of
the differential nets are mirror images: `scripts/pex_caps.tcl` prints them (also called from
`scripts/pex.sh`).

## Sign-off results <!-- flow -->
- DRC: <!--fig:drc.magic-->0 (Magic drc(full)), <!--fig:drc.klayout-->0 (KLayout sky130A_mr.drc, feol beol offgrid floating_met).
  `scripts/drc.sh` reports a deck that could not check the layout as "unknown" and fails: a
  layout file that is missing, not whole (header to `<< end >>`) or that Magic reads only in part
  (format error, a cell it creates empty), an empty top cell, a Magic style other than drc(full),
  a KLayout run that stops with an error, writes no report, or whose log lacks its FEOL, BEOL or
  OFFGRID-ANGLES section (the deck run without `-rd feol=1` or `-rd beol=1` skips those rules and
  reports 0 on anything).
- LVS: "Circuits match uniquely", pins match, no property errors (kit's netgen setup unchanged;
  the dummies compared as parallel devices: <!--fig:check.dummy.n-->4 x <!--fig:check.dummy.w-->2.4 um drawn against XMD1 + XMD2 = <!--fig:sch.MD1.w-->4.8 + <!--fig:sch.MD2.w-->4.8 um),
  and the ports of the extracted top cell in the schematic's order. netgen pairs the top cell's
  pins by name and never sees their order, so `scripts/lvs.sh` compares the two `.subckt` lines
  (ports in order, continuation lines joined): a cell whose order differs is wired wrongly by every
  instance that connects by position (the benches, the ADC, the symbol).
- Layout check (`scripts/check_layout.tcl`): the pair's ring closed and tied to VSS, <!--fig:check.pair.units-->4+<!--fig:check.pair.units-->4 units
  (<!--fig:check.pair.fingers-->20+<!--fig:check.pair.fingers-->20 fingers of <!--fig:check.pair.fw-->4.8 um) in <!--fig:check.pair.rows-->2 rows, centroids coincide on both axes, dummies at both ends of
  every row (<!--fig:check.dummy.n-->4 x <!--fig:check.dummy.w-->2.4 um); Msw1/Msw2 (the schematic's nfets whose body is not VSS) inside deep
  n-well and outside n-well, their p-wells extracted on SN/SP (their sources), the deep n-well's
  n-well ring closed over its whole band (as drawn, above) and tied to VDD.
- Area: <!--fig:layout.area-->1422 um2, the bounding box <!--fig:layout.w-->24.48 x <!--fig:layout.h-->58.10 um, against the <!--fig:spec.area.limit-->1500 um2 row: <!--fig:layout.margin-->5.2 % under it.

## Planted damage (`make test-layout`)
- LVS damage (`make lvs-damage`): the schematic's LVS netlist copied and damaged by one sed
  expression a case (`tests/cases/lvs_damage/cases.txt`; each expression names the schematic's
  figure it changes, and a case whose expression changes nothing fails), each compared with the
  committed layout. W and L just past the kit's 1 % (Mc1 W 2.03, L 0.506; M1 W 97 and M2 W 95 of
  <!--fig:sch.M1.w-->96; Mtail2 W 4.94 of <!--fig:sch.Mtail2.w-->5; MCKN1 W 0.849 of <!--fig:sch.MCKN1.w-->0.84; MCAP1 L 2.021 of <!--fig:sch.MCAP1.l-->2) fail with property errors;
  inside it (Mc1 W 2.01, M1 W 95.5, MCKN1 W 0.8475, MCAP1 L 2.019, Mtail1 L 0.504) match. Ports
  swapped on the `.subckt` line (INP/INN, Q/QB, OUTP/OUTN, VDD/VSS, three rotated, a swap across a
  continuation line) and a port dropped fail on the port order; the same line reflowed onto a
  continuation line in order matches. A misspelt `.subckt` and a device line cut short fail.
  Devices on the same four nets are compared by their summed W (the kit's parallel rule): the two
  dummies, all terminals on VSS, are one device to netgen, so one of them 1.25 % wide (0.6 % of
  the sum) matches (`md1_w_merged`) and both 1.25 % wide fail.
- Layout faults (`make layout-faults`, `tests/cases/layout_faults/`): fn_fp_short (LVS),
  ring_deleted and ring_stripped (layout check), pair_missized (LVS property: every unit of M1
  redrawn with fingers of <!--fig:fault.pair_missized.w-->4.2 um against the schematic's <!--fig:sch.M1.fw-->4.8 um, <!--fig:fault.pair_missized.err-->-12.5 %), net_open (LVS: INP trunk's
  vias removed), dnw_removed (layout check: deep n-well deleted): all caught. Drawn one step of the
  generator's W grid (0.01 um) from the kit's 1 %: mc1_w_past_tol (Mc1 drawn <!--fig:fault.mc1_w_past_tol.w-->2.03 um against <!--fig:sch.Mc1.fw-->2,
  <!--fig:fault.mc1_w_past_tol.err-->1.5 %) fails with property errors, mc1_w_at_tol (<!--fig:fault.mc1_w_at_tol.w-->2.02 um, <!--fig:fault.mc1_w_at_tol.err-->1.0 %) matches. ports_inp_inn and
  ports_vdd_vss (two port indices of the top cell exchanged, every shape as drawn) fail on the
  port order.
- The layout check, term by term (`# check: layout` faults name the term they must fail on in an
  `# expect:` line; a fault the check catches on another term fails; `tests/layout_terms.test`
  holds every message `check_layout.tcl` can fail with against a fault or a stated reason). The
  ring: deleted, stripped, its contacts erased, a 0.5 um gap on each side in turn, cut from VSS
  (its four via1 erased), an end dummy moved onto it and one moved outside it. The dummies: each
  of the four row ends deleted in turn. The pair: one M1 unit deleted (3 against 4), M1 redrawn
  one 10 nm step narrower per finger (4.79 against 4.8 um: LVS matches, inside its 1 %; the check
  fails on 95.8 against 96 um), one unit's gate via cut (a third gate net). The centroid's 5 nm:
  one M1 unit of 4 fingers moved 20 nm (the centroid 4 nm off) passes, east (taken case) and
  north; moved 30 nm (6 nm) fails, east, west, north and south. The isolated wells: the deep
  n-well deleted, or cut back so that Msw1 sits in the substrate (SN then extracts as VSS and the
  switch is not found), Msw1 erased, n-well over its p-well, its p-well tap erased, a gap on each
  side of the n-well ring, the ring's band one 5 nm step short of 0.4 um outside (top) and of
  1.03 um inside (left), its n-taps erased, its VDD vias erased. An emptied cell file fails as
  one that cannot be checked. A run of the check that stops before its last part (Magic exits 0
  after a Tcl error) fails `make check-layout`.
- DRC faults, each deck judged on its own against the rule the fault names (`# magic:` and
  `# klayout:` lines; `none` = the deck must report 0):

  | fault | damage | Magic drc(full) | KLayout |
  |---|---|---|---|
  | ring_spacing | guard-ring tap 0.1 um from the end dummy's n+ diffusion | diff/tap.3 | difftap.3 |
  | ring_strip_0p265 (taken) | tap strip 0.265 um from it, one grid step under difftap.3 | diff/tap.3 | difftap.3 |
  | ring_strip_0p270 | 0.27 um: KLayout's rule passes; Magic holds n+ diffusion to p+ tap to 0.37 um | diff/tap.15b | none |
  | ring_strip_0p365 | one grid step under Magic's diff/tap.15b | diff/tap.15b | none |
  | ring_strip_0p370 | at diff/tap.15b | none | none |
  | ntap_gap_0p265 | a p+ diffusion and an n+ tap in one n-well 0.265 um apart (only diff/tap.3 binds) | diff/tap.3 | difftap.3 |
  | ntap_gap_0p270 | the same, 0.27 um apart | none | none |
  | met1_gap_0p135 | two tied-off metal1 squares 0.135 um apart (met1.2 / m1.2 is 0.14 um) | met1.2 | m1.2 |
  | met1_gap_0p140 | the same, 0.14 um apart | none | none |
  | met2_floating | a metal2 square without a via | none | m2.x |
  | nwell_no_tap | an n-well without an n+ tap (a drc(full) rule only) | nwell.4 | none |

  The kit's KLayout deck has no difftap.15b, so between 0.27 and 0.37 um the decks disagree and
  Magic's stricter figure holds. Garbled input (`top_not_layout`, `top_cut`, `latch_bad_line`):
  DRC refuses, no count. No case draws an off-grid vertex: Magic writes only the 5 nm grid
  (`scalegrid` finer than it is refused), so the OFFGRID-ANGLES section is held only by its log
  line.

## Post-layout figures <!-- flow -->
CI's points (`make check-ci`, docs/ci-corners.md): the schematic with its target wiring
(docs/dtc-redesign.md) beside the C-extracted netlist of the committed layout (`make pex`, source
pex); offset over seeds 1-40, noise seed 101. Delay and energy are the worst of the benches' three
CMs (the one in brackets); noise is measured at the CM its point names (tt/27 mid-range, fnsp/85 the
top, snfp/0 the bottom of the range).

| row | corner/temp | schematic + target wiring | pex (C) | limit |
|---|---|---|---|---|
| delay (<!--fig:spec.delay.overdrive-->1 mV, worst CM) | tt/27 | <!--fig:ci.DTC.schematic.delay.tt_27-->3.851 ns (CM <!--fig:ci.DTC.schematic.delay.tt_27.cm-->0.8 V) | <!--fig:ci.DTC.pex.delay.tt_27-->3.806 ns (CM <!--fig:ci.DTC.pex.delay.tt_27.cm-->0.8 V) | <= <!--fig:spec.delay.limit-->1.5 ns |
| delay (<!--fig:spec.delay.overdrive-->1 mV, worst CM) | ss/85 | <!--fig:ci.DTC.schematic.delay.ss_85-->3.768 ns (CM <!--fig:ci.DTC.schematic.delay.ss_85.cm-->0.8 V) | <!--fig:ci.DTC.pex.delay.ss_85-->NaN ns (CM <!--fig:ci.DTC.pex.delay.ss_85.cm-->2.5 V) | <= <!--fig:spec.delay.limit-->1.5 ns |
| delay (<!--fig:spec.delay.overdrive-->1 mV, worst CM) | snfp/85 | <!--fig:ci.DTC.schematic.delay.snfp_85-->5.074 ns (CM <!--fig:ci.DTC.schematic.delay.snfp_85.cm-->0.8 V) | <!--fig:ci.DTC.pex.delay.snfp_85-->5.258 ns (CM <!--fig:ci.DTC.pex.delay.snfp_85.cm-->0.8 V) | <= <!--fig:spec.delay.limit-->1.5 ns |
| delay (<!--fig:spec.delay.overdrive-->1 mV, worst CM) | snfp/0 | <!--fig:ci.DTC.schematic.delay.snfp_0-->NaN ns (CM <!--fig:ci.DTC.schematic.delay.snfp_0.cm-->0.8 V) | <!--fig:ci.DTC.pex.delay.snfp_0-->NaN ns (CM <!--fig:ci.DTC.pex.delay.snfp_0.cm-->0.8 V) | <= <!--fig:spec.delay.limit-->1.5 ns |
| noise | tt/27 | <!--fig:ci.DTC.schematic.noise.tt_27-->110.3 µV | <!--fig:ci.DTC.pex.noise.tt_27-->290.2 µV | <= <!--fig:spec.noise.limit-->200 µV |
| noise | fnsp/85 | <!--fig:ci.DTC.schematic.noise.fnsp_85-->165.6 µV | <!--fig:ci.DTC.pex.noise.fnsp_85-->1409.0 µV | <= <!--fig:spec.noise.limit-->200 µV |
| noise | snfp/0 | <!--fig:ci.DTC.schematic.noise.snfp_0-->NaN µV | <!--fig:ci.DTC.pex.noise.snfp_0-->NaN µV | <= <!--fig:spec.noise.limit-->200 µV |
| cm_low / cm_high | tt/27 | <!--fig:ci.DTC.schematic.cm_low.tt_27-->1.1 / <!--fig:ci.DTC.schematic.cm_high.tt_27-->2.7 V | <!--fig:ci.DTC.pex.cm_low.tt_27-->1.1 / <!--fig:ci.DTC.pex.cm_high.tt_27-->2.7 V | <= <!--fig:spec.cm_low.limit-->0.8 / >= <!--fig:spec.cm_high.limit-->2.5 V |
| cm_low / cm_high | ss/85 | <!--fig:ci.DTC.schematic.cm_low.ss_85-->1.2 / <!--fig:ci.DTC.schematic.cm_high.ss_85-->2.7 V | <!--fig:ci.DTC.pex.cm_low.ss_85-->1.4 / <!--fig:ci.DTC.pex.cm_high.ss_85-->2.3 V | <= <!--fig:spec.cm_low.limit-->0.8 / >= <!--fig:spec.cm_high.limit-->2.5 V |
| cm_low / cm_high | snfp/85 | <!--fig:ci.DTC.schematic.cm_low.snfp_85-->1.2 / <!--fig:ci.DTC.schematic.cm_high.snfp_85-->2.7 V | <!--fig:ci.DTC.pex.cm_low.snfp_85-->1.3 / <!--fig:ci.DTC.pex.cm_high.snfp_85-->2.7 V | <= <!--fig:spec.cm_low.limit-->0.8 / >= <!--fig:spec.cm_high.limit-->2.5 V |
| offset sigma | tt_mm/27 | <!--fig:ci.DTC.schematic.offset.tt_mm_27-->2.20 mV | <!--fig:ci.DTC.pex.offset.tt_mm_27-->1.67 mV | <= <!--fig:spec.offset.limit-->4 mV |
| offset sigma | ss_mm/85 | <!--fig:ci.DTC.schematic.offset.ss_mm_85-->2.21 mV | <!--fig:ci.DTC.pex.offset.ss_mm_85-->1.68 mV | <= <!--fig:spec.offset.limit-->4 mV |
| offset sigma | ff_mm/85 | <!--fig:ci.DTC.schematic.offset.ff_mm_85-->2.21 mV | <!--fig:ci.DTC.pex.offset.ff_mm_85-->1.71 mV | <= <!--fig:spec.offset.limit-->4 mV |
| energy | tt/27 | <!--fig:ci.DTC.schematic.energy.tt_27-->9.39 pJ (CM <!--fig:ci.DTC.schematic.energy.tt_27.cm-->0.8 V) | <!--fig:ci.DTC.pex.energy.tt_27-->9.50 pJ (CM <!--fig:ci.DTC.pex.energy.tt_27.cm-->0.8 V) | <= <!--fig:spec.energy.limit-->1 pJ |
| energy | ff/85 | <!--fig:ci.DTC.schematic.energy.ff_85-->7.28 pJ (CM <!--fig:ci.DTC.schematic.energy.ff_85.cm-->2.5 V) | <!--fig:ci.DTC.pex.energy.ff_85-->7.63 pJ (CM <!--fig:ci.DTC.pex.energy.ff_85.cm-->2.5 V) | <= <!--fig:spec.energy.limit-->1 pJ |
| energy | snfp/0 | <!--fig:ci.DTC.schematic.energy.snfp_0-->36.87 pJ (CM <!--fig:ci.DTC.schematic.energy.snfp_0.cm-->0.8 V) | <!--fig:ci.DTC.pex.energy.snfp_0-->37.32 pJ (CM <!--fig:ci.DTC.pex.energy.snfp_0.cm-->0.8 V) | <= <!--fig:spec.energy.limit-->1 pJ |
| kickback (<!--fig:spec.kickback.source_cap-->200 fF source) | tt/27 | <!--fig:ci.DTC.schematic.kickback.tt_27-->732 mV | <!--fig:ci.DTC.pex.kickback.tt_27-->791 mV | <= <!--fig:spec.kickback.limit-->5 mV |
| kickback (<!--fig:spec.kickback.source_cap-->200 fF source) | fnsp/85 | <!--fig:ci.DTC.schematic.kickback.fnsp_85-->797 mV | <!--fig:ci.DTC.pex.kickback.fnsp_85-->863 mV | <= <!--fig:spec.kickback.limit-->5 mV |
| kickback (<!--fig:spec.kickback.source_cap-->200 fF source) | ff/85 | <!--fig:ci.DTC.schematic.kickback.ff_85-->789 mV | <!--fig:ci.DTC.pex.kickback.ff_85-->852 mV | <= <!--fig:spec.kickback.limit-->5 mV |
| fclk | tt/27 | <!--fig:ci.DTC.schematic.fclk.tt_27-->20 MHz | <!--fig:ci.DTC.pex.fclk.tt_27-->20 MHz | >= <!--fig:spec.fclk.limit-->20 MHz |
| fclk | ff/85 | <!--fig:ci.DTC.schematic.fclk.ff_85-->20 MHz | <!--fig:ci.DTC.pex.fclk.ff_85-->20 MHz | >= <!--fig:spec.fclk.limit-->20 MHz |
| fclk | snfp/0 | <!--fig:ci.DTC.schematic.fclk.snfp_0-->NaN MHz | <!--fig:ci.DTC.pex.fclk.snfp_0-->NaN MHz | >= <!--fig:spec.fclk.limit-->20 MHz |
| area | tt/27 | <!--fig:ci.DTC.schematic.area.tt_27-->1266 um2 (estimate) | <!--fig:ci.DTC.pex.area.tt_27-->1422 um2 (bounding box) | <= <!--fig:spec.area.limit-->1500 um2 |

- Delay binds at the bottom of the CM range in both views: at tt/27 the extracted DTC decides in
  <!--fig:ci.DTC.pex.delay.tt_27.d_low-->3.806 ns at the bottom, <!--fig:ci.DTC.pex.delay.tt_27.d_mid-->1.139 ns at mid-range and <!--fig:ci.DTC.pex.delay.tt_27.d_high-->1.151 ns at the top (the schematic: <!--fig:ci.DTC.schematic.delay.tt_27.d_low-->3.851 / <!--fig:ci.DTC.schematic.delay.tt_27.d_mid-->0.969 / <!--fig:ci.DTC.schematic.delay.tt_27.d_high-->0.941
  ns). At ss/85 the extracted netlist makes <!--fig:ci.DTC.pex.delay.ss_85.wrong-->1 wrong decision(s) at CM <!--fig:ci.DTC.pex.delay.ss_85.cm-->2.5 V (NaN).
- Noise after extraction is not borne out by its second measure (docs/second-measures.md): the
  decisions spread <!--fig:ci.DTC.pex.noise.tt_27-->290.2 µV at tt/27 where the bench's `.noise` figure is <!--fig:ci.DTC.pex.noise.tt_27.sigma_noise_analysis-->102.7 µV, and <!--fig:ci.DTC.pex.noise.fnsp_85-->1409.0 µV at fnsp/85
  against <!--fig:ci.DTC.pex.noise.fnsp_85.sigma_noise_analysis-->119.9 µV. The same runs show a decision memory (the threshold after a 1 against that after
  a 0) of <!--fig:ci.DTC.pex.noise.tt_27.memory_v-->0.18 and <!--fig:ci.DTC.pex.noise.fnsp_85.memory_v-->0.37 mV, against <!--fig:ci.DTC.schematic.noise.tt_27.memory_v-->-0.02 and <!--fig:ci.DTC.schematic.noise.fnsp_85.memory_v-->-0.04 mV on the schematic, and a mean offset of <!--fig:ci.DTC.pex.noise.tt_27.mu0-->-0.26 and <!--fig:ci.DTC.pex.noise.fnsp_85.mu0-->-0.47 mV,
  which the error-probability fit reads as noise.

These rows stand on `spec/unmet.txt` with issue 14.

### Measured once, outside CI
- 2026-12-17, the extracted netlist at ss/85, CM 2.5 V: at 2 mV both polarities decide (1.290 /
  1.332 ns), a systematic offset of about 1 mV there.
- 2026-12-17, the C extraction of the landed layout: the couplings of the differential nets are
  mirror-equal (FN/FP, SN/SP, INP/INN to every other net within 0.01 fF), so the decision memory is
  not a plain asymmetry of this extraction; finding it is part of the compact layout's work (issue
  [3 of 8]).

## R+C netlist
`extresist` writes many resistors of a few milliohm (parallel vias and contacts). `scripts/pex.sh`
merges every resistor below 1 ohm into one node (`scripts/pex_rmerge.tcl`; the raw netlist stays
as `*_pex_rc_raw.spice`): on the landed layout <!--fig:pex.rc.merged-->214 nodes merge, <!--fig:pex.rc.dropped-->233 elements go and <!--fig:pex.rc.resistors-->492 resistors
are left, which makes the transient faster and better conditioned. The R+C netlist carries <!--fig:pex.rc_over_c-->1.70x
the C netlist's capacitance on the differential nets (double counting, below), so its figures are
pessimistic. An R+C run stopped part way once (2026-12-16, the layout of pair 48/nf 10); on that
layout both the raw and the merged netlist then completed the delay bench (2.90 / 2.87 ns), so the
stop was not reproduced and its cause is not confirmed. Both extracted netlists carry the
schematic's net and device names (`scripts/pex_names.tcl`: Xctrlpair.FN -> FN, units of M1 -> XM1,
XM1_1 ...), so benches that probe x1.fn, x1.clki or x1.xm1 run on them (x1.xm1 is then one finger
of M1).

## Open items
- Whether any re-sizing can meet the table after layout: `docs/dtc-feasibility.md` (no: the
  rows noise at cm_high, delay at cm_low and energy cannot be held together by sizing; it takes a
  circuit change, `docs/dtc-redesign.md`, `docs/spec-review.md`).
- The rows that miss after extraction (Post-layout figures, above) stand on `spec/unmet.txt`; the
  extracted DTC's decision memory and mean offset are to be found (issue 14).
- The R+C netlist's capacitance: double counting confirmed on 2026-12-16 (the layout of pair 48/nf
  10). The R+C netlist keeps every lumped capacitor of the C netlist (there FN–VSS 6.58 fF, FN–SN
  1.89 fF, identical in both) and adds extresist's distributed node capacitors on the split nodes
  (FN.t0 … FN.t6 to VSS, 0.04–0.56 fF each): 496 capacitors against 156. Its delay and energy are
  pessimistic and its noise optimistic. It is therefore not in CI until the extraction flow is
  mended (issue [3]).
- Area: <!--fig:layout.margin-->5.2 % under the row; the top tier holds only the clock buffer, its right half empty.
- The sizer must keep XMD1/XMD2 (W = M1's W/nf, L = M1's L) in step with M1/M2; `gen_layout.tcl`
  stops if they differ. With one finger each they are drawn half-width at the four row ends; to
  draw full-width dummies, the schematic (and `sizer/model_dtc.tcl`) would give them m=2.
- `sizer/wiring_dtc.txt` (`make wiring`) still holds the wiring of the layout of 2026-12-16 (pair
  48/nf 10), not the landed layout's.
- Wiring of the internal nodes (SN/SP, TAIL, CLKI) to be minimised (next issue): most of SN/SP's
  and TAIL's capacitance is inside the pair cell (full-metal contact columns, tracks beside the
  VSS shields).
