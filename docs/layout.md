# DTC comparator layout (issue 5)

## How to run
```
make layout          # netlist the schematic (LVS form), generate mag/*.mag + build/layout/dev/*.mag
make drc             # Magic drc(full) + KLayout sky130A_mr.drc (feol beol offgrid floating_met)
make lvs             # Magic ext2spice lvs vs the xschem netlist, netgen with the kit setup (unchanged)
make pex             # build/pex/comparator_dtc_pex_{c,rc}.spice (flat, same pins as the schematic)
                     # + per-net capacitance of the differential pairs (build/pex/caps_{c,rc}.txt)
make check-layout    # scripts/check_layout.tcl on dtc_inpair
make layout-faults   # tests/cases/layout_faults/*.tcl, each on a copy of mag/
```
(`mk/layout.mk`, included from the Makefile.) Status lines: `build/status/comparator_dtc.{lay,drc,lvs,pex}`.
All six targets together take about 20 s on an idle machine (about 60 s with the machine loaded by
simulations). Run a bench on an extracted netlist (the run directory gets the tag as suffix):
```
NETLIST=$PWD/build/pex/comparator_dtc_pex_c.spice  SOURCE=pex TAG=pex bash scripts/sim_point.sh short comparator_dtc delay tt 27
NETLIST=$PWD/build/pex/comparator_dtc_pex_rc.spice SOURCE=rcx TAG=rcx bash scripts/sim_point.sh short comparator_dtc delay tt 27
tclsh scripts/pex_caps.tcl build/pex/comparator_dtc_pex_c.spice        # per-net C, pair mismatch
```

## Generator
`scripts/gen_layout.tcl` (Magic Tcl) reads device sizes only from the LVS netlist that
`scripts/netlist.sh` writes from `xschem/comparator_dtc.sch`. Every transistor is drawn by
`magic::gencell sky130::sky130_fd_pr__{n,p}fet_g5v0d10v5` (guard 0, gate contacts at the bottom).
The input pair is drawn in units of nf/2 fingers with shared diffusion (M1, M2: nf=10 -> 2 units
of 5 fingers each); every other device is one nf=1 unit. The device cells (`dtcdev_*`) are
written to `build/layout/dev` at every run and found through `addpath`; `mag/` holds only our
cells, with no cell paths or timestamps, so a re-run with the same sizes leaves `mag/`
byte-identical. A device of the schematic without a place in the floorplan, or a floorplan
entry missing from the schematic, stops the generator.

## Floorplan (bottom to top, 24.85 x 59.80 um = 1486 um2, bounding box)
| tier | cell(s) | devices, left to right (the right half is the mirror image of the left) |
|---|---|---|
| 1 | dtc_inpair | p+ guard ring; MD1, M1(5f) M2(5f) \| M2(5f) M1(5f), MD2 (A B B A, dummies at both ends) |
| 2 | dtc_ctrlpair | n-tap, Mc2, Msw1, p-tap \| Msw2, Mc1, n-tap |
| 3 | dtc_latch | n-tap, M7, M9, p-tap \| M10, M8, n-tap |
| 4 | dtc_reset | n-tap, M3, MCAP1, MR1, p-tap \| MR2, MCAP2, M4, n-tap |
| 5 | dtc_outsr | n-tap, MOIP1 MSRP1 MSRP2, MOIN1 MSRN1 MSRN2, p-tap \| mirror (MSRx3/4, MOIx2) |
| 6 | dtc_clkbuf (left), dtc_tails (right) | clock buffer and tails, beside a 5.6 um gap on the axis |

Symmetry, for the differential nets (FN/FP, SN/SP, OUTP/OUTN, INP/INN, SP_B/SN_B, Q/QB, SRX1/SRX2):
- Every cell of tiers 1-5 is mirror-symmetric about the layout's vertical axis: the left half
  holds one side of the circuit, the right half its mirror devices with source and drain
  swapped; each group of same-type transistors has its tap column on its outer side, or in the
  middle when it straddles the axis.
- Each tier has a gate channel below its row and a source/drain channel above (metal2 tracks,
  metal1 stubs). A net's track runs only as far as its contacts and trunks; tracks share a row
  where they do not overlap. The two nets of a pair get mirror-image tracks (the hull of each
  one's extent and the mirror of the other's), in one row when they do not overlap; where they
  overlap (cross-coupled gates, the pair's drains) they take two adjacent rows between two VSS
  shield tracks, so both see the same neighbours. Nets without a mirror get tracks symmetric
  about the axis.
- Vertical metal3 trunks: a pair's two trunks sit mirrored about the axis and span the same
  height (the union of their extents). Every net without a mirror (VDD, VSS, CLK, CLKB, CLKI,
  TAIL, TL) has two trunks mirrored about the axis, so that a clock couples to both nets of a
  pair alike. Order from the axis outwards: Q, OUTP, INP, SP_B, SN, FN (the internal nodes
  outermost, not beside their own mirror), then the VSS shield trunk, then the single nets.
- The input pair: A's tail contact faces outwards and B's inwards, so the drains of A and B face
  each other (SN|SP) and the tails meet at the centre. No clock or tail trunk passes over the
  pair's device row.
- The asymmetric cells (clock buffer, tails) share the top tier, left and right of a gap on the
  axis through which only the output pins' trunks pass. Pins: INP, INN at the bottom edge; VDD,
  VSS, CLK, OUTP, OUTN, Q, QB at the top edge (metal3 ports numbered in the schematic's order).

### Per-net parasitic capacitance (C extraction, total on the net, fF)
| pair | before (colleague's layout) | after | mismatch after |
|---|---|---|---|
| FN / FP | 26.85 / 25.76 (4.1 %) | 13.66 / 13.77 | 0.75 % |
| SN / SP | 38.08 / 37.68 (1.1 %) | 18.27 / 18.64 | 1.96 % |
| OUTP / OUTN | 50.76 / 43.66 (14.0 %) | 13.74 / 13.87 | 0.96 % |
| INP / INN | 28.60 / 25.63 (10.4 %) | 12.21 / 12.14 | 0.57 % |
| SP_B / SN_B | 25.64 / 23.50 (8.3 %) | 5.51 / 5.51 | 0.06 % |
| Q / QB | 30.45 / 30.19 (0.9 %) | 11.24 / 11.39 | 1.24 % |

Relative to the node capacitance (parasitic plus device junction and gate capacitance) the
mismatch is well below 1 %. What mattered more than the totals was the coupling to switching
single nets: with CLK and CLKI trunks on one side only, SN had 0.17/0.14 fF to CLK/CLKI against
SP's 0.06/0.06 fF, and the comparator decided wrongly at 1 mV; with mirrored trunks for every
single net they match to < 0.01 fF. The one asymmetry left by construction is the A B B A row:
SN (outer units) and SP (inner units) couple differently to TAIL (6.6 vs 7.0 fF).
`scripts/pex_caps.tcl` prints these (also called from `scripts/pex.sh`).

## Sign-off results (these sizes)
- DRC: 0 (Magic drc(full)), 0 (KLayout sky130A_mr.drc, feol beol offgrid floating_met).
- LVS: "Circuits match uniquely", pins match, no property errors. The kit's netgen setup is used
  unchanged: the pair's dummies are schematic instances (XMD1, XMD2: nfet_g5v0d10v5, L=0.5,
  W=4.8 = the pair's finger width, nf=1, D=G=S=B=VSS) and are compared device by device.
- Layout check: ring closed and tied to VSS (contacts -> li -> metal1 -> via1 -> metal2 labelled
  VSS), 2+2 units (10+10 fingers) common-centroid, dummies at both ends.
- Faults: fn_fp_short (LVS), ring_spacing (DRC), ring_deleted (layout check), pair_missized
  (LVS property: finger W 4.2 vs 4.8), net_open (LVS: INP trunk's vias removed): all caught.
- Area 1486 um2 (bounding box) against the 1500 um2 row.

## Post-layout figures
Since 2026-12-16 (third session) CI runs the C-extracted netlist at tt/27 and at each row's binding
corner (`make check-ci`, points `build/pts/pex/...`, source `pex`, judged with the schematic's
points against the table and `spec/unmet.txt`; `docs/ci-corners.md`). The R+C column is from the
second session's runs outside CI. Limits as in `spec/comparator.spec` (energy 2 pJ, kickback 10 mV).

| row | corner/temp | schematic | pex (C), CI | rcx (R+C; its ground C counted twice, open items) | limit | pex |
|---|---|---|---|---|---|---|
| delay (1 mV) | tt/27 | 1.159 ns | 2.130 ns | 2.874 ns | <= 1.5 ns | UNMET (listed) |
| delay (1 mV) | ss/85, snfp/85 | 1.453 ns (ss) | 2.671 / 2.605 ns | — | <= 1.5 ns | UNMET (listed) |
| kickback | tt/27, fnsp/85 | 477 / 522 mV | 485 / 531 mV | 469 mV (tt/27) | <= 10 mV | UNMET (listed) |
| energy | tt/27, ff/85 | 3.19 / 3.43 pJ | 5.72 / 6.06 pJ | 7.29 pJ (tt/27) | <= 2 pJ | UNMET (listed) |
| offset sigma | tt_mm/27, CM 1.9 V | 3.09 mV | 2.41 mV (40 seeds) | 2.39 mV | <= 4 mV | PASS |
| systematic offset | tt/27, CM 1.9 V, no mismatch | +0.03 mV | −0.38 mV | −0.56 mV | — | (bisection, below) |
| noise (CM 1.65 V) | tt/27 | 175 µV | 144 µV | — | <= 200 µV | PASS |
| noise (CM 2.5 V) | fnsp/85 | 322 µV | 260 µV | — | <= 200 µV | UNMET (listed) |
| noise (CM 2.5 V) | tt/27, ss/85 (outside CI) | 249 / 274 µV | 208 / 222 µV | — | <= 200 µV | FAIL |
| cm_low / cm_high | tt/27, ss/85 | 1.1 / 2.7 V (tt) | NaN (delay > 1.5 ns at CM 1.9 V) | — | <= 1.3 / >= 2.5 V | UNMET (listed) |
| supply, fclk | tt/27, ff/85 | 3.3 V, 20 MHz | 3.3 V, 20 MHz (all 6 decisions right) | 3.3 V, 20 MHz | | PASS |
| area | — | 739 um2 (estimate) | 1486 um2 (bounding box) | | <= 1500 um2 | PASS |

Every decision at 1 mV is right after extraction (both polarities, CM 1.3/1.9/2.5 V, at tt/27
and ss/85), but the comparator is slower and costlier: with no parasitic capacitance the
extracted netlist gives 1.14 ns (= schematic); removing only the FN/FP or the OUTP/OUTN
capacitance gives 1.52/1.71 ns. The devices of this sizing are small (nodes of a few fF of gate
and junction capacitance); the 13-18 fF of routing per internal node and 47 fF on TAIL dominate
delay and energy. The noise bench's error-probability fit assumes the schematic's resolution
time; with the slower comparator 16 of 360 decisions are unresolved and the fit is not valid.
The systematic offset after extraction, measured directly (2026-12-16, third session): a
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
better conditioned. The colleague's R+C run stopped part way; on this layout both the raw and the
merged netlist complete the delay bench (2.90 / 2.87 ns), so the stop was not reproduced and its
cause is not confirmed. The R+C netlist carries about 1.8x the capacitance of the C netlist
(extresist's distributed node capacitance on top of the lumped one, to be checked), so its
figures are pessimistic. Both extracted netlists carry the schematic's net and device names
(`scripts/pex_names.tcl`: Xctrlpair.FN -> FN, units of M1 -> XM1, XM1_1 ...), so benches that
probe x1.fn, x1.clki or x1.xm1 run on them (x1.xm1 is then one finger of M1).

## Open items
- Whether any re-sizing can meet the table after layout: `docs/dtc-feasibility.md` (no: the
  rows noise at cm_high, delay at cm_low and energy cannot be held together; a client decision).
- Delay (2.13 ns tt/27, 2.67 ns ss/85), energy (5.7 pJ) and the CM rows fail after extraction:
  re-size with routing capacitance in the sizer's model (see above).
- Noise bench: its time window and resolution check assume the schematic's speed; to be rerun
  after re-sizing (or the bench widened for slower cells).
- Residual systematic offset (−0.38 mV C, −0.56 mV R+C, direct bisection at CM 1.9 V) from the
  A B B A row; a 2-D cross-quad pair (A B / B A in two rows) would make SN and SP exact mirror images.
- The R+C netlist's capacitance total (1.8x the C netlist's): confirmed double counting (third
  session). The R+C netlist keeps every lumped capacitor of the C netlist (e.g. FN–VSS 6.58 fF,
  FN–SN 1.89 fF, identical in both) and adds extresist's distributed node capacitors on the split
  nodes (FN.t0 … FN.t6 to VSS, 0.04–0.56 fF each): 496 capacitors against 156. Its delay and energy
  are pessimistic and its noise optimistic (more C on fn/fp: 201 µV at fnsp/85, CM 2.5 V, against
  260 µV on the C netlist). It is therefore not in CI until the extraction flow is mended (issue [3]).
- Area 1486 um2 leaves 1 % margin; tiers 2-4 use about half the width of the pair.
- The sizer must keep XMD1/XMD2 (W = M1's W/nf, L = M1's L, nf=1) in step with M1/M2;
  `gen_layout.tcl` stops if they differ.
