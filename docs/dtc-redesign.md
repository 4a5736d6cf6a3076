# The DTC redesign (issue [2 of 8], 2026-12-17)

`docs/dtc-feasibility.md` showed that no re-sizing of the earlier DTC held noise at CM 2.5 V and
delay at CM 1.3 V once a layout's wiring was on its nodes. This page gives what was changed in the
circuit, why, and what each change measured. The cell is still the reference's double tail with the
pMOS control pair Mc1/Mc2 (the reference paper, sections 3 and 4); `xschem/comparator_dtc.sch`
holds the result. All figures: ngspice 45, the kit's combined models, the project's benches
(`bench/tb_*.sp`), noise by error probability with 6 x 200 decisions (seed 101, about 4 % standard
error), delay at 1 mV, worst of both polarities; "wiring" is a per-net capacitance to VSS on the
named nodes (`scripts/what_if.tcl` during the study, `scripts/wire_netlist.tcl` in the flow).

## What changed

| element | before | now | why (measured below) |
| --- | --- | --- | --- |
| Msw1/Msw2 | 4/0.5, body on VSS | <!--fig:sch.Msw1.w-->20/<!--fig:sch.Msw1.l-->0.5 in <!--fig:sch.Msw1.nf-->2 fingers, **each in an isolated p-well inside deep n-well, body on its source** (SN/SP) | no body effect: the pair's drain sits one unaffected Vth below fn, the pair stays in saturation higher up the CM range (noise at CM 2.5 V -10 to -14 %) |
| input pair M1/M2 | 48/0.5, 10 fingers | <!--fig:sch.M1.w-->96/<!--fig:sch.M1.l-->0.5, <!--fig:sch.M1.nf-->20 fingers (end dummies <!--fig:sch.MD1.w-->4.8/<!--fig:sch.MD1.l-->0.5) | gm for the noise row; wider than 96 the noise at CM 2.5 V, hot and slow, rises again |
| input tail Mtail1 | 3/1.0 | <!--fig:sch.Mtail1.w-->11/<!--fig:sch.Mtail1.l-->0.5 in <!--fig:sch.Mtail1.nf-->2 fingers | the delay at CM 1.3 V, where the tail is in triode |
| Mc1/Mc2 | 4/0.5 | <!--fig:sch.Mc1.w-->2/<!--fig:sch.Mc1.l-->0.5 | a weaker control pair ends the integration later (noise), the larger pair no longer needs it strong |
| MCAP1/MCAP2 | 0.42/2.0 | <!--fig:sch.MCAP1.w-->3/<!--fig:sch.MCAP1.l-->2 | charge on fn/fp for the noise row |
| latch tail Mtail2 | 4/0.5, gate CLKB | <!--fig:sch.Mtail2.w-->5/<!--fig:sch.Mtail2.l-->0.5 in <!--fig:sch.Mtail2.nf-->2 fingers, gate CLKB (split over the latch tier's two halves) | 4/0.5 in 2 fingers is refused by the kit's model (below) |
| clock buffer 2nd stage | 0.84 / 1.68 | <!--fig:sch.MCKN2.w-->2 / <!--fig:sch.MCKP2.w-->4 (n / p) | CLKI drives Mtail1 11 um and the precharge pair with its wiring |
| latch, reset and output stages | | unchanged | |

Tried and **not** taken: the latch stage's tail gated by fn/fp (self-timed, two pMOS Mtail2/Mtail3
in parallel instead of one on CLKB). With the scaled input stage fn falls fast, so the crowbar the
self-timed tail saves is short, while its gates add capacitance on fn/fp. Measured, tt/27 °C, the
study's first wiring estimate, CM of the worst figure:

| latch tail | delay (CM 1.3 V) | energy (CM 2.5 V) |
| --- | --- | --- |
| gated by fn/fp, 3 + 3 um | 1.112 ns | 6.61 pJ |
| gated by fn/fp, 6 + 6 um | 1.039 ns | 6.93 pJ |
| CLKB, 4 um | 1.025 ns | 6.61 pJ |
| CLKB, 6 um | 1.006 ns | 6.79 pJ |
| CLKB, 8 um | 1.005 ns | 6.94 pJ |

At ss/85: fn/fp-gated 6 + 6 um 1.265 ns, 7.06 pJ; CLKB 4 um 1.251 ns, 6.71 pJ. At equal energy the
CLKB tail is 8 % faster, so the cell keeps it.

## Measured effect of each change

**Isolated p-well for Msw** (pair 112/0.5, Msw 20/0.5, Mtail1 10/0.5, the old layout's wiring on
every node, noise at CM 2.5 V):

| | body on VSS | body on source |
| --- | --- | --- |
| noise tt/27 | 157.8 µV | 142.2 µV (-10 %) |
| noise fnsp/85 | 196.3 µV | 168.3 µV (-14 %) |
| delay fnsp/85 | 1.321 ns | 1.315 ns |

**Pair width** at the binding point (ss/85, CM 2.5 V for noise, CM 1.3 V for delay; Mtail1 10/0.5,
MCAP 3/2, the target wiring of `sizer/wiring_dtc_target.txt`):

| pair W/L, fingers | 64/0.5, 14 | 80/0.5, 16 | 96/0.5, 20 | 112/0.5, 24 |
| --- | --- | --- | --- | --- |
| noise | 203.7 µV | 169.9 µV | 160.3 µV | 217.1 µV |
| delay | 1.350 ns | 1.349 ns | 1.355 ns | 1.365 ns |

(128/0.5 in 26 fingers, with less wiring: 254 µV.) At the top of the CM range, hot, the wider pair
draws the tail node up and its drain, one Vth of Msw below fn, nears triode during the integration:
its gm/Id falls faster than its width grows. Below about 80 um the pair's gm is too small.

**Input tail** (pair 96/0.5, ss/85): Mtail1 10/0.5: delay 1.355 ns, noise 160.3 µV; 11/0.5: 1.327 ns,
162.9 µV. (Pair 112: 10 / 11 / 12 um gave 217 / 223 / 230 µV and 1.365 / 1.335 / 1.311 ns: more
tail current at CM 2.5 V costs noise, so the tail is only as wide as the delay at CM 1.3 V needs.)

**Integration capacitor** (pair 112, Mtail1 10, the first wiring estimate): MCAP 1.5/2 -> 3/2: noise at
CM 2.5 V ss/85 174.1 -> 162.6 µV, fnsp/85 160.9 -> 156.8 µV; delay ss/85 1.251 -> 1.288 ns; energy
+0.15 pJ.

**Wiring.** The same devices (pair 112) with the first estimate (SN 16, TAIL 25 fF) and with today's
target (SN 28, TAIL 40 fF): noise at ss/85, CM 2.5 V 162.6 -> 217 µV, delay 1.288 -> 1.365 ns.
Capacitance on the pair's drains and the tail node slows the decision and raises the noise at the
top of the CM range. The target below is therefore written from what a layout of these devices
shows, not from a wish.

## The kit's models refuse some fingerings

The g5v0d10v5 models pick their bin by the total width W and evaluate the width terms at the
finger width W/nf. Some splits leave the bin's fit and BSIM4 stops ("Fatal: Pclm = -0.58 is not
positive"): every bench of the cell then yields nothing. Found: nfet 20/0.5 in 4 or 5 fingers and
16-18/0.5 in 3 or 4 (bin 15-20 um), pfet 4/0.5 in 2 fingers (tt, ff, sf, fs). `scripts/check_models.sh`
runs one operating point of a cell at the five corner sections and names any refused device;
`make netlist` runs it on every cell (tcltests `tests/models.test`), and the sizer avoids the refused
splits (`sizes::bad_split`).

## The wiring the compact layout must deliver {#wiring}

`sizer/wiring_dtc_target.txt`, per node role and per net (roles and nets: `sizer/wiring.tcl`). The
DTC's simulation netlist carries it (`scripts/netlist.sh` appends it through
`scripts/wire_netlist.tcl`), so every DTC bench, CI's and the full grid's, judges the schematic
with this wiring on its nodes; `WIRING=none` gives the bare netlist for a study. Beside it, the C
extraction of today's layout of the same devices (`make pex`, the tiered generator of issue 5 with
the isolated wells and the two-row pair; 24.48 x 58.10 µm):

| role | nets | target (fF) | today's layout (fF) | what the compact layout has to do |
| --- | --- | --- | --- | --- |
| fn | FN, FP | 14 | 18.1 | Mc, Msw, MR, M3, MCAP beside each other: one short strap |
| sn | SN, SP | 28 | 35.0 | the pair's own drain-to-source coupling (about 13) and the isolated p-well's junction (about 5) stay; the route to Msw shortens |
| out | OUTP, OUTN | 12 | 13.6 | |
| tail | TAIL | 40 | 53.0 | the pair's sources beside both drains (about 26) stay; Mtail1 next to the pair |
| clki | CLKI | 16 | 19.3 | |
| clkb | CLKB | 10 | 20.6 | Mtail2 next to the clock buffer instead of split over the latch tier |
| tl | TL | 8 | 6.9 | |
| in | INP, INN | 16 | 19.1 | |
| clk | CLK | 7 | 6.5 | |
| logic | SP_B SN_B Q QB SRX1 SRX2, each | 6 | 2.3-10.3 | Q/QB (10.3) are the pins' routes: shorter pins |

## Results (2026-12-17)

The schematic with its target wiring, `make full FULL_CELLS=comparator_dtc` (every bench's full
sweep, 5 corners x 0/27/85 °C; noise at CM 1.3, 1.65 and 2.5 V, 9 x 200 decisions at 85 °C, 9 x 100 at
0 and 27 °C; seed 101) and CI's short points (`make check-ci`). Worst figure per row and where:

| row | limit | worst over the grid | where | margin | CI point (short form) |
| --- | --- | --- | --- | --- | --- |
| noise, CM 1.3..2.5 V | <= 200 µV | 163.8 µV | ss/85, CM 2.5 V | 18 % | fnsp/85, CM 2.5 V: 165.6 µV |
| delay, 1 mV, CM 1.3..2.5 V | <= 1.5 ns | 1.327 ns | ss/85, CM 1.3 V | 11.5 % | ss/85 1.327, snfp/85 1.291 ns |
| cm_low | <= 0.8 V | 1.2 V | ss/85, snfp/0, snfp/85 | misses by 0.4 V | ss/85 1.2 V |
| cm_high | >= 2.5 V | 2.8 V | every corner | 0.3 V | ss/85 2.7 V (short sweep) |
| offset sigma, CM 1.9 V | <= 4 mV | 1.777 mV (500 seeds, 1-500) | ff_mm/85 (1.73-1.78 mV at all nine points) | 56 % | tt_mm/27, 40 seeds: 2.20 mV |
| fclk | >= 20 MHz | every decision right at 20 MHz | all | | |
| energy | <= 1 pJ | 7.28 pJ | ff/85, CM 2.5 V | listed | tt/27 6.85 pJ |
| kickback | <= 5 mV | 797 mV | fnsp/85, CM 2.5 V | listed | tt/27 732 mV |
| area (estimate) | <= 1500 um2 | 1292 um2 | | | layout 1422 um2 (bounding box) |

Noise per CM, worst corner at each temperature (µV): 85 °C (9 x 200): CM 1.3 V 115.4 (ss), 1.65 V 126.8
(ss), 2.5 V 163.8 (ss); 0 °C (9 x 100): 91.9 (fnsp), 112.0 (fnsp), 150.3 (ff); 27 °C (9 x 100): 95.1
(fnsp), 119.2 (fnsp), 150.0 (ff). The decision memory the bench measures (threshold after a 1 less
after a 0) stays within -48 .. 0 µV on the schematic.

The grid of that date took the CM range from 1.3 V; the table's range starts at 0.8 V, below the
nMOS pair's threshold, where the cell does not decide within 1.5 ns (`docs/spec-review.md#cm_low`):
cm_low misses, and the CM 0.8 V figures stand on `spec/unmet.txt`. Judged whole on 2026-12-17
(`scripts/check_spec.tcl --subset`, 130 figures, CM from 1.3 V): 100 PASS; the other 30 are energy
and kickback at each of the 15 corner points (4 of them CI's, listed). The sizer's delay against the full
delay sweep (`make band-full`, all three cells), measured then with the CMs from 1.3 V: 932 of 945
points in the ±15 % band; the 13 out were at 100 mV overdrive (DTC 7, at fnsp and ff, the model
15-19 % fast), none at 1 mV. On the present CM grid (0.8 / 1.65 / 2.5 V; `docs/band-full.txt`)
<!--fig:bandfull.out-->247 of <!--fig:bandfull.points-->945 are out, <!--fig:bandfull.out_cm.0.8-->238 of them at CM 0.8 V and <!--fig:bandfull.out_1mv-->32 at 1 mV (the DTC's <!--fig:bandfull.out_1mv.DTC-->10).

Energy and kickback stay on `spec/unmet.txt`: the redesign roughly doubles both against the earlier
DTC (3.19 pJ, 477 mV at tt/27), the price of the wider input stage the noise row needs with wiring
on its nodes. The kickback is the common-mode step of a 96-um pair's gate charge on 200 fF
(`docs/spec-review.md#kickback`: about 2 fC per um of pair).

**The wiring is part of the design, both ways.** The bare schematic (`WIRING=none`, no wiring at
all) measured at ss/85: delay 0.894 ns, energy 5.16 pJ, noise at CM 2.5 V 202.3 µV; at fnsp/85
205.3 µV. The 14 fF on each of FN/FP is integration capacitance the noise row counts on, beside
MCAP's 3/2 um; the 28 / 40 fF on SN/SP and TAIL cost delay and, through the reset's memory, noise.
So the figures of `sizer/wiring_dtc_target.txt` are bounds for the compact layout (issue [3 of 8]):
SN/SP, TAIL and the clock nets at or under them; FN/FP at them, and where the extraction comes in
under 14 fF, MCAP1/MCAP2 grow by the difference (MCAP is the drawn part of the same capacitance,
about 6 fF per um of width at L = 2 um, in inversion: the devices' tables give 2.9 fF/um2).

## ST and DT
- The isolated p-well concerns Msw1/Msw2, which only the DTC has.
- The self-timed latch tail on the DT (Mtail2 gated by fn, a second one by fp, 4 um each), tt/27:
  delay 1.111 -> 1.182 ns, energy 3.434 -> 3.223 pJ; ss/85: delay 1.369 -> 1.456 ns (3 % under the
  limit, not the 10 % margin). Energy stays far over its 1 pJ row, so the DT keeps its CLKB tail.
- A wider input stage: ST and DT meet noise at their binding points already (ST 174.5 µV fnsp/85,
  DT 159.0 µV ff/85, CM 2.5 V); a wider pair would only raise their listed energy and kickback.
No change is applied to ST or DT.

