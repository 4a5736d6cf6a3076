# Can the DTC meet the table after layout? (study, 2026-12-16)

> Superseded on 2026-12-17 by the redesign (`docs/dtc-redesign.md`): Msw1/Msw2 in isolated p-wells,
> a wider input stage and a wiring target the compact layout must deliver. The study below is of
> the earlier circuit and stands as the reason for that redesign.

Issue 5 asks that the laid-out control-pair double-tail (DTC) meet every row of `spec/comparator.spec`
after extraction. It does not (`docs/layout.md`). This page asks whether any re-sizing of the same
circuit could, once the wiring is on its nodes, and answers from measurements: **no sizing tried
holds delay (at cm_low), noise (at cm_high) and energy together, even at tt/27 °C.** The rows are
the statement's and fixed (`docs/spec-review.md`); what has to change is the circuit (options at the
end). All figures: ngspice 45, the kit's combined models, the project's CI benches. The study took
the CM range from 1.3 V and held energy against 4 pJ, the figures the table then held; the table
now holds the statement's 0.8 V and 1 pJ, which no point here comes near.

## Method
- `scripts/what_if.tcl`: the schematic's netlist with chosen sizes, plus the extraction's per-net
  wiring capacitance (`build/pex/caps_c.txt`, from `make pex`) lumped to VSS, times a scale
  (1 = this layout, 0.5 = a layout with half the wiring, 0 = the schematic).
- Check of the lumping against the C-extracted netlist of the same layout, tt/27 °C, present sizes:
  delay 2.16 ns (extracted 2.13), energy 5.51 pJ (5.72), noise at CM 2.5 V 178 µV (208): delay and
  energy within 4 %, noise 14 % optimistic (the coupling between nets is lumped to ground).
- `scripts/dtc_study.sh` runs the points below (about 6 min on 8 cores; outside CI).

## What the extracted DTC measures (present sizes, C extraction)
| row | tt/27 | worst measured | limit |
|---|---|---|---|
| delay, 1 mV (worst CM: 1.3 V) | 2.13 ns | 2.67 ns ss/85 | 1.5 ns |
| energy (worst CM: 2.5 V) | 5.72 pJ | | 1 pJ |
| noise, CM 1.3 / 1.65 / 2.5 V | 123 / 147 / 208 µV | 222 µV ss/85, 249 µV fnsp/85 (CM 2.5 V) | 200 µV |

(Noise: `tb_noise` with the read time fixed on 2026-12-16, 360 decisions, seed 101, `SHORT=1 NOISE_CM=...`.)

## Why: three measured mechanisms
1. **Wiring is about half of delay and energy.** Phases of the decision (tt/27, CM 1.3 V, +1 mV),
   schematic -> lumped wiring: CLK->CLKI 0.21 -> 0.52 ns (the buffer's second stage, W 0.84/1.68,
   drives 24 fF of CLKI wire); CLKI -> fn at 2.0 V 0.70 -> 1.20 ns; fn 2.0 -> 1.2 V 0.23 -> 0.31 ns;
   to the output 0.02 -> 0.08 ns. Supply energy per device (tt/27, CM 2.5 V, cycle 3), schematic ->
   lumped wiring: latch tail Mtail2 (the output charge plus the crowbar through M7/M8 and MR1/MR2
   until fn falls) 1.05 -> 1.92 pJ; precharge M3/M4 (fn, and through Msw the pair's drains and the
   tail node) 1.51 -> 2.17 pJ; clock buffer 0.30 -> 0.73 pJ; output stage and SR latch 0.17 -> 0.40 pJ.
2. **The tail current follows the common mode, 2.4x from CM 1.3 to 2.5 V.** Start of evaluation
   frozen (CLK high, fn/fp held at VDD), tt/27, per-side current of the pair:
   | tail | CM 1.3 V | CM 2.5 V | at CM 2.5 V |
   |---|---|---|---|
   | 3/1.0 (now) | 110 µA, gm/Id 14.4 | 268 µA, gm/Id 8.8 | SN 1.52 V, tail 1.26 V |
   | 5/0.5 | 276 µA, gm/Id 10.1 | 652 µA, gm/Id 1.5 | SN 0.94 V: the pair is in triode |
   | 5/0.5, Msw 12 | 282 µA, gm/Id 10.1 | 736 µA, gm/Id 5.0 | SN 1.55 V |
   At cm_low the tail is in triode (tail node 0.3-0.35 V) and the current is small: the delay row
   binds there. At cm_high the pair's drain SN sits one body-affected Vth of Msw below fn, so a
   current large enough for cm_low pushes the pair out of saturation at cm_high.
3. **The control pair ends the integration early**, once fn has fallen by |Vthp| (about 1 V), so
   the noise needs capacitance on fn/SN (noise^2 ~ 4kT gamma / ((gm/Id) C dV)). Wiring C helps the
   noise and hurts delay and energy; a stronger tail helps the delay and ruins the noise at cm_high.

## The study (`scripts/dtc_study.sh`, `build/what_if/study.txt`)
Delay: worst of CM 1.3/1.9/2.5 V, both polarities (NaN = a wrong or unfinished decision). Energy:
worst CM. Noise: CM 2.5 V. Wiring: multiple of the present extraction. Limits 1.5 ns, 1 pJ, 200 µV.
| point | corner | wiring | delay | energy | noise | sizes changed (W/L/nf, µm) |
|---|---|---|---|---|---|---|
| now_sch | tt/27 | 0 | 1.16 ns | 3.19 pJ | 253 µV | none (the schematic) |
| now | tt/27 | 1 | 2.16 ns | 5.51 pJ | 178 µV | none |
| clk | tt/27 | 1 | 2.00 ns | 5.37 pJ | 222 µV | clock buffer stage 2: MCKN2 2, MCKP2 4 |
| tail_4_05 | tt/27 | 1 | NaN (CM 2.5 V) | 4.92 pJ | 2469 µV | clk + Mtail1 4/0.5 |
| tail_3_075 | tt/27 | 1 | 1.79 ns | 5.24 pJ | 226 µV | clk + Mtail1 3/0.75, Msw 6 |
| half_wire | tt/27 | 0.5 | 1.41 ns | 4.19 pJ | 197 µV | as tail_3_075 |
| half_ss85 | ss/85 | 0.5 | 1.76 ns | 4.28 pJ | 254 µV | as tail_3_075 |
| half_fs85 | fnsp/85 | 0.5 | 1.49 ns | 4.34 pJ | 268 µV | as tail_3_075 |
| mcap4_sch | tt/27 | 0 | 1.55 ns | 3.87 pJ | 238 µV | clk + MCAP 4 |
| pair96 | tt/27 | 1 | 1.85 ns | 6.61 pJ | 166 µV | clk + pair 96/0.5/22, Msw 8, Mc 2, Mtail1 4/1.0 |
| low_energy | tt/27 | 1 | NaN (CM 1.9 V) | 4.07 pJ | 255 µV | clk + Mtail1 3/0.5, Mtail2 1.5, M7/M8 2, pair 32/0.75/10, Mc 2, Msw 6 |

During the search (same method, the wiring list typed from the extraction rather than read from
`caps_c.txt`, so about 5 % apart from the table) a further 25 sizings at tt/27 gave the same
picture: noise at CM 2.5 V below 200 µV only with delay above 1.7 ns or energy above 4.7 pJ; the
best energy with the present wiring 4.07 pJ. Tying the bodies of Msw1/Msw2 to their sources (which
would need an isolated p-well) lowered the schematic's noise at CM 2.5 V from 295 to 233 µV
(clock buffer as `clk`, no wiring): a help, not a cure.

## Conclusion
The DTC of the reference, on nfet/pfet_g5v0d10v5 at 3.3 V, does not hold the fixed rows noise
(200 µV, here over CM 1.3-2.5 V), delay (1.5 ns, here at CM 1.3 V, ss/85 °C) and energy (1 pJ; not
even 4 pJ) together once its wiring is counted: the best point found even with half the present
wiring misses all three at ss/85 or fnsp/85 (1.76 ns, 254-268 µV, 4.3 pJ). Re-sizing alone cannot close issue 5; the layout's
sign-off parts (DRC, LVS, layout check, faults) stand.

## Options (circuit changes; the rows stay)
The noise row fails at the top of the range (after extraction 123/147 µV at CM 1.3/1.65 V).
1. A tail whose current does not follow the common mode (a dynamic-bias tail capacitor that meters
   the integration charge, or a biased current-source tail): a change to the reference topology,
   to be sized and laid out as new work.
2. Msw1/Msw2 in an isolated p-well, bodies on their sources (above: about -20 % noise at CM 2.5 V).
3. A denser layout: the wiring costs about 2 pJ and 1 ns now; halving it (study: `half_*`) is
   necessary for the delay and energy rows but, alone, loses the noise row at cm_high.
