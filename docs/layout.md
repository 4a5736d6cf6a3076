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
isolated well, or dummies that are not one finger of the pair stop the generator. Tried with
pair nf 20, 22, 24 and 26: DRC 0/0, LVS unique, layout check PASS (nf 26: 26.78 x 54.42 um =
1457 um2). The sizes of 2026-12-17 (docs/dtc-redesign.md: pair 96/0.5 in 20 fingers, Msw 20/0.5 in
2, Mtail1 11/0.5 in 2, Mtail2 5/0.5 in 2 on CLKB, MCAP 3/2): 24.48 x 58.10 um = 1422 um2.

## Floorplan (bottom to top; bounding box 24.48 x 58.10 um = 1422 um2 with the sizes of 2026-12-17)
| tier (y0, um) | cell | devices, left to right (the right half is the mirror image of the left) |
|---|---|---|
| 1 (0) | dtc_inpair | p+ guard ring round two rows: MD1, A B A B, MD2 over MD1, B A B A, MD2 (A = M1, B = M2, 5 fingers a unit at nf 20) |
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
  4 x 2.335 um against 2 x 4.67 um (parallel devices add); with MD1/MD2 at m=2 (or nf=2) the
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

### Per-net parasitic capacitance (C extraction, total on the net, fF)
| net | previous layout (nf 10 pair, 1486 um2) | pair 112/nf 24 (1390 um2) | sizes of 2026-12-17 (pair 96/nf 20, 1422 um2) | target (sizer/wiring_dtc_target.txt) |
|---|---|---|---|---|
| FN / FP | 13.66 / 13.77 | 17.90 / 18.05 | 18.05 / 18.16 | 14 |
| SN / SP | 18.27 / 18.64 | 38.33 / 38.33 | 35.03 / 35.04 | 28 |
| OUTP / OUTN | 13.74 / 13.87 | 13.59 / 13.67 | 13.60 / 13.68 | 12 |
| INP / INN | 12.21 / 12.14 | 22.28 / 22.29 | 19.13 / 19.14 | 16 |
| SP_B / SN_B | 5.51 / 5.51 | 5.51 / 5.51 | 5.61 / 5.61 | 6 |
| Q / QB | 11.24 / 11.39 | 10.29 / 10.39 | 10.23 / 10.32 | 6 |
| TAIL | 47 | 58.74 | 53.03 | 40 |
| CLKI / CLKB / CLK / TL | 23.88 / 14.99 / 7.56 / 22.44 | 16.39 / 11.72 / 8.33 / 7.13 | 19.34 / 20.56 / 6.48 / 6.90 | 16 / 10 / 7 / 8 |

Every net but TL and CLK is over the target the redesign was sized for (docs/dtc-redesign.md#wiring):
the compact layout of issue [3 of 8] has to bring them under it. CLKB doubled because Mtail2 is split
over the latch tier's two halves.

The pair 112 um was 2.3x wider than the earlier 48 um: most of SN/SP's and TAIL's
capacitance lies inside the pair cell (its contact columns: SN–TAIL and SP–TAIL 12.9 fF each,
TAIL–VSS 14.7 fF in the cell alone). SN/SP also carry the p-well junction of the isolated switches
(about 4.6 fF to VDD each). The coupling from TAIL to SN and SP is now equal (12.92 / 12.92 fF in
the pair cell; the A B B A row had 6.6 / 7.0). `scripts/pex_caps.tcl` prints these (also called
from `scripts/pex.sh`).

## Sign-off results (these sizes)
- DRC: 0 (Magic drc(full)), 0 (KLayout sky130A_mr.drc, feol beol offgrid floating_met).
  `scripts/drc.sh` reports a deck that could not check the layout as "unknown" and fails: a
  layout file that is missing, not whole (header to `<< end >>`) or that Magic reads only in part
  (format error, a cell it creates empty), an empty top cell, a Magic style other than drc(full),
  a KLayout run that stops with an error, writes no report, or whose log lacks its FEOL, BEOL or
  OFFGRID-ANGLES section (the deck run without `-rd feol=1` or `-rd beol=1` skips those rules and
  reports 0 on anything).
- LVS: "Circuits match uniquely", pins match, no property errors (kit's netgen setup unchanged;
  the dummies compared as parallel devices: 4 x 2.335 against XMD1 + XMD2 = 2 x 4.67 um), and the
  ports of the extracted top cell in the schematic's order. netgen pairs the top cell's pins by
  name and never sees their order, so `scripts/lvs.sh` compares the two `.subckt` lines (ports in
  order, continuation lines joined): a cell whose order differs is wired wrongly by every
  instance that connects by position (the benches, the ADC, the symbol).
- LVS damage (`make lvs-damage`, in `make test-layout`): the schematic's LVS netlist copied and
  damaged by one sed expression a case, each compared with the committed layout. W and L just
  past the kit's 1 % (Mc1 W 2.03, L 0.506; M1 W 97 and M2 W 95 of 96; Mtail2 W 4.94 of 5; MCKN1
  W 0.849 of 0.84; MCAP1 L 2.021 of 2.0) fail with property errors; inside it (Mc1 W 2.01, M1 W
  95.5, MCKN1 W 0.8475, MCAP1 L 2.019, Mtail1 L 0.504) match. Ports swapped on the `.subckt` line
  (INP/INN, Q/QB, OUTP/OUTN, VDD/VSS, three rotated, a swap across a continuation line) and a
  port dropped fail on the port order; the same line reflowed onto a continuation line in order
  matches. A misspelt `.subckt` and a device line cut short fail. Devices on the same four nets
  are compared by their summed W (the kit's parallel rule): the two dummies, all terminals on
  VSS, are one device to netgen, so one of them 1.25 % wide (0.6 % of the sum) matches
  (`md1_w_merged`) and both 1.25 % wide fail.
- Layout check (`scripts/check_layout.tcl`): the pair's ring closed and tied to VSS, 4+4 units
  (24+24 fingers) in 2 rows, centroids coincide on both axes, dummies at both ends of every row;
  Msw1/Msw2 (the schematic's nfets whose body is not VSS) inside deep n-well and outside n-well,
  their p-wells extracted on SN/SP (their sources), the deep n-well's n-well ring closed and
  tied to VDD.
- Faults: fn_fp_short (LVS), ring_deleted and ring_stripped (layout check), pair_missized
  (LVS property: finger W 4.2 vs 4.67), net_open (LVS: INP trunk's vias removed), dnw_removed
  (layout check: deep n-well deleted): all caught. Drawn one step of the generator's W grid
  (0.01 um) from the kit's 1 %: mc1_w_past_tol (Mc1 drawn 2.03 um, 1.5 %) fails with property
  errors, mc1_w_at_tol (2.02 um, at 1 %) matches. ports_inp_inn and ports_vdd_vss (two port
  indices of the top cell exchanged, every shape as drawn) fail on the port order.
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
- Area 1422 um2 (bounding box, sizes of 2026-12-17) against the 1500 um2 row.

## Post-layout figures

### The redesign of 2026-12-17 on today's (tiered) layout
CI's points, C extraction (`make pex`) beside the schematic with its target wiring
(docs/dtc-redesign.md); 2026-12-17, seeds 1-40 (offset) and 101 (noise, 6 x 200 decisions).

| row | corner/temp | schematic + target wiring | pex (C) | limit |
|---|---|---|---|---|
| delay (1 mV) | tt/27, ss/85, snfp/85 | 1.090 / 1.327 / 1.291 ns | 1.238 / NaN / 1.467 ns | <= 1.5 ns |
| noise (CM 1.65 V) | tt/27 | 109.4 µV | 283.3 µV (mean -0.26 mV, memory 0.18 mV) | <= 200 µV |
| noise (CM 2.5 V) | fnsp/85 | 165.6 µV | 1076 µV (mean -0.45 mV, memory 0.37 mV) | <= 200 µV |
| cm_low / cm_high | tt/27, ss/85 | 1.1 / 2.7 V, 1.2 / 2.7 V | 1.1 / 2.7 V, 1.4 / 2.3 V | <= 0.8 / >= 2.5 V |
| offset sigma | tt_mm/27 | 2.20 mV | 1.69 mV | <= 4 mV |
| energy | tt/27, ff/85 | 6.85 / 7.28 pJ | 7.15 / 7.63 pJ | <= 1 pJ |
| kickback | tt/27, fnsp/85 | 732 / 797 mV | 791 / 863 mV | <= 5 mV |
| area | | | 1422 um2 | <= 1500 um2 |

The NaN at ss/85 is one wrong decision, CM 2.5 V, INP < INN by 1 mV; at 2 mV both polarities
decide (1.290 / 1.332 ns): a systematic offset of about 1 mV there. The extracted noise points show
the same thing as a decision memory (the threshold after a 1 differs from that after a 0 by
0.18-0.37 mV; the schematic's is 0.02-0.04 mV) and a mean offset of -0.26 to -0.47 mV, which the
error-probability fit reads as noise. The couplings of the differential nets are mirror-equal
(FN/FP, SN/SP, INP/INN to every other net within 0.01 fF), so the memory is not a plain
asymmetry of this extraction; finding it is part of the compact layout's work (issue [3 of 8]).
These rows stand on `spec/unmet.txt` with issue 14.

### The previous design
The figures below are those of the previous design (before the redesign of 09f55fe: pair 48/nf 10,
no isolated wells, 1486 um2 layout).
Since 2026-12-16 CI runs the C-extracted netlist at tt/27 and at each row's binding
corner (`make check-ci`, points `build/pts/pex/...`, source `pex`, judged with the schematic's
points against the table and `spec/unmet.txt`; `docs/ci-corners.md`). The R+C column is from
earlier runs of 2026-12-16 outside CI. Limits: the statement's figures (`spec/comparator.spec`);
the CM points of that date started at 1.3 V.

| row | corner/temp | schematic | pex (C), CI | rcx (R+C; its ground C counted twice, open items) | limit | pex |
|---|---|---|---|---|---|---|
| delay (1 mV) | tt/27 | 1.159 ns | 2.130 ns | 2.874 ns | <= 1.5 ns | UNMET (listed) |
| delay (1 mV) | ss/85, snfp/85 | 1.453 ns (ss) | 2.671 / 2.605 ns | — | <= 1.5 ns | UNMET (listed) |
| kickback | tt/27, fnsp/85 | 477 / 522 mV | 485 / 531 mV | 469 mV (tt/27) | <= 5 mV | UNMET (listed) |
| energy | tt/27, ff/85 | 3.19 / 3.43 pJ | 5.72 / 6.06 pJ | 7.29 pJ (tt/27) | <= 1 pJ | UNMET (listed) |
| offset sigma | tt_mm/27, CM 1.9 V | 3.09 mV | 2.41 mV (40 seeds) | 2.39 mV | <= 4 mV | PASS |
| systematic offset | tt/27, CM 1.9 V, no mismatch | +0.03 mV | −0.38 mV | −0.56 mV | — | (bisection, below) |
| noise (CM 1.65 V) | tt/27 | 175 µV | 144 µV | — | <= 200 µV | PASS |
| noise (CM 2.5 V) | fnsp/85 | 322 µV | 260 µV | — | <= 200 µV | UNMET (listed) |
| noise (CM 2.5 V) | tt/27, ss/85 (outside CI) | 249 / 274 µV | 208 / 222 µV | — | <= 200 µV | FAIL |
| cm_low / cm_high | tt/27, ss/85 | 1.1 / 2.7 V (tt) | NaN (delay > 1.5 ns at CM 1.9 V) | — | <= 0.8 / >= 2.5 V | UNMET (listed) |
| supply, fclk | tt/27, ff/85 | 3.3 V, 20 MHz | 3.3 V, 20 MHz (all 6 decisions right) | 3.3 V, 20 MHz | | PASS |
| area | — | 739 um2 (estimate) | 1486 um2 (bounding box) | | <= 1500 um2 | PASS |

Every decision at 1 mV is right after extraction (both polarities, CM 1.3/1.9/2.5 V, at tt/27
and ss/85), but the comparator is slower and costlier: with no parasitic capacitance the
extracted netlist gives 1.14 ns (= schematic); removing only the FN/FP or the OUTP/OUTN
capacitance gives 1.52/1.71 ns. The devices of this sizing are small (nodes of a few fF of gate
and junction capacitance); the 13-18 fF of routing per internal node and 47 fF on TAIL dominate
delay and energy. The noise bench's error-probability fit assumes the schematic's resolution
time; with the slower comparator 16 of 360 decisions are unresolved and the fit is not valid.
The systematic offset after extraction, measured directly (2026-12-16): a
bisection without mismatch (`tb_offset_mc` at section tt, one run, CM 1.9 V = the offset row's
(cm_low + cm_high)/2, resolution 59 µV, error ≤ 29 µV), tt/27: schematic +0.03 mV, C-extracted
−0.38 mV, R+C −0.56 mV; the noise bench's noiseless bisection on the C netlist at CM 1.65 V gives
−0.39 mV. The −1.3 mV quoted here before was the mean of the 40-seed MC, whose standard error is
0.38 mV (σ 2.41 mV / √40) and which carries the seeds' own mean (−0.23 mV on the schematic over 500
seeds): not a measurement of the systematic part. What remains (−0.4 mV) fits the one asymmetry the
A B B A row leaves: SN and SP couple differently to TAIL (6.6 vs 7.0 fF).
Meeting the delay, energy and CM rows after layout needs the sizer to include the routing
capacitance (about 15 fF on FN/FP and OUTP/OUTN, 20 fF on SN/SP, 50 fF on TAIL) and re-size;
the layout follows any new sizes with `make layout`.

## R+C netlist
`extresist` writes many resistors of a few milliohm (parallel vias and contacts). `scripts/pex.sh`
merges every resistor below 1 ohm into one node (`scripts/pex_rmerge.tcl`; the raw netlist stays
as `*_pex_rc_raw.spice`): about 190 of 580 resistors go, which makes the transient faster and
better conditioned. An earlier R+C run stopped part way; on this layout both the raw and the
merged netlist complete the delay bench (2.90 / 2.87 ns), so the stop was not reproduced and its
cause is not confirmed. The R+C netlist carries about 1.8x the capacitance of the C netlist
(extresist's distributed node capacitance on top of the lumped one, to be checked), so its
figures are pessimistic. Both extracted netlists carry the schematic's net and device names
(`scripts/pex_names.tcl`: Xctrlpair.FN -> FN, units of M1 -> XM1, XM1_1 ...), so benches that
probe x1.fn, x1.clki or x1.xm1 run on them (x1.xm1 is then one finger of M1).

## Open items
- Whether any re-sizing can meet the table after layout: `docs/dtc-feasibility.md` (no: the
  rows noise at cm_high, delay at cm_low and energy cannot be held together by sizing; it takes a
  circuit change, `docs/dtc-redesign.md`, `docs/spec-review.md`).
- Delay (2.13 ns tt/27, 2.67 ns ss/85), energy (5.7 pJ) and the CM rows fail after extraction:
  re-size with routing capacitance in the sizer's model (see above).
- Noise bench: its time window and resolution check assume the schematic's speed; to be rerun
  after re-sizing (or the bench widened for slower cells).
- Residual systematic offset (−0.38 mV C, −0.56 mV R+C, previous design) from the A B B A row:
  the two-row A B A B / B A B A pair makes SN and SP exact mirror images; to be re-measured.
- The R+C netlist's capacitance total (1.8x the C netlist's): confirmed double counting
  (2026-12-16). The R+C netlist keeps every lumped capacitor of the C netlist (e.g. FN–VSS 6.58 fF,
  FN–SN 1.89 fF, identical in both) and adds extresist's distributed node capacitors on the split
  nodes (FN.t0 … FN.t6 to VSS, 0.04–0.56 fF each): 496 capacitors against 156. Its delay and energy
  are pessimistic and its noise optimistic (more C on fn/fp: 201 µV at fnsp/85, CM 2.5 V, against
  260 µV on the C netlist). It is therefore not in CI until the extraction flow is mended (issue [3]).
- Area 1390 um2 leaves 7 % margin (1457 um2 with pair 128/nf 26); the top tier holds only the
  clock buffer (about 12 x 8 um empty right of the gap).
- The sizer must keep XMD1/XMD2 (W = M1's W/nf, L = M1's L) in step with M1/M2; `gen_layout.tcl`
  stops if they differ. With one finger each they are drawn half-width at the four row ends; to
  draw full-width dummies, the schematic (and `sizer/model_dtc.tcl`) would give them m=2.
- `sizer/wiring_dtc.txt` (`make wiring`) still holds the previous layout's wiring capacitance.
- Wiring of the internal nodes (SN/SP, TAIL, CLKI) to be minimised (next issue): most of SN/SP's
  and TAIL's capacitance is inside the pair cell (full-metal contact columns, tracks beside the
  VSS shields).
