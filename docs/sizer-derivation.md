# The sizer's equations: derivation and assumptions

The sizing tool (`sizer/`) predicts, for a set of device sizes, the delay, noise, offset, energy,
kickback, area and usable common-mode range of three clocked comparators. The delay analysis
follows the structure of the reference paper's analysis (sections 2 to 4: a capacitive phase t0
followed by latch regeneration tlatch; its equations were lost in the OCR, so every equation below
is derived here). Noise follows the integrating-stage treatment of Nuzzo et al. (TCAS-I 2008),
single-tail latch phases follow Razavi (SSC Magazine 2015); both named in the index of the
reference documents, `../shared/reference/` (its INDEX.md).

Symbols: VDD supply, Vcm input common mode, ΔVin differential input (the overdrive),
T absolute temperature, k Boltzmann's constant. All device quantities come from the kit's tables,
never from textbook constants (next section).

## 1. Device data: the kit's tables (gm/Id method)

`scripts/characterize.sh CORNER` runs one ngspice process per corner (`bench/char_devices.sp`,
models from the combined `sky130.lib.spice`, loaded once) and writes `build/devtables/CORNER.tcl`
for `nfet_g5v0d10v5` and `pfet_g5v0d10v5`, L = 0.5 and 1.0 µm, at 0, 27 and 85 °C, as functions of
|Vgs| (0.40 to 3.30 V, |Vds| = 1.65 V, W = 10 µm, values per µm of W). The reference devices
carry the junction geometry and the diffusion squares that xschem's symbols give every device of
the cells (ad = as = 0.29·W, nrd = nrs = 0.29/W): the squares' series resistance lowers the
triode current by 11 % and the saturation current by 2–3 % (W = 4 µm, tt/27); without them (until
2026-12-16) the tables' Ron was 11 % low and the clocked tails' current 12 % high at Vds = 0.3 V:

| quantity | how it is measured |
| --- | --- |
| `id_w` | \|Id\|/W from the operating point |
| `gm_id` | gm/Id, gm from the real part of the drain current in a 10 MHz AC point |
| `vth` | the model's Vth at the operating point |
| `cgg_w` | total gate capacitance per µm **with overlap**, Im(Ig)/ω at 10 MHz (the op's `cgg` omits overlap) |
| `gamma` | Sid/(4kT·gm), the channel and series-resistance thermal noise of the kit's model at 100 MHz, flicker excluded, at five |Vgs| points |
| `cdb_w0`, `cdb_w165` | drain junction capacitance per µm at Vdb = 0 and 1.65 V (ad = 0.29·W, as xschem's symbols draw) |
| `ron_w` | on-resistance × W at \|Vgs\| = 3.3 V, \|Vds\| = 50 mV |
| `vth_sb1`, `vth_sb2` | Vth at \|Vgs\| = \|Vds\| = 1.65 V with the bulk 1 V and 2 V behind the source (body effect; added 2026-12-16) |
| `avt` | the kit's Pelgrom coefficient for Vth, read from the mismatch parameters of `models_global.spice` (8.2 mV·µm n, 12 mV·µm p) |

The skew corners are named by what they measure: `fnsp` (the kit's `sf`: fast nfet, slow pfet)
and `snfp` (`fs`). The sizer takes a *slice* of a table at one temperature (linear between the
characterised temperatures) and interpolates linearly in |Vgs|.

Assumptions: every device is taken in saturation at |Vds| = VDD/2 when its current is needed;
body effect is taken where a source stands off its rail (the input pair on the tail node, the ST's
latch nMOS on X, the DT/DTC latch pMOS on TL; `dev::dvth_body`, linear between 0, 1 and 2 V); the gate–drain overlap per µm (`dev::cgd`: 0.32 fF/µm
n, 0.20 fF/µm p) is the kit's W·(cgdo + cgdl) at tt, half of the measured overlap total (6.41 fF
n, 4.08 fF p for W = 10 µm). Lengths 0.5, 1.0 and 2.0 µm are characterised.

## 2. The input stage's bias: tail node and pair current

At the clock edge the tail device (gate at VDD) and the pair carry the same current. The tail is
modelled from triode to saturation as I_sat·tanh(Vt/(I_sat·R_on)); the pair at
Vgs = Vcm − Vt less its body effect ΔVth(Vt). Bisection on Vt gives

    2·W_in·id_w(Vcm − Vt − ΔVth(Vt)) = I_sat,tail·tanh(Vt/(I_sat,tail·R_on,tail))

(revised 2026-12-16: the earlier min(I_sat, Vt/R_on) without body effect gave 638 µA and
Vt = 0.94 V for the DT at CM 1.9 V, tt/27; ngspice 496 µA and 0.83 V; now 525 µA and 0.80 V)

and the half current I1, gm1 = (gm/Id)·I1 and Cgg of one input device. This single equation
carries the common-mode dependence of every figure: at low Vcm the pair starves (weak
inversion, high gm/Id, tiny I1, slow); at high Vcm the tail limits (strong inversion, low gm/Id,
noisier).

## 3. Double tail (DT)

Nodes: fn, fp (input pair drains, precharged to VDD), outputs OUTP/OUTN (reset to 0 by MR1/MR2).

Capacitances: `Cfn = Cdb(M1) + Cgd(M1) + Cdb(M3) + Cgd(M3) + Cgg(MR1) + C_MCAP + C_wire`;
`CLout = Cdb(MR1) + Cdb(M9) + Cdb(M7) + Cgg(M9) + Cgg(M7) + 2·(Cgd(MR1) + Cgd(M9) + Cgd(M7)) + C_in(output inverter) + C_wire`.
A drain that swings while its gate holds carries its gate–drain overlap Cgd once; against a gate
that swings the other way (cross-coupled devices, MR1 whose gate fn falls while the output rises),
twice (Miller). Cgd is the kit's overlap, 0.32 fF/µm (n) and 0.20 fF/µm (p). C_MCAP is the
integration capacitor MCAP1/MCAP2 (an nMOS gate, L = 2 µm, on fn/fp; on X for ST), its gate
capacitance averaged over the node's swing; the sizer adds it when the noise row asks for more
capacitance than the devices bring.

**t0.** fn and fp fall at I1/Cfn. The intermediate devices MR1/MR2 hold the outputs low until
their current falls to half the latch tail current I2/2; that happens at fn = v_rel, where W_R·id_w(v_rel) = I2/2. Then the
outputs charge at I2/2 to the nMOS threshold Vthn, where M9/M10 turn on and regeneration starts:

    t_a = Cfn·(VDD − v_rel)/I_win,    t_b = CLout·Vthn/(I2/2),    t0 = t_a + t_b

with I_win = I1·(1 + tanh((gm/Id)·ΔVin/2)) the winning side's current (the pair's large-signal
split: gm·ΔVin/2 for small inputs, most of the tail current at 100 mV where the pair runs near
weak inversion)

(the paper's t0 is the second term, with the first folded into its current; here the input
stage's discharge is kept, since at the low common modes that bind it dominates).

**I2, the latch tail.** Mtail2 (gate at 0, |Vgs| = VDD) is in series with the two latch pMOS,
whose gates are the outputs, at Vthn when the regeneration starts. It is not saturated: its
drain TL settles where Mtail2's triode current (`dev::id_vds`) equals what the two pMOS take at
|Vgs| = TL − Vthn, their threshold raised by the body effect at |Vsb| = VDD − TL
(`dt::latch_tail`, regula falsi on TL). Measured (DT, Wtail2 4 µm, Wp 6 µm, CM 2.5 V): 270 µA
with TL at 2.57 V at fnsp/85 (model 278 µA; Mtail2's saturation current, which the model took
before, 439 µA), 299 µA at tt/27 (model 302 µA).

**ΔV0, the regeneration's start.** The fn/fp difference grows as gm1·ΔVin·t/Cfn. During t_b the
difference of the MR currents, gm_R·ΔV_fn, integrates on CLout:

    ΔV0 = gm_R · ΔV_fn(t_a + t_b/2) · t_b / CLout

**tlatch.** The cross-coupled inverters regenerate with gm_eff = gm(M9) + gm(M7), each at most
the latch tail's I2/2 (a tail-limited device regenerates on the current it is given): the pMOS
at its |Vgs| from the latch-tail solution, the nMOS with its gate midway along the outputs' rise
from Vthn to v_top (below):

    tlatch = CLout/gm_eff · ln( (VDD/2) / ΔV0 ),   0 if ΔV0 ≥ VDD/2

refined (section 13, `model::tlatch_rising`) for the outputs' common mode, which keeps rising
while they regenerate: the winner crosses VDD/2 when Vthn + ΔV_cm(t) + ΔV0/2·e^(t/τ) = VDD/2.

**Delay** = t_start + t_a + t_b + tlatch, with t_start the clock buffer on a ramp and the input
stage's start after CLKI (section 13; t_a also removes the charge the reset pMOS injects).
The printed t0 is counted from CLKI's 50 %.
Limits: ΔVin → 0 gives ΔV0 → 0 and tlatch → ∞ (logarithmically); CL → 0 gives t_b, tlatch → 0.

## 4. Double tail with the control pair (DTC)

Adds Mc1 (gate fn, drain fp) and Mc2 (gate fp, drain fn), and the series switches Msw1/Msw2
(gates cross-coupled) between fn/fp and the pair. Since the redesign (2026-12-17,
`xschem/comparator_dtc.sch`) Msw1/Msw2 sit in isolated p-wells with their bodies on their sources
(Msw1: d FN, g FP, s SN, b SN). The latch stage is the DT's (section 3): one latch tail Mtail2
gated by CLKB, in two fingers split over the latch tier's halves (section 4a says why the
self-timed variant was dropped). CLKB drives Mtail2 and the clock buffer's second stage, whose nMOS
width is the knob Wck (pMOS twice); the first stage is fan-out 4 of that load (Mtail2's width, the
second stage, the clkb wiring: `dtc::clkbuf_widths`, as the DT's `dt::clkbuf_loads`).
Cfn grows by Cdb(Mc) + Cgg(Mc) + Cdb(Msw) + the overlaps of Mc and Msw (twice: their gates swing
the other way), and by the wiring of the pair's drain (role sn, which carries the isolated
p-well's junction to the deep n-well). Cgg(Mc) is averaged over |Vgs| from 0 to VDD/2
(`dtc::pgate_cap`): its gate is fn, and it is off until fn has fallen by |Vthp|. Msw2's channel is not
charged by fn: its source (the pair's drain) follows its gate fn one threshold down (measured on
the redesign, tt/27, CM 1.3 V: SN falls 1.0 V per volt of fn, fn − SN = 0.98 V; with Msw's body
at VSS it was 0.83 V per volt), so only its overlaps count. (Both were
counted at their on-state capacitance at VDD until 2026-12-16: Cfn 49 fF, now 41 fF; the fn
slope measured there, 3.4 V/ns at 106 µA, says 31 fF with the pair's drain at 0.83.) Until fn has fallen by |Vthp| (t_c = Cfn·|Vthp|/I1) the stage behaves as DT; from then
on the control pair adds positive feedback on the fn/fp difference v:

    dv/dt = gm1·ΔVin/Cfn + v·gm_c/Cfn,    τ_c = Cfn/gm_c

    v(t) = v(t_c)·e^x + (gm1·ΔVin/gm_c)·(e^x − 1),   x = (t − t_c)/τ_c

with gm_c of Mc at |Vgs| midway between |Vthp| and VDD/2. This v replaces the linear ΔV_fn of DT
in ΔV0: the control pair's regeneration gain is what shortens tlatch. The loser dips with the
winner and returns towards VDD; Msw2 then opens the loser's branch. The redesign's loser dips much
deeper than |Vthp| (measured, tt/27, 1 mV: fp's bottom 1.43 / 1.52 V at CM 1.3 / 2.5 V): its
control pair (Mc 2 µm, τ_c = 1.5 ns) is weak against a 112 µm pair, and what separates fn and fp
is mostly the cross-gated Msw (below). The energy takes the loser's swing as VDD − v_rel
(section 4a: 1.42 V there).

Not modelled: the cross-gated switches make the first stage regenerative by themselves. The
pair's current discharges its drain SN directly (C_sn: the pair's junction and overlap, Msw's
source, the sn wiring, 78 fF in the redesign) and only fn's share passes Msw; SN follows Msw's
gate, which is the *other* node. Per side, C_o·dfn/dt = −i_sw1, C_sn·dSN/dt = i_sw1 − i_M1,
i_sw1 = gm_sw·(fp − SN); for the difference u = Δfn + ΔSN this gives
du/dt = gm_sw·(1/C_o − 1/C_sn)·u − Δi/C_sn, which grows when C_sn > C_o (here 78 against 36 fF).
Measured (tt/27, CM 1.3 V, 1 mV): fn − fp = 0.04 / 0.09 / 0.27 / 0.49 V at 650 / 750 / 850 /
900 ps after CLK, 3× the linear integration by 650 ps and growing with τ ≈ 90–120 ps; the
derivation's τ (C_o·C_sn/(gm_sw·(C_sn − C_o)), gm_sw at fn's share of I1) is 45 ps, so it misses
a term (Msw's gate–source capacitance couples fp to SN). The model keeps the control-pair
regeneration only; it therefore overestimates tlatch (195 against 107 ps measured there) and is
pessimistic on delay at low CM (section 13).

### 4a. The latch tail: on CLKB, as in the DT {#latch-tail}

From 2026-12-17 00:40 to 01:30 the sizer modelled a self-timed latch tail (Mtail2 gated by fn,
Mtail3 by fp, in parallel: release level, t_b and crowbar as functions of fn and fp). That variant
was measured and dropped (tt/27, with the target wiring, at equal energy 6.61 pJ: fn/fp-gated 3 + 3
µm 1.112 ns against the CLKB-gated 4 µm 1.025 ns), and its model is gone. The DTC's latch stage is
now the DT's, with `dt::latch` unchanged: I2 from Mtail2 (gate at 0 once CLKB falls) in series
with the latch pMOS (section 3), v_rel where MR carries I2/2, t_b = CLout·Vthn/(I2/2), the crowbar
from CLKB's edge to the release (section 8). What the DTC keeps of that revision: Msw without body
effect (section 6), TL's charge per cycle (`dtc::q_tl`, section 8: in reset Mtail2 is off with
CLKB high and TL sinks through the latch pMOS into the outputs held at 0, to |Vthp| plus the body
effect, 1.17 / 1.18 V measured at CM 1.3 / 2.5 V), the loser's swing VDD − v_rel (section 8), the
wiring roles (section 14), the knob Wck, `--unmet`, `sizes::bad_split`, and the memo key of
`t_start` with Wck.

Checked against ngspice (the sizing study of the CLKB-tailed redesign, 2026-12-17, target wiring on
the nodes, tb_delay short form, 1 mV, CM 1.3 V; netlists with the pair 64–112 µm, Mtail1 10–12 µm,
Mtail2 4–5 µm, MCAP 1.5–3 µm, MCKN2 2–3 µm): delay −1.5 … +6.3 % on 23 points (ss/85: 20
designs −1.5 … +4.8 %; fnsp/85 two, +0.6 / −0.3 %; tt/27 three, −0.9 … +6.3 %;
`tests/cases/sizer/probe_dtc_redesign.txt`). Those cells' clock buffer has a 0.84 / 1.68 µm first
stage, where the model's fan-out 4 puts 1.3–1.5 µm; taking their 0.84 µm instead makes the model
+6 … +17 % slow: the buffer model (section 13, fitted on the DT) is pessimistic for a weak first
stage, and the fan-out rule offsets that on these cells. The sizer's designs get the rule's first
stage, so the band checks below simulate that.

## 5. Single tail (ST, StrongARM)

Nodes X (input pair drains, reset to VDD) and the outputs (reset to VDD).
`Cx = Cdb(M1) + Cgd(M1) + Cdb(M3) + Cgd(M3) + Cdb(reset) + Cgd(reset) + C_MCAP + C_wire`;
`Cout = Cdb(M3) + Cdb(M5) + Cdb(reset) + Cgd(reset) + Cgg(M3) + Cgg(M5) + 2·(Cgd(M3) + Cgd(M5)) + C_in(output inverter) + C_wire`.
Phase a: X falls by V_a at I1/Cx until M3/M4 conduct, t_a = Cx·V_a/I1. M3/M4 have their sources
on X and their body at VSS, so V_a is Vthn plus M3's body effect at Vsb = X, solved for X
(`st::x_turn_on`: VDD − X = Vthn + ΔVth,body(X), a few fixed-point steps; 1.20 V at tt/27,
against Vthn = 0.84 V; section 13 gives the measurement). Phase b: X and the output fall together
by |Vthp| at I1/(Cx + Cout) until M5/M6 conduct, t_b = (Cx + Cout)·|Vthp|/I1.
t0 = t_a + t_b. The output difference when the pMOS turn on:

    ΔV0 = (gm/Id)·( |Vthp| + V_a·Cx/(Cx + Cout) )·ΔVin

(the second term: phase a's difference on X, shared with Cout). tlatch as in §3 with Cout and
gm_eff = gm(M3) + gm(M5), each at most the tail's half current I1 (the StrongARM regenerates on
the tail current). The devices are taken where the regeneration starts (section 13): the pMOS
at |Vgs| = |Vthp| (the outputs have just fallen by |Vthp|: that is what ends t0), and M3/M4
standing on X, which has come down to about the tail node, their gates midway between VDD and
VDD − |Vthp|, less X and its body effect. The tail device (W_t × L_t, gate at VDD) is a knob: a long tail limits the
current, and so raises gm/Id, at the top of the common-mode range.

## 6. Input-referred noise

The input pair integrates its drain current on Cfn (or Cx, Cx + Cout for ST) for the time T the
node takes to fall by the integration swing ΔV_int. Two devices, each with white drain-current
noise 4kTγ·gm, integrated over T on C: the differential variance is 4kTγ·gm·T/C²; the signal is
gm·ΔVin·T/C. With T = C·ΔV_int/I1:

    σ²_pair = 4kTγ / ( (gm/Id) · C · ΔV_int )

ΔV_int for DT is VDD − max(v_rel, Vcm − Vthn,eff) (integration stops when MR releases the output,
or earlier if the pair leaves saturation at a high common mode; Vthn,eff with the body effect at
the tail node). In the DTC the pair's drain is Msw's source, one Msw threshold below fn, so the
pair leaves saturation when fn = Vcm − Vthn,eff + Vth,sw. With Msw in an isolated p-well (body on
its source, the redesign of 2026-12-17) Vth,sw is its threshold at Vsb = 0 (`dtc::vth_sw`); with
its body at VSS it was raised by the body effect at Vsb = the pair's drain, 0.2–0.35 V at CM
2.5 V, and the window ended that much earlier (revised 2026-12-16 for that cell: 171 → 269 µV
at CM 2.5 V, tt/27, against 253 µV measured; since 2026-12-17 01:30 the DTC's noise window is
t_a instead and its row carries the reset's memory, section 6a). For DTC it is further limited to
|Vthp| + I1/gm_c (once the control pair regenerates, later input-pair noise no longer changes the
decision). The reset (kT/C) noise of fn and fp, 2kT/C differential, is referred by the gain
A1 = (gm/Id)·ΔV_int; the intermediate stage and latch, 2γkT/CLout, by A1·A2 with
A2 = gm_R·t_b/CLout:

    σ²_in = σ²_pair + 2kT/(C·A1²) + 2γkT/(CLout·(A1·A2)²)

For ST the two phases' pair noise is weighted like their signal (phase a's by Cx/(Cx + Cout)), the
reset and latch terms are referred by the ST gain of §5. γ is the table's value at the pair's Vgs
(the 0.9 V value below it: weak inversion). Flicker noise is left out: it is sampled at the
clock rate and appears as a slow offset drift, not as decision noise within one cycle.

**The redesigned DTC's window, against ngspice, until 2026-12-17 01:30** (replaced by section 6a; tb_noise short form, 6 × 200
decisions, seed 101; the schematic with its target wiring; the noise factor re-fitted at ss/85,
CM 2.5 V, which is not a CI point, and checked at the CI points tt/27 CM 1.65 V and fnsp/85 CM
2.5 V and at two more):

| corner/temp, CM | ngspice | Msw at Vth (model) | Msw at its Vgs for fn's share of I1 | no saturation limit |
| --- | --- | --- | --- | --- |
| ss/85, 2.5 V (fit) | 187.7 µV | 187.7 (0) | 187.7 (0) | 187.7 (0) |
| tt/27, 1.65 V (CI) | 123.7 | 105.5 (−14.7 %) | 90.2 (−27.1 %) | 142.3 (+15.0 %) |
| fnsp/85, 2.5 V (CI) | 180.2 | 203.7 (+13.0 %) | 212.2 (+17.8 %) | 194.4 (+7.9 %) |
| tt/27, 2.5 V | 150.0 | 164.0 (+9.3 %) | 162.1 (+8.0 %) | 162.4 (+8.3 %) |
| fnsp/85, 1.65 V | 143.2 | 132.3 (−7.6 %) | 115.7 (−19.2 %) | 174.8 (+22.1 %) |
| noise factor (fitted) | | 1.000 | 0.789 | 1.398 |

The level SN really stands at while fn and SN fall together is Msw's Vgs for the share of I1 that
passes it, fn's (C_o/Cfn; the rest discharges SN's own capacitance): measured 0.98 / 1.05 V at CM
1.3 / 2.5 V, 0.14–0.21 V above Vth. Placed there, the window ends too early at high CM (third
column): the pair goes on integrating for a while after it leaves saturation, while the tail node
follows it down. The model takes Msw at its threshold (second column; the noise factor comes out
1.000); the measured CM dependence (2.5 V against 1.65 V: ×1.21 at tt/27, ×1.26 at fnsp/85) lies
between that (×1.55) and none (×1.14). The model's error on this cell: −14.7 … +13.0 %, optimistic
at the middle CM and pessimistic at the top, where the row binds. A window that does not depend on
Msw's width is a limit of the model: a narrow Msw carries fn's share further above its threshold
and ends the window earlier than modelled (the sizer's DTC with Msw 4 µm, section 12, checks it).

### 6a. The DTC at the top of the CM range: window t_a, the reset's memory, the bench's fit {#dtc-noise}

The sizing study of the CLKB-tailed redesign (2026-12-17; ss/85 °C, CM 2.5 V, target wiring)
measured the noise row *rising* with a wider pair and with more tail current (pair 96 / 112 µm:
160 / 217 µV; Mtail1 10 → 12 µm at 112 µm: 217 → 229 µV), and with more SN/TAIL wiring (112 µm:
163 µV with sn 16 / tail 25 fF, 217 µV with 28 / 40 fF). The model of section 6 put 96 µm noisier
than 112 µm. Three things were found, each measured:

**1. Most of the rise is the cell's memory, not its noise.** The bench's key memory_v (the
threshold after a previous 0 less that after a previous 1, halved; docs/noise-bench.md section 5)
is −43 µV at 96 µm and −137 µV at 112 µm. The bench alternates the previous decision, so its fitted
sigma is that of a mixture of two Gaussians at ±memory_v. Where it lives (probe: the study's W0 /
W3 / V1 netlists, a previous decision at ±10 mV, CM 2.5 V, the node voltages 10 ps before the
measured edge): in reset the 1 µm precharge pMOS M3/M4 recharge the winner's fn and, through Msw
and the pair (on while the common source is low), both pair drains and the common source; that
recovery takes about 12 ns of the 25 ns half period, and the loser's drain SP charges only once the
winner's fn (Msw2's gate) is up. At the next edge the drains still differ:

| design, corner | SN − SP at the edge (previous winner's side) | memory_v | memory / (SN − SP) |
| --- | --- | --- | --- |
| pair 112 µm (W0), ss/85 | 0.606 mV | −137 µV | −0.23 |
| pair 96 µm (W3), ss/85 | 0.221 mV | −43 µV | −0.19 |
| pair 112, Mtail1 12 µm (V1), ss/85 | 0.614 mV | −145 µV | −0.24 |
| the same (V1), fnsp/85 | 0.423 mV | −105 µV | −0.25 |

The residue decays by about 4 ns per e-fold in the last 8 ns of reset; its size is set earlier,
in the recovery. `dtc::memory` takes it to first order in the reset's length t_rec
(`dtc::reset_parts`: the winner side's charge, fn's own capacitance C_o over VDD, the pair's drain
node C_sn to VDD − Vthn, half the input stage's reset charge `model::q_input_reset`, over M3's
current at |Vgs| = VDD) and in the switches' drive r = C_sn/C_o:

    memory = −108.3 µV − 129.9 µV·(r − 2) − 126.7 µV/ns·(t_rec − 5.5 ns),   at most 0

fitted to memory_v on the twelve ss/85 designs below (within 15 µV on each). The narrow pairs' small
*positive* memory (+27 / +90 µV at 80 / 64 µm) is not this mechanism and is left out (the row is
then −3 / −9 % there); and the first-order fit, extended to short resets, would invent a large
memory where the bench measured −12 … −35 µV (tt/27 at CM 1.65 and 2.5 V, ss/85 at CM 1.3 and
1.9 V), so the model keeps only the negative residue: 0 at tt/27, CM 1.65 V and at ss/85, CM 1.3 V
for the pair-112 cell. Valid at the benches' 20 MHz clock and near the designs fitted: the DTC's
grid keeps the pair at 64–112 µm (at 128 µm the model puts 374 µV, the study measured 254 µV with
less wiring). The cure is a wider M3/M4 (1 µm, fixed in `sizes`; not a knob yet).

**2. The window is t_a, not a swing to the saturation level.** With memory taken out (σ such that
item 3's fit of the mixture gives the bench's figure), the effective integration time (the bench's
window t_int times (sigma_noise_analysis/σ)²) is 0.81–1.03 t_a at ss/85 and 0.90–1.01 t_a at
fnsp/85 on the sixteen designs, about the same at both corners,
where the section 6 window C·ΔV_int/I1 (ΔV_int to the saturation level) shrinks with the current
at fnsp and was 0.9–1.7 times too short. For the DTC the pair's swing is now I1·t_a/Cfn (what the
pair integrates while fn falls to the release), in σ²_pair and in A1 of the reset and latch terms
(`dt::evaluate`; ΔV_int stays in the offset's A1).

**3. The bench's fit of the mixture** (`model::bench_sigma`): the probit fit over the short form's
points ±1, ±1.5, ±2 × sigma_noise_analysis (taken as 0.75 σ; measured 0.70–0.80) of
0.5·(Φ((x − m)/σ) + Φ((x + m)/σ)): σ at m = 0, 1.13 σ at m = 0.5 σ, 1.53 σ at m = σ (the root sum of
squares says 1.41 σ). The row is that of the model's σ (times `model::noise_k`) and memory.

**4. A condition of the window: MR holds the outputs down.** From CLKB's edge to the release the
latch tail drives the outputs against MR1/MR2, which hold them at MR's on-resistance times I2/2
(`dt::held_level`: 0.28 V for Mtail2 5 / MR 2 µm at ss/85). Above VDD/10 the outputs' common mode
has moved before the input stage integrates: the sizer's design with Mtail2 8 / MR 2 µm (0.37 V)
gave the bench a 40 ps window (t_int; 225–320 ps on every other design), its noise source sized
for a 12.5 GHz band and its fitted σ (192.5 µV) no measurement. The DTC's model reports
held_ratio = held level / (VDD/10), and the optimiser holds it at 1 or below at every context
(`opt::targets`: a condition of the model, not a row of the table).

The noise factor was re-fitted once, at ss/85, CM 2.5 V on the pair-96 design (W3: 160.3 µV;
DTC 1.063), which is not a CI point. Against the bench on the sixteen study designs (CM 2.5 V;
base: pair 112 / 0.5 (24 fingers), Mtail1 10, MR 2, M9/M10 1, M7/M8 4, Mtail2 5 (2 fingers),
MCAP 3, Mc 2, Msw 20 (2 fingers), MCKN2 2 µm, target wiring):

| label | differs from the base | corner | memory_v (µV) | model memory | ngspice noise (µV) | model | error |
| --- | --- | --- | --- | --- | --- | --- | --- |
| W5 | Win 64 | ss/85 | 90 | 0 | 203.7 | 184.6 | −9.4 % |
| W4 | Win 80 | ss/85 | 27 | 0 | 169.9 | 164.8 | −3.0 % |
| W7 | Win 80, Wtail1 11 | ss/85 | 27 | 0 | 175.4 | 170.2 | −2.9 % |
| W3 | Win 96 | ss/85 | −43 | −56 | 160.3 | 160.3 | −0.0 % |
| W6 | Win 96, Wtail1 11 | ss/85 | −51 | −57 | 162.9 | 165.4 | +1.5 % |
| W0 | (base) | ss/85 | −137 | −137 | 217.1 | 209.5 | −3.5 % |
| W2 | Wtail1 11 | ss/85 | −145 | −137 | 222.7 | 211.7 | −4.9 % |
| V1 | Wtail1 12 | ss/85 | −145 | −137 | 229.5 | 214.1 | −6.7 % |
| W1 | Wcap 1.5, Wck 3 | ss/85 | −168 | −163 | 255.8 | 244.5 | −4.4 % |
| V2 | Wtail1 12, Wcap 1.5 | ss/85 | −168 | −164 | 253.7 | 246.9 | −2.7 % |
| U4 | Wtail2 4, Wcap 1.5, the 01:00 target wiring (sn 16, tail 25 fF) | ss/85 | −74 | −83 | 174.1 | 169.0 | −3.0 % |
| U4c3 | Wtail2 4, the 01:00 target wiring (sn 16, tail 25 fF) | ss/85 | −51 | −58 | 162.6 | 153.1 | −5.8 % |
| V1 | Wtail1 12 | fnsp/85 | −105 | −133 | 193.6 | 212.2 | +9.6 % |
| V2 | Wtail1 12, Wcap 1.5 | fnsp/85 | −121 | −153 | 212.2 | 235.2 | +10.9 % |
| U4 | Wtail2 4, Wcap 1.5, the 01:00 target wiring (sn 16, tail 25 fF) | fnsp/85 | −43 | −68 | 160.9 | 163.9 | +1.9 % |
| U4c3 | Wtail2 4, the 01:00 target wiring (sn 16, tail 25 fF) | fnsp/85 | −27 | −49 | 156.8 | 152.9 | −2.5 % |
The fnsp designs were not in the memory's fit: there the model's memory is 22–32 µV too large in
magnitude and the row −3 … +11 %. Over the pair at ss/85 the model has the measured shape:
184.6 / 164.8 / 160.3 / 209.5 µV at 64 / 80 / 96 / 112 µm (ngspice 203.7 / 169.9 / 160.3 / 217.1).
`tests/sizer.test` (redesign-memory-1/2, redesign-noise-1, bench-sigma-1, the probe file
`tests/cases/sizer/probe_dtc_redesign.txt`) holds these.

## 7. Offset

The kit's mismatch is per-instance Vth only (σ_Vth = avt/√(W·L·m)). A matched pair contributes
√2·σ_Vth; each is referred to the input by the gain in front of it:

    σ²_os = 2σ²_Vth,in + 2σ²_Vth,R/A1² + 2σ²_Vth,latch/(A1·A2)² (+ 2σ²_Vth,c/((gm/Id)·|Vthp|)² for DTC)

For ST: the pair, M3/M4 weighted by Cx/(Cx + Cout), M5/M6 referred by the ST gain.

The offset row's condition is the mid-range CM (the MC bench's 1.9 V): since 2026-12-17 the
optimiser judges it there only (`opt::contexts` marks the other CMs `no_offset`). Before, it took
the worst over the three CMs, and at CM 2.5 V, where A1 is small (the DTC's window ends at the
pair's saturation limit, section 6), the redesigned DTC's MR mismatch put it at 4.8 mV against
3.0 mV at CM 1.9 V; a limit the table does not set. The ST and DT sizes are unchanged by it.

On the redesigned DTC the offset model is far pessimistic: tb_offset_mc at tt_mm/27, CM 1.9 V,
40 seeds, with the target wiring: σ = 1.21 mV (mean 0.22 mV), model 3.30 mV (+173 %). The input
pair's own term alone, √2·8.2 mV·µm/√(112 · 0.5 µm²) = 1.55 mV, is above the measured σ: the
40-seed estimate (about ±11 % at one σ) and the kit's mismatch model give the 24-finger pair less
than the avt of section 1 says (not probed); and the MR, latch and control-pair terms, referred by
A1 = (gm/Id)·ΔV_int, ignore the switches' regeneration (section 4), which raises the gain in
front of them. Not revised: the
error is on the safe side (the DTC's offset margin stays 10 %), but it makes the sizer spend width
on MR and Mc that the cell does not need.

## 8. Energy per decision

Every node that swings, times VDD, plus the clock load: E = VDD·ΣQ.
DT: both fn and fp discharge fully each cycle (Q = 2·Cfn·VDD); DTC: the winner fully, the loser by
VDD − v_rel (section 4a; it was |Vthp| until 2026-12-17); ST: both X nodes fully, the winning output fully and the losing one
by |Vthp|. DT and DTC add the latch stage's crowbar charge I2·t_a: from the clock edge until MR1/MR2
release the outputs, the latch tail current flows from VDD through the latch pMOS and MR1/MR2 to
ground (at low common mode, where t_a is long, this dominates). Plus one output (CLout·VDD), the clock buffer's input and internal nodes and its loads
(tails, precharge and reset devices), and the output inverters and hold latch (one side toggles).

Revised 2026-12-16 (the model was 35-36 % low on all three schematics at tt/27 °C; per-device supply
energy in `docs/dtc-feasibility.md` showed where):
- **The input stage's reset charge** (`model::q_input_reset`): at the end of evaluation the pair is
  on in triode with drains and common source near ground; in reset its channel charge
  Cch·(Vcm − Vth) (both devices, Cch the on-state gate capacitance less the overlaps) and the common
  source's junction and wiring charge Cs·(Vcm − Vth) come back from VDD through the drains. This is
  what makes the energy rise with the common mode (ST measured 1.54 / 1.84 / 2.13 pJ at CM 1.3 /
  1.9 / 2.5 V).
- **The crowbar lasts longer**: Mtail2's gate is CLKB, the buffer's first stage, so the latch tail
  opens at CLKB's 50 % (t_clkb), and the first stage still has the rest of the buffer and its own
  start (section 13) before t_a: Q = I2·(t_start + t_a − t_clkb).
- **DTC**: the control pair holds the loser's node at VDD, its MR never releases, and half the
  latch tail current flows until the latch has decided: + I2/2·(t_b + tlatch).

| tt/27 °C, energy at CM 1.3 / 1.9 / 2.5 V | ngspice (tb_energy) | model before | model now |
| --- | --- | --- | --- |
| ST | 1.54 / 1.84 / 2.13 pJ | 1.37 / 1.37 / 1.37 | 1.55 / 1.79 / 2.02 (0 … −5 %) |
| DT | 2.40 / 2.48 / 2.76 pJ | 1.78 / 1.63 / 1.63 | 2.29 / 2.38 / 2.62 (−4 … −5 %) |
| DTC | 3.19 pJ at CM 2.5 V (worst) | 1.74 | 2.77 (−13 %) |

(Those are the cells of that date.) Revised again with the latch tail (section 3, I2): the crowbar
flows while MR1/MR2 hold the outputs near ground (at MR's on-resistance times I2/2), so it is the
latch tail's current at that output level, I2_cb, not the regeneration's I2 (measured, DT at tt/27,
CM 2.5 V: 411 µA with the outputs at 0.16 V; model 415 µA; I2 at the regeneration 299 µA).
On the present cells the model is low at tt/27, CM 2.5 V: ST 2.80 against 3.25 pJ (−14 %), DT
2.88 against 3.43 pJ (−16 %); the rest is not found yet. Energy is not in the acceptance band,
but the sizer's 10 % margin on the energy row does not cover a model 16 % low: a design the
sizer puts at 3.6 pJ may measure 4.2 pJ. The benches (tb_energy at ff/85 in CI), not the sizer,
hold that row.

The sizes the sizer chooses for ST and DT are unchanged by this; the DTC still cannot be sized
with margin (noise).

**The redesigned DTC (2026-12-17).** Its latch tail is the DT's again, on CLKB (section 4a): the
crowbar is the DT's, I2_cb from CLKB's edge to the release, plus the loser's half of I2 over
t_b + tlatch, plus TL's charge Q_TL (`dtc::q_tl`: Mtail2's drain in its fingers, the latch pMOS's
sources and the tl wiring, from the reset level |Vthp| + body effect back to VDD); the loser's node
swings VDD − v_rel; CLKB loads Mtail2 and the buffer's first stage follows it (fan-out 4). With a
wiring file, the clock pin's wiring (role clk, driven from the same supply: the bench's e_clk_drv)
and that of the output stage's two toggling nodes (role logic, each) add C·VDD. Against tb_energy
on the study's netlists (target wiring, CM 2.5 V): ss/85 7.38 / 7.23 / 7.23 pJ (Mtail1 12 /
Mtail1 12 with MCAP 1.5 / Mtail2 4 µm), model −14.0 … −14.9 %; fnsp/85 7.59 / 7.43 pJ, −16.4 /
−16.5 %; on the 01:00 target wiring ss/85, fnsp/85 and tt/27 −15.3 … −17.3 % (`tests/sizer.test`
redesign-energy-1). The DTC's energy margin (25 %) covers it. (The self-timed variant's model was
−20 … −25 % at tt/27.) The energy row is on the unmet list for every topology; the sizer still
minimises it.

## 9. Kickback onto a 200 fF source

The source capacitance C_src comes from the kickback row of the table (`source_cap`). Common mode,
the charge one input device pulls from its source when the comparator fires:

    Q = Cgd·VDD + W·∫ cgg_w dVgs  (from the reset Vgs to the evaluation Vgs)  + ½·C_ch·max(0, Vcm − Vthn)
    ΔV_cm = Q / (C_src + Cgg,in)

The drains fall by VDD through the overlap; the gate charge changes as the tail node steps from
where reset left it (the pair barely conducting: Vgs at the table's lowest point, 0.4 V) to its
evaluation value; and once a drain falls below Vcm − Vth the device is in triode and half its
channel, C_ch = Cox·W·L (the on-state cgg less both overlaps), follows the drain. Measured against
ngspice on 8–128 µm pairs: within 15 %.

Differential: the drains separate by up to VDD·(gm/Id)·ΔVin/2 at an overdrive of 100 mV (the top
of the delay sweep), at most VDD: ΔV_diff = Cgd·ΔV_drains/(C_src + Cgg,in).
With a wiring file the input pins' wiring (role in) joins the capacitance the charge divides over:
C_src + Cgg,in + C_wire,in (without one it is 0: the figures are as before).

## 10. Area

Each device's footprint as the kit's generator draws it, (W/nf + 1.1)·(nf·(L + 0.8) + 0.8) µm²
(contacted diffusion and gate end caps), summed and doubled for routing, wells and guard rings.
This is an estimate; the layout's bounding box replaces it once the layout exists.

## 11. Common-mode range

The equations assume the pair conducts in saturation while fn integrates: the model's own
Vt-bisection (§2) and ΔV_int (§6) carry that. The sizer evaluates every row at the table's
lowest, middle and highest common mode, so a CM limit that the pair cannot hold shows up as the
delay (low end) or noise (high end) row failing there.

## 12. What the optimiser does

Knobs per topology (ST: W_in, L_in, W_tail, L_tail, W_n, W_p, W_cap; DT: W_in, L_in, W_tail1,
L_tail, W_R, W_n, W_p, W_tail2, W_cap; DTC adds W_c, W_sw and the clock buffer's second stage
W_ck; its W_tail2 is the one latch tail Mtail2, on CLKB, in an even number of fingers) on fixed
grids (`opt::grid`; a topology's own grid where it differs, `opt::grid_of`: the DTC's pair 64–112
µm, where the noise row's memory term was fitted (section 6a), tail 2–16 µm, Wtail2 2–8 µm, and
Msw 20 / Mc 2–3 µm, the sizes the model was checked on, since it has neither the switches' own
regeneration nor their part in the reset's memory, sections 4 and 6a; a condition of the DTC's
model, held_ratio ≤ 1, keeps MR able to hold the outputs below VDD/10 under the latch tail,
section 6a; 40 random grid seeds with a fixed seed join the DTC's search); precharge/reset
devices, the rest of the clock buffer (fan-out 4), output inverters and hold latch follow from
them (`sizer/sizes.tcl`). The search starts from the best of a few grid seeds and the design in
the cell's schematic.

Finger splits: a device is split into fingers of at most 5 µm (even for the pair and the DTC's
Mtail2), except where the kit's ngspice model refuses the split (`sizes::bad_split`; the bin is
chosen by the total W and its parameters evaluated at the finger width, which for these bins
gives a negative Pclm, and ngspice aborts every bench; `scripts/check_models.sh`, run by `make
netlist`, names such a device). Measured 2026-12-17 with one operating point per device at the
kit's tt ss ff sf fs sections, in decks that hold every split the sizer can make from its grids and
their neighbours (315 devices), then every W in 0.25 µm (pfet) or 0.5 µm (nfet) steps around the
refused ones (360 more); a device refused at any section is refused:

| device | refused | passes |
| --- | --- | --- |
| nfet L 0.5 µm | 15 < W ≤ 20 µm with 3 or more fingers (measured 15.5–20 µm, nf 3–7) | 15 and 20.5 µm, any nf; 16–20 µm in 2 |
| nfet L 1.0 µm | 5 < W ≤ 7 µm from 2 fingers (5.5–7 µm, nf 2–5) | 5 and 7.5 µm |
| pfet L 0.5 µm | 3 < W ≤ 4.25 µm in 2 fingers (3.25–4 µm; 4.25 µm at ff only) | 3, 4.5–10 µm in 2 |
| pfet L 0.5 µm | 3 < W ≤ 6.25 µm from 3 fingers (3.25–6 µm, nf 3–5; 6.25 µm in 3 at ff only) | 3 µm in 3; 6.5–8 µm in 3 |
| pfet L 0.5 µm | 6 < W ≤ 7 µm from 4 fingers (6.25–7 µm) | 7.25–10 µm in 4 |

There `sizes::fingers` takes fewer, wider fingers (Msw 20 µm: 2; Mtail2 4 µm: 1, so the drawn
DTC's Mtail2 is 5 µm in 2). The list before (00:40) had pfet 3.5 < W ≤ 4.5 µm in 2 fingers and 3 < W ≤ 6 µm from 3: it let
3.25 / 3.5 µm in 2, 6.25 µm in 3 and 6.5–7 µm in 4 through, which the kit refuses at some section.
`tests/sizer.test` fingers-1/2/3 hold the table (`tests/cases/sizer/refused_splits.txt`).

`--unmet FILE` (spec/unmet.txt): the rows the list names for a topology's schematic source
(`opt::relaxed_rows`; read with the checker's `check::read_unmet`) do not bind that topology:
they leave the targets, are still predicted and reported ("not held (listed unmet …)"), and
energy stays the objective whether listed or not. Every other row keeps its margin.

**What it gives for the final DTC (2026-12-17, this revision)**, `size --topology DTC --wiring
sizer/wiring_dtc_target.txt --unmet spec/unmet.txt --dry-run` (spec/unmet.txt without the stale
DTC noise row; exit 0, binding row delay +10.5 %): Win 96 / 0.5 (20 fingers), Mtail1 8 / 0.5 (2
fingers), MR 3, M9/M10 1, M7/M8 4, Mtail2 8 (2 fingers, on CLKB), MCAP 0.42 / 2, Mc 3, Msw 20 (2
fingers), clock buffer MCKN2/MCKP2 3 / 6 (2 fingers), MCKN1/MCKP1 1.97 / 3.94 µm (fan-out 4);
predicted worst delay 1.342 ns (ss/85, CM 1.3 V), noise 165.2 µV (ss/85, CM 2.5 V), offset 3.51 mV
(ff/85, mid CM), energy 6.16 pJ, area 1269 µm². Written into a copy of the schematic (`--xschem`),
netlisted with the target wiring (`SCH_DIR=… scripts/netlist.sh`; `check_models.sh` clean) and
simulated (the CI's short forms):

| point | predicted | ngspice | error |
| --- | --- | --- | --- |
| delay ss/85, CM 1.3 / 1.9 / 2.5 V | 1.342 / 1.097 / 1.059 ns | 1.190 / 0.976 / 0.977 ns | +12.8 / +12.3 / +8.4 % |
| noise ss/85, CM 2.5 V | 165.2 µV (memory −87 µV) | 192.7 µV (memory_v −90 µV) | −14.3 % |
| noise fnsp/85, CM 2.5 V | 160.3 µV (memory −75 µV) | 181.3 µV (memory_v −74 µV) | −11.6 % |

It holds delay (1.190 ns, 21 % under the limit) and noise (192.7 µV, 3.7 % under), as its margins
promised: the noise error (−14.3 %) is inside the DTC's 15 % noise margin, and that is all the
room there is. The memory is predicted within 3 µV; the decision noise is 12–14 % optimistic:
its clock buffer is the fast one (MCKN2 3 µm with a 1.97 µm first stage; −6 % measured on the hand
design, above) and its MCAP of 0.42 µm is outside the study's 1.5–3 µm. The delay is 8–13 %
pessimistic with that buffer (section 4a: the buffer model is slow, more so for a strong stage).

Against the final hand design (a4743c9: Mtail1 11, MR 2, Mtail2 5, MCAP 3, Mc 2, MCKN2 2, MCKN1
0.84 µm; the rest the same), which the model puts at delay 1.325 ns (11.7 % margin), noise 168.7 µV
(fnsp/85; 15.6 %), energy 5.99 pJ, but offset 4.38 mV (fnsp/85, mid CM; 4.14 mV at ss/85) against
the 3.6 mV target: **the offset row binds the sizer**, and the model's offset is the pessimistic
one of section 7 (the control pair's mismatch, 2.7–3.4 mV of it, referred by (gm/Id)·|Vthp| only,
where the redesign measured 1.21 mV in all, 40-seed MC at tt_mm/27). So the sizer widens Mc to 3
µm and MR to 3 µm (the MR term referred by A1) for the offset row; MR 3 µm both slows the
release (delay) and lets a stronger latch tail (Mtail2 8 µm) be held below VDD/10; with less tail
current (Mtail1 8 against 11 µm) for energy and noise, and a faster clock buffer (MCKN2 3 µm) and
almost no MCAP (0.42 µm) to win the delay back. The model puts both at about the same energy (6.16 /
5.99 pJ). Measured, the hand design is quieter and slower: ss/85 delay 1.327 against 1.190 ns,
noise 162.9 / 165.6 µV (ss/85 / fnsp/85, CM 2.5 V) against 192.7 / 181.3 µV. The knobs that
differ: Mc 3 and MR 3 µm (the offset row), Mtail2 8 µm (delay, allowed by MR 3 under the held_ratio
condition), Mtail1 8 µm and MCAP 0.42 µm (energy; t_a), MCKN2 3 µm (delay). The sizer does not
write its design: the final DTC stays as drawn (xschem/comparator_dtc.sch of dtc-redesign).

Three runs before this one, recorded as checks of the model beyond the study's designs (ss/85;
noise at CM 2.5 V; model − ngspice):

| sizer's design | delay CM 1.3 V | noise CM 2.5 V | what it showed |
| --- | --- | --- | --- |
| Msw 16–32 / Mc 1–3 allowed: Win 96, Mtail1 8, M9/M10 2, Mtail2 6, MCAP 2, Mc 3, Msw 16, MCKN2 3 (MCKN1 1.81) µm | 1.339 against 1.224 ns (+9.4 %) | 156.7 against 191.7 µV (−18.3 %); fnsp/85 158.5 against 185.4 µV (−14.5 %) | the noise model optimistic away from the study's designs (below) |
| the same with its first stage at 0.84 / 1.68 µm | | 156.7 against 178.3 µV (−12.1 %) | a faster CLKI edge shortens the integration (+8 % noise) |
| Msw 20, Mc 2–3: Win 96, Mtail1 8, M9/M10 2, Mtail2 8, MCAP 2, Mc 3, MR 2, MCKN2 2 µm; drawn with a 0.84 µm first stage (model 1.72) / with the fan-out-4 one | 1.337 against 1.410 ns (−5.2 %) / against 1.255 ns (+6.5 %) | 162.7 against 192.5 µV: the bench's window was 40 ps | MR 2 µm held the outputs at 0.37 V (model) under an 8 µm latch tail: the held_ratio condition (section 6a); a 0.84 µm first stage under an 8 µm Mtail2 is slower than the model's fan-out-4 stand-in |

Which knob of the first run the model misjudged (single changes of the final hand design, ss/85,
CM 2.5 V, model against ngspice): Mtail1 8 µm 150.0 against 152.2 µV (−1.4 %); MCAP 2 µm 172.9
against 170.9 (+1.2 %); M9/M10 2 + Mtail2 6 µm 168.7 against 160.5 (+5.1 %); the buffer at MCKN2 3
with its fan-out-4 first stage (1.81 µm) 165.4 against 176.5 (−6.3 %); Mc 3 µm 163.4 against 159.3
(+2.6 %); Msw 16 µm 165.0 against 187.8 (−12.1 %; memory_v −74 against −51 µV: a narrower Msw
recharges the pair's drain more slowly in reset, which `dtc::reset_parts` does not have); the
latch, buffer and switch changes together 166.3 against 203.7 (−18.4 %). So the DTC's grid keeps Msw
at 20 µm and Mc at 2–3 µm, where the model was checked, and the noise margin (15 %) covers the
buffer's −6 %.

Until 01:30 the same command (the self-timed tail's model, the pair on 32–160 µm, Msw 16–32 µm)
gave Win 112, Mtail1 10, Mtail2 = Mtail3 4, MCAP 0.42, Mc 3, Msw 16 µm (measured within +1.0 …
+7.2 % of its predictions then); that model is gone (section 4a).

Two earlier runs of 2026-12-17 (the self-timed model), recorded as checks of the model beyond the redesign: before
the DTC's grid kept Msw and Mc near the checked sizes, the sizer chose Msw 4 / Mc 8 µm, which
ngspice measured at 1.529 / 1.473 / 1.258 ns (ss/85, snfp/85, tt/27) against 1.335 / 1.313 / 1.113
predicted (−11 … −13 %: the narrow switches regenerate little); and a stale t_start in the memo
(its key lacked Wck) made it choose MCKN2 0.84 µm, measured 1.462 / 1.406 ns against 1.425 / 1.394
ns predicted once the key was fixed (−2.5 / −0.8 %).

`size --topology ST|DT --unmet spec/unmet.txt --dry-run` (energy and kickback listed for both):
the ST comes out as its schematic (Win 48 / tail 3 × 0.5 / Wn 2 / Wp 2 / MCAP 4 µm; binding row
noise, +10.7 %); the DT would become Win 64 / tail 6 × 1.0 / WR 2 / Wn 1 / Wp 2 / Wtail2 4 / MCAP
2 µm against the schematic's Win 48 / tail 4 × 1.0 / WR 3 / Wn 1 / Wp 6 / Wtail2 4 / MCAP 2
(predicted worst delay 1.294 against 1.395 ns, noise 160.5 against 166.2 µV, energy 3.07 against
3.21 pJ; binding row delay +13.8 %). Its Wp 2 µm is the latch that measured a memory of −98 µV
and 199.7 µV of noise at ff/85, CM 2.5 V on the DT "v2" (#margins): not written. Every row must hold with
a 10 % margin at every corner (tt ff ss fnsp snfp), temperature (0, 27, 85 °C) and common mode,
and every row with at least the model's measured optimistic error there (below, #margins).
With 10 % on delay an earlier model chose an ST that it predicted at +11 % margin and that
ngspice measured at 1.533 ns at snfp/85 °C, CM 1.3 V, over the 1.5 ns limit (the model was
−15.5 % there): a margin inside the model's error is no margin.

### Margins per topology and row, from the measured error {#margins}

From 2026-12-16 every row's margin is the model's largest *optimistic* error
(model faster, quieter, cheaper, smaller than ngspice) measured at the row's own condition, per
topology, rounded up to the next percent, and never below 10 % (`opt::row_margin`). Until then
delay and noise took the symmetric acceptance band (15 % / 20 %), with which no design on the
grids held the table for any topology, and energy, kickback and offset 10 %, inside the model's
error on those rows (section 8: energy 14–16 % low). The band is a ceiling that the comparison
must stay inside; what protects a limit is the error on the optimistic side at the point that
binds, and an error on the slow or noisy side needs no margin.

Measured on the cells as sized before this change (ST Win 48 / tail 4 × 0.5 / Wn 4 / Wp 4 /
MCAP 8 µm; DT Win 48 / tail 4 × 1.0 / WR 3 / Wn 1 / Wp 6 / MCAP 2 µm; the DTC as now) and on the
two re-sizes tried on 2026-12-16 (ST as written below; DT "v2" Win 48 / tail 3 × 0.5 / WR 4 / Wn 1 /
Wp 2 / MCAP 2 and "v3" Win 48 / tail 4 × 0.5 / WR 6 / Wn 1 / Wp 4 / MCAP 4 µm), model − ngspice:

| row (condition) | ST | DT | DTC | margin ST / DT / DTC |
| --- | --- | --- | --- | --- |
| delay, 1 mV, every corner, temperature, CM 1.3/1.9/2.5 V (`make band-full`) | −6.4 … +8.7 % (new ST −2.0 … +13.2 %) | −12.1 … +14.2 % (fnsp/85, CM 2.5 V) | −11.6 … +15.7 % | 10 / 13 / 12 % |
| noise, every CM and corner measured | −5.3 % (tt/27, CM 2.5 V) … +9.4 % | −15.9 % (v2, ff/85, CM 2.5 V) … +6.0 % | −0.5 … +3.7 % | 10 / 17 / 10 % |
| energy, tt/27 and ff/85, CM 2.5 V | −16.1 / −17.9 % (new ST) | −16.7 / −19.8 % (v3) | −19.0 / −22.2 % | 18 / 20 / 23 % |
| kickback, tt/27 and ff/0 | −12.4 / −14.3 % (new ST) | −10.6 / −12.5 % (v3) | −5.7 / −7.8 % | 15 / 13 / 10 % |
| offset, tt_mm/27 | +7.7 % (new ST, 40 seeds) | −12.9 % (v3, 40 seeds); old DT 500 seeds 3.09 mV against 2.44 mV: −21 % | +12 % (500 seeds) | 10 / 22 / 10 % |

Noise at CM 2.5 V, 85 °C, old cells (2026-12-16, 9 × 200 decisions, seed 101): ST ss / fnsp / ff
144.6 / 143.3 / 147.1 µV against model 148.7 / 156.7 / 159.6; DT 151.6 / 156.8 / 159.0 µV against
153.2 / 166.2 / 160.0. The DT v2 measured 199.7 µV at ff/85, CM 2.5 V against the model's 168.0 µV
(−15.9 %). Its .noise-sized source and integration window were those of the old DT (σ from .noise
139 against 141 µV, t_int 366 against 375 ps); what grew is the cell's memory, the shift of its
threshold with the previous decision (bench key memory_v: −98 µV against −12 µV), which the
bench's alternating previous decisions fold into the fitted σ (√(σ² + memory²): 174 µV without
it, model −3.5 %). The model has no memory; it is part of the noise row as measured.
Where the memory lives (probe, bench-only sources, DT v2 and the old DT at ff/85, CM 2.5 V, a
previous decision at ±10 mV, then 0 V): 10 ps before the measured edge the tail node, fn, fp and
both latch outputs are the same to the microvolt after either history; only the hold latch (Q,
QB and its inner nodes) differs, and the 0 V decision alternates. So the hold latch's state
reaches the decision through the output inverters: the DT's outputs rise in common mode while
they regenerate (towards v_top, section 3), and near zero input they reach the inverters'
switching level before the difference has resolved; SP_B/SN_B then start to fall into a latch
that loads them unequally, and the inverters' gate–drain overlap kicks that back onto OUTP/OUTN.
The v2's weak latch (Wp 2 µm) resolves slowly against that rise (−98 µV), the old DT's (Wp 6 µm)
fast (−12 µV). Checked: the same v2 with its output inverters' pMOS four times wider
(MOIP1/MOIP2 1.68 → 6.72 µm, switching level up) measured memory −27 µV and 168.4 µV at ff/85,
CM 2.5 V (se 6.7 µV), where the model says 168.0 µV. Two cures for the next revision, then: a
sizer constraint that keeps v_top below the output inverters' switching level, or output
inverters skewed to switch only on a resolved output (their sizes are fixed in
`sizes::add_outstage` today); with either, the DT's noise margin can come back to its model
error without the memory.

What the sizer does with these margins (`make size`): it sizes the **ST** (Win 48 / tail 3 × 0.5 /
Wn 2 / Wp 2 / MCAP 4 µm; binding row noise, 10.7 % predicted margin) and writes it; ngspice at
every CI point: delay 1.005 / 1.248 / 1.320 ns at tt/27, ss/85, snfp/85 (old ST 1.112 / 1.372 /
1.455), energy 2.60 / 2.73 pJ at tt/27, ff/85 (old 3.25 / 3.40), noise 119.0 µV at tt/27 (CM
1.65 V) and 157.1 / 174.5 / 169.2 µV at ss / fnsp / ff 85 °C, CM 2.5 V (model +5.4 / +0.4 /
+5.5 %), kickback 530 / 543 mV, offset 2.43 mV (40 seeds) and 2.69 / 2.72 / 2.69 mV (500 seeds,
tt_mm/27, ss_mm/85, ff_mm/0). It cannot hold the **DT**'s noise with 17 % (closest: tail 4 × 1.0, WR 2,
Wp 6, MCAP 2 µm, near the old DT), so the DT keeps its drawn sizes, which CI judges; nor the
**DTC** (noise at CM 2.5 V, kickback; `docs/dtc-feasibility.md`). A margin is re-derived with the
model and new measurements, never to pass a test.

**The redesigned DTC's margins (2026-12-17).** First (00:57) from the self-timed redesign: delay
10 %, noise 15 %, energy 25 %; kickback and offset 10 %. Re-derived after this revision (the latch
tail on CLKB, the noise window t_a and the reset's memory, section 6a), model − ngspice on the
designs the sizer can now make (Msw 20, Mc 2–3 µm): delay at 1 mV −1.5 … +6.3 % on the study's 23
points and −0.8 … +2.3 % at the final DTC's nine CI points (the sizer's first design, with its fast
clock buffer, +9.4 %); noise −9.4 … +10.9 % on the study's sixteen designs, +1.9 / +5.3 % at the
final DTC's CI points, −1.4 … +5.1 % on its single changes, −14.3 / −11.6 % on the sizer's own
design (ss/85, fnsp/85; section 12); energy −14 … −17 % (section 8). The largest optimistic errors
are then delay 1.5 %, noise 14.3 %, energy 17 %: the margins stay delay 10 %, noise 15 %, energy
25 %;
kickback and offset were not measured on the redesign and keep 10 %. Designs outside the checked
range are kept out by the DTC's grid (section 12), not by a margin: Msw 4 / Mc 8 µm measured
1.529 ns at ss/85 against 1.335 ns predicted (−12.7 %), Msw 16 µm 187.8 µV against 165.0 µV
(−12.1 %).

The cost is energy plus a penalty per violated row; a coordinate descent over the grids runs at
the contexts that bind the current design, and any context that fails the full check joins
them. Energy is minimised first, area breaks ties.

Speed (`make bench-sizer`). Two shortcuts that change no decision of the search (the printed
sizes and figures are identical to the last digit, checked on all three topologies):
- a candidate is dropped as soon as the contexts evaluated so far put its cost at or above the
  best one (the cost only grows as contexts are added, and the area is added last); the context
  that dropped the previous candidate is tried first;
- the parts of a model that depend on a few knobs (the latch stage, the clock buffer, the tail's
  common-source slew, the kickback, the node capacitances, the control pair's extras, the area)
  are remembered per corner, temperature (and CM where it matters) and those knobs
  (`model::cached`), keyed by name, never by the device table.
Measured 2026-12-16 with 8 ngspice runs in the background: `size --topology all --dry-run`
0.58 s (before 2.8-4.4 s); one ngspice design point (tb_delay short form) 10.0 s. The machine
gives about 2 cores of CPU, whatever `nproc` says, and its speed varies: after the model revision
of section 13 (body effect, the tail's bias by regula falsi in the log domain, the latch's finish
by Newton) the same command measured 0.86-1.5 s of user time (median 0.95 s), the code before
that revision 0.64-1.28 s on the same machine at the same hour. Under a second is borderline.

## 13. Against ngspice: the clock edge, the input stage's start, the latch's finish {#edge}

Measured with `scripts/compare_predict.tcl` (schematic, tb_delay full sweep 1–100 mV at CM 1.3 /
1.9 / 2.5 V, tb_noise at CM 1.65 V). The phase model of sections 3–5 alone was optimistic at
every corner (ST −23…−40 %, DT −18…−34 %, DTC −6…−31 %). A first fix lumped the gap as
t_edge = k_edge · t_buf with k_edge fitted per topology (ST 3.44, DT 2.32, DTC 1.32); it held
for the sizes it was fitted on and failed as soon as the sizer re-sized ST and DT (+10…+33 %:
the lumped term did not follow the integration capacitor and the tail). It is gone. Revised
2026-12-16 from probes of the three cells at tt/27 °C, 1 mV, after a real previous decision:

| at CM 1.9 V, after CLK 50 % | ngspice ST / DT / DTC | model before | model now |
| --- | --- | --- | --- |
| CLKB 50 % | 49 / 74 / 74 ps | – | 45 / 79 / 79 ps |
| CLKI 50 % | 155 / 175 / 208 ps | 94 / 112 / 122 ps | 142 / 189 / 227 ps |
| CLKI edge (10–90 % × 1.25) | 196 / 169 / 264 ps | – | 195 / 138 / 245 ps |
| tail node at the edge → settled (DT) | 1.59 V → 0.83 V | 1.2 V → 0.94 V | 1.50 V → 0.80 V |
| tail current, settled (DT) | 496 µA | 638 µA | 525 µA |
| fn/X start (straight-line back to 3.3 V) | 278 / 294 / – ps | – | 247 / 288 / 355 ps |

What the model now has, each from a measured mechanism, no per-topology constant:

- **Body effect** (`dev::dvth_body`): the device tables now hold Vth at |Vsb| = 1 and 2 V
  (`bench/char_devices.sp`; nfet L 0.5 at tt/27: 0.84 → 1.04 → 1.18 V). The pair's sources sit
  at the tail node, so its threshold rises by 0.17 V at CM 1.9 V; the pair's op is read at its
  effective Vgs.
- **The tail from triode to saturation** (`dev::id_vds`): Isat·tanh(Vds/(Isat·Ron)); at
  Vds = 0.8 V the clocked tail is not saturated (the earlier min(Isat, Vds/Ron) was 30 % high).
- **Finger-aware junctions** (`dev::cdb` with nf): a 10-finger pair has half the drain junction
  of a one-finger device; the pair's drain capacitance was 8 fF too high (fn 38.5 → 30.3 fF,
  ngspice's slope says 26 fF).
- **The clock buffer on a ramp** (`model::clkbuf`): each stage reaches 50 % at
  t_step + ramp_k·T_in after its input (t_step = C·VDD/2/I of the pulling device, the
  alpha-power ramp law) and gives an edge T_out = slope_k·C·VDD/I; ramp_k 0.35 and slope_k 1.4
  from the six stage delays and edges in the table (the benches' CLK edge 50 ps into the first).
- **The input stage's start** (`model::t_start`): the tail's current follows CLKI's ramp, and
  in reset the pair's common source floats up to about Vcm − 0.4 V (the table's lowest Vgs); the
  tail first removes that
  node's charge (source junctions with the fingers, the pair's gate–source overlaps, the tail's
  drain, wiring, over the swing; plus the pair's inversion charge above its weak-inversion gate
  capacitance). The drains' full-current discharge starts at t_ramp_end + (Qs − Q_ramp)/I_tail.
- **Reset charge injection** (`model::q_reset_inject`): the reset pMOS turning off put fn, X and
  the ST's outputs 0.15–0.19 V above VDD; that charge (overlap·VDD + half the channel) is
  removed first.
- **The DT/DTC latch finishes on a rising common mode** (`model::tlatch_rising`): the latch tail
  keeps charging both outputs while they regenerate, so the winner crosses VDD/2 at a difference
  of about 0.7 V, not 1.65 V (measured: the common mode rises from 0.8 to 1.25 V).
- **The ST's latch where its regeneration starts**: the pMOS at |Vgs| = |Vthp| (the outputs have
  fallen by |Vthp|: that ends t0), not at VDD/2; M3/M4 with their sources on X, which has come
  down to about the tail node, body-affected. Measured τ of the re-sized ST (50 → 400 mV of
  output difference, tt/27): 127 / 96 / 104 ps at CM 1.3 / 1.9 / 2.5 V; model 80 / 82 / 98 ps
  (it was 48 / 49 / 54 ps with the pMOS at VDD/2).

Seen and **not** modelled: the ST's outputs' common mode also falls while they regenerate (the
DT's rise mirrored; measured 3.0 → 2.0 V at CM 1.9 V). Modelled with the DT's rule
(`model::tlatch_rising`, the pMOS sourcing I1 at most VDD/2 away) it overshoots to −16…−33 %,
since the measured level (2.0 V) is well above that rule's; without it the ST model is
pessimistic by up to +11 %, which errs on the safe side for sizing.

Error of the delay (model − ngspice, %, every overdrive 1–100 mV, both polarities averaged,
CM 1.3 / 1.9 / 2.5 V; ss/85 and snfp/85: 1 mV only), points outside ±15 % in brackets. "k_edge":
the lumped model on the sizes it was fitted to; "now": this model on the cells as re-sized by it
(ST Win 48 / tail 4 × 0.5 / Wn 4 / Wp 4 / MCAP 8 µm; DT Win 48 / tail 4 × 1.0 / WR 3 / Wn 1 /
Wp 6 / MCAP 2 µm; DTC unchanged), measured 2026-12-16:

| topology | tt/27 | tt/85 | ff/0 | ss/0 | ss/85 | fnsp/85 | snfp/85 |
| --- | --- | --- | --- | --- | --- | --- | --- |
| ST, k_edge | +10.1…+28.9 (15/21) | +6.8…+24.2 (12/21) | +11.6…+32.0 (16/21) | +13.0…+31.6 (19/21) | +6.7…+16.1 (1/3) | +15.7…+31.7 (21/21) | −0.6…+9.4 (0/3) |
| ST, now | −16.1…−2.1 (1/21) | −20.2…−5.8 (11/21) | −16.2…−1.4 (1/21) | −11.4…+1.6 (0/21) | −13.1…−4.9 (0/3) | −19.4…−2.6 (6/21) | −15.7…−8.5 (1/3) |
| DT, k_edge | +10.8…+28.6 (17/21) | +9.0…+26.5 (17/21) | +9.8…+29.0 (16/21) | +14.9…+33.3 (20/21) | +17.8…+26.2 (3/3) | +7.4…+22.6 (9/21) | +16.8…+32.6 (3/3) |
| DT, now | −12.6…−4.7 (0/21) | −16.6…−8.0 (2/21) | −14.5…−5.2 (0/21) | −5.0…−0.4 (0/21) | −10.0…−6.5 (0/3) | −22.8…−12.5 (16/21) | −8.7…−3.7 (0/3) |
| DTC, k_edge | −7.3…+3.3 (0/21) | −11.4…+0.3 (0/21) | −8.8…+2.8 (0/21) | −1.5…+10.0 (0/21) | −1.9…+1.6 (0/3) | −16.6…−0.6 (1/21) | −2.6…+0.3 (0/3) |
| DTC, now | −3.3…+12.9 (0/21) | −7.6…+7.0 (0/21) | −3.2…+10.7 (0/21) | +1.9…+25.0 (10/21) | −5.9…+6.1 (0/3) | −14.6…+1.4 (0/21) | −4.7…+7.5 (0/3) |

In all: 170 of 333 points outside the band with k_edge (on the sizes it was fitted on; on the
re-sized cells it was +10…+33 % at every CI point), 48 now. The k_edge model erred by the sizes;
the remaining error of this one follows the temperature and the skew corner:
- hot and fast-n/slow-p, the ST and DT model is fast: ST −20 % at tt/85 (50–100 mV), DT −23 % at
  fnsp/85 (all overdrives, CM 2.5 V). A first probe of the re-sized DT (1 mV): CLKI 50 % and fn's
  start agree (fnsp/85, CM 2.5 V: 251 / about 405 ps measured, 273 / 386 ps model), but fn then
  falls at 7.3 V/ns where the model's I1/Cfn says 8.2 V/ns (tt/27, CM 1.9 V: 6.6 against
  7.6 V/ns). At fn = 2.8 V the winner carries 286 µA (model 327) of a 610 µA tail (model 654;
  tt/27, CM 1.9 V: 259 of 545 µA, model 300 of 600): the tail under the re-sized 4 × 1.0 µm
  device is 7–10 % high and the pair another 5 % (part of the tail current still charges the
  common source). That is about half of the −23 %; the rest is not found yet;
- the DTC at ss/0 °C, CM 1.3 V is slow, +17…+25 %;
- the input stage's reset level: measured 1.11 / 1.60 / 2.10 V at CM 1.3 / 1.9 / 2.5 V (DT,
  tt/27), where the pair's Vgs less its body effect is about zero, against the model's Vcm − 0.4 V.
  Modelling it moved the ST at snfp/85, CM 1.3 V from −15.7 to −13.9 % and the DTC at CM 1.3 V
  the other way (+17 % at tt/27), and it changed the sizer's choice (ST Wn 6 / Wp 2, DT Wp 8),
  which would have needed another 80-minute re-simulation: left for the next revision.

At the 33 CI points (`make band-ci`), before the ST's turn-on level below: 32 within the band,
the ST at snfp/85, CM 1.3 V, 1 mV −15.7 % (model 1.226 ns, ngspice 1.455 ns).

**The ST's first phase ends lower than Vthn below VDD** (revised 2026-12-16, second probe). The
phase model let the outputs start to fall when X had fallen by Vthn. Probed (ST at Win 48 / tail
4 × 0.5 / Wn 4 / Wp 4 / MCAP 8 µm, 1 mV, cycle 2), X when the falling output has left VDD by 0.1 V:

| corner/temp, CM | X measured | VDD − Vthn | model X at M3's turn-on (with body effect) |
| --- | --- | --- | --- |
| tt/27, 1.3 / 1.9 / 2.5 V | 1.95 / 1.93 / 1.92 V | 2.46 V | 2.10 V |
| snfp/85, 1.3 / 1.9 / 2.5 V | 1.92 / 1.89 / 1.88 V | 2.42 V | 2.06 V |
| snfp/0, snfp/27, ss/0, ss/85, tt/85 (CM 1.3 V); fnsp/85 (1.9 V) | 1.86…2.05 V | | |

M3/M4 stand on X with their body at VSS: at Vsb ≈ 2 V their threshold is 0.35 V higher. The
first phase therefore swings V_a = Vthn + ΔVth,body(X) (section 5) on Cx: 1.20 V against
Vthn = 0.84 V at tt/27, 1.24 against 0.88 V at snfp/85. Measured at snfp/85, CM 1.3 V: X reaches VDD − Vthn at 690 ps and the output
leaves VDD at 896 ps (model before: 606 ps to the end of phase a). The same V_a raises the gain
to the latch (ΔV0) and so lowers the modelled noise by 9 %; the ST's noise factor was re-fitted at
its one point (tt/27, CM 1.65 V, 110.8 µV measured): 0.833 → 0.941.

Delay after it, before the second revision below (model against ngspice, 1 mV;
`tests/cases/sizer/probe_st_turn_on.txt` holds these as tcltests): tt/27 −2.7 / +0.8 / +2.3 % at CM 1.3 / 1.9 / 2.5 V; snfp/85 −7.4 / −6.0 /
−4.0 %; ss/85 −4.8 / −3.1 / −0.3 %; snfp/0 +1.6 %, snfp/27 −1.8 %, ss/0 +3.2 %, tt/85 −7.3 %
(CM 1.3 V); fnsp/85 −0.4 % (CM 1.9 V). At 100 mV, where the ST was −20 % at tt/85: tt/85 −12.0 /
−13.5 / −16.1 %, fnsp/85 −14.6 % (CM 2.5 V), tt/0 −6.0 % (CM 1.9 V): the ST's large-overdrive
end is still fast by up to 16 % hot (the ST rows of the table above are from before this change;
the full sweep was not re-run). Noise at CM 1.65 V: tt/27 110.7 against 110.8 µV, ss/85 130.5
against 120.7 µV (+8.1 %).

**Second revision, the same day: what the DT and DTC probes found.**
- *The device tables lacked the cells' diffusion squares* (section 1): with nrd = nrs = 0.29/W, as
  every device of the cells has, the clocked tails' current at Vds = 0.3 V fell 12 % in the model
  (ngspice 466 µA for a 4 × 0.5 µm tail at tt/27; model 524 µA before, 496 µA now).
- *The DT/DTC latch tail is not saturated* (section 3, I2): 278 µA in the model against 270 µA
  measured at fnsp/85 (it was 439 µA); the latch's gm, the MR release level and t_b follow.
  Probed at fnsp/85, CM 2.5 V: the regeneration's τ is 80 ps (the latch pMOS at 131 µA each,
  gm 272 µS), the model's was 63 ps.
- *The DTC's fn capacitance* (section 4): 49 → 41 fF.
- The noise factors re-fitted at their one point (section 6).

Delay, model against ngspice, over the whole grid (`make band-full`: the full sweep 1–100 mV,
both polarities averaged, CM 1.3 / 1.9 / 2.5 V, every corner and temperature; schematic, the
cells of 2026-12-16; 945 points), min…max in %, points outside ±15 % of 21 in brackets (the
landed cells on the present CM grid from 0.8 V: `docs/band-full.txt`):

| topology | tt/0 | tt/27 | tt/85 | ff/0 | ff/27 | ff/85 | ss/0 | ss/27 | ss/85 | fnsp/0 | fnsp/27 | fnsp/85 | snfp/0 | snfp/27 | snfp/85 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ST | −8.0…+6.3 (0) | −10.4…+4.1 (0) | −14.6…+0.2 (0) | −10.7…+4.8 (0) | −12.9…+2.5 (0) | −16.4…−0.7 (1) | −5.5…+12.3 (0) | −8.1…+5.9 (0) | −12.8…+1.2 (0) | −7.4…+8.7 (0) | −9.6…+6.7 (0) | −13.2…+3.4 (0) | −8.6…+10.9 (0) | −11.0…+4.3 (0) | −15.9…−2.4 (1) |
| DT | −0.3…+6.6 (0) | −2.8…+4.7 (0) | −7.1…+2.0 (0) | −4.7…+4.1 (0) | −7.1…+2.4 (0) | −9.8…−0.1 (0) | +4.3…+10.3 (0) | +1.6…+6.9 (0) | −3.5…+4.0 (0) | −8.4…+0.2 (0) | −11.3…−1.4 (0) | −16.1…−3.7 (1) | +9.1…+14.8 (0) | +6.3…+11.8 (0) | +0.7…+7.7 (0) |
| DTC | −2.2…+12.9 (0) | −4.7…+8.5 (0) | −8.4…+3.1 (0) | −4.9…+6.0 (0) | −7.0…+3.0 (0) | −11.0…−0.4 (0) | +0.3…+20.5 (5) | −2.4…+15.5 (1) | −6.7…+7.9 (0) | −7.7…+2.7 (0) | −10.7…+0.5 (0) | −15.3…−2.4 (1) | +2.4…+27.9 (11) | −0.1…+22.8 (5) | −5.2…+12.7 (0) |

26 of 945 points are outside the band (48 of the 333 points of the first table were, on seven
corner/temperatures). What is left:
- ST, DT and DTC at 100 mV, hot, CM 2.5 V: the model is fast by 15–16 % (ST ff/85 and snfp/85, DT
  and DTC fnsp/85). The large-overdrive end; not probed yet.
- The DTC at slow-n and cold corners (snfp/0, snfp/27, ss/0, ss/27), CM 1.3 V, from 5 mV up: the
  model is slow by up to 28 %. Probed at snfp/0, CM 1.3 V, 20 mV (ngspice 975 ps, model 1248 ps):
  the winner fn falls at 4.0 V/ns on 100 µA, i.e. 25 fF, where the model takes 42.8 fF; the pair's
  drain behind Msw falls only 0.37 V per volt of fn there (0.83 at 1 mV, tt/27), and the loser
  fp dips to 2.92 V only: the control pair holds it early. The charge split between fn and the
  pair's drain at larger overdrives is not modelled. Tried and left out (2026-12-16): Msw1's gate
  is fp, so the winner's drain SN follows the *loser* with the follower slope
  s = 1/(1 + dVth/dVsb) = 0.88 (snfp/0), and its charge is drawn from fn. Per side,
  C_o·a + s·C_sn·b = I_w and C_o·b + s·C_sn·a = I_l (a, b the fall rates of fn, fp). At 1 mV this
  gives a = I/(C_o + s·C_sn); once Msw2 cuts off (b would be negative) a = I_w/C_o. For the DTC
  C_o = 17.9 fF and C_sn = 24.9 fF (pair junction and overlap): s·C_sn > C_o, so the
  differential capacitance C_o − s·C_sn is negative and the cross-gated switches alone make the
  first stage regenerative. The cut-off branch then puts fn at 17.9 fF where 25–27 fF is
  measured (SN following fn at 0.37 V/V): Msw's finite gm sits between the two limits, and no
  model of it has been found yet; the model keeps the sum (pessimistic at large
  overdrive, which is the safe side for sizing).
At the 33 CI points (1 mV; noise at CM 1.65 V), `make band-ci`, in `make test`: delay
−6.7…+7.7 %, noise −0.5…+8.6 % (at tt/27 the noise is the calibration point itself, so 0 there;
ss/85 is the check: ST +8.6 %, DT +0.5 %, DTC −0.5 %).

**The sizer against its margins.** With this model no design on the knob grids holds delay 15 %
and noise 20 % under their limits at every corner, temperature and CM together, for any of the
three topologies: `size` exits 3, reports each at the closest design it found, and writes
nothing; the schematics keep the sizes the benches judge. For the ST a scan over Win 24–96, tail
3–8 × 0.5/1.0, Wn 3–6, Wp 2–8, MCAP 4–16 µm found none; for the DT, 3000 random designs on the
grids gave at best 8.7 % margin on delay and noise together (the other rows with theirs). The
present cells' model figures: ST delay 1.41 ns at snfp/0 (ngspice 1.34 ns there, 1.455 ns at
snfp/85: 3.0 % under the limit), noise 160 µV at ff/85, CM 2.5 V; DT delay 1.395 ns at snfp/85
(ngspice 1.355 ns), noise 166 µV at fnsp/85, CM 2.5 V; DTC delay 1.51 ns at snfp/85 (ngspice
1.447 ns), noise 320 µV at fnsp/85, CM 2.5 V (ngspice 311 µV: the known failure). The earlier
model put the ST and DT 15–17 % under the delay limit; the measured margin was 3–10 % all along.
What binds is the common-mode range: the pair's tail current follows the CM, so the delay row
binds at CM 1.3 V on slow-n corners and the noise row at CM 2.5 V hot (docs/dtc-feasibility.md,
mechanism 2; the same mechanism in ST and DT, less severe). Those runs of 2026-12-16 took the range
from CM 1.3 V; at the table's 0.8 V no nMOS pair holds the delay row (`docs/spec-review.md#cm_low`).

**Noise.** The model's noise (section 6) was ST +20 %, DT +28 %, DTC −19 % against the
error-probability bench at tt/27 °C, CM 1.65 V. The integration window (dvint) is placed by
thresholds only (pair leaving saturation, MR release, the control pair's take-over); the bench's
measured t_int differs by those percentages. One factor per topology (model::noise_k: ST 0.833,
DT 0.781, DTC 1.232) fitted at that one point; checked at ss/85 °C in CI (`make band-ci`):
DTC model 186.8 µV against 179.4 µV measured, +4.1 %. Not re-fitted after the 2026-12-16
revision (the window now ends where the pair under Msw leaves saturation; finger-aware
capacitances): at CM 1.65 V, tt/27 and ss/85, on the re-sized ST and DT and the DTC, the model
is −3.1…+6.1 % (ST 107.4 / 128.0 against 110.8 / 120.7 µV, DT 120.1 / 140.4 against 120.4 /
139.5 µV, DTC 166.2 / 194.0 against 163.3 / 190.2 µV).
Re-fitted later that day at the same point, on the same cells, after the ST's first phase, the
latch tail and the DTC's fn capacitance were revised (each moved the raw noise by 1–10 %):
ST 0.954, DT 0.836, DTC 1.123. Check at ss/85: ST 131.1 against 120.7 µV (+8.6 %), DT 140.2
against 139.5 (+0.5 %), DTC 189.3 against 190.2 (−0.5 %); at CM 2.5 V (not in CI), tt/27: ST
125.9 against 132.9 µV (−5.3 %), DT 133.1 against 149.0 (−10.7 %), DTC 262 against 253 (+3.7 %);
fnsp/85: DTC 320 against 311 µV (+2.8 %).

**The band** (acceptance 1): delay within ±15 % at every simulated overdrive, CM, corner and
temperature; noise within ±20 %. `make band-ci` (in `make test`) checks tt/27 and ss/85 (delay at
1 mV and three CMs, noise at CM 1.65 V) and snfp/85 (delay); `make band-full` the delay over the
whole grid (outside CI: 26 of 945 points out on 2026-12-16 with the CMs from 1.3 V, 29 after the ST re-size of the same day, so it fails; on the present CM grid from 0.8 V, <!--fig:bandfull.out-->247 of <!--fig:bandfull.points-->945, `docs/band-full.txt`; docs/ci-corners.md). A point outside fails
the run.
Calibration constants are re-fitted only with a new probe and this table updated.

**The band on the final DTC (2026-12-17, a4743c9)**: pair 96/0.5 in 20 fingers (dummies 4.8/0.5),
Mtail1 11/0.5 (2 fingers), MR 2, M9/M10 1, M7/M8 4, Mtail2 5/0.5 in 2 fingers on CLKB, MCAP 3/2,
Mc 2, Msw 20/0.5 in 2 fingers (isolated p-wells), clock buffer 0.84 / 1.68 / 2 / 4 µm; the target
wiring on its nodes (`scripts/netlist.sh`), predicted with the same wiring
(`scripts/compare_predict.tcl`); ngspice runs of the CI points (netlist identical to this
schematic's); 1 mV, both polarities; noise 6 × 200 decisions, seed 101. The noise factor was fitted at
ss/85, CM 2.5 V on the pair-96 / Mtail1 10 µm study design (section 6a), not a CI point:

| CI point | predicted | ngspice | error |
| --- | --- | --- | --- |
| delay tt/27, CM 1.3 / 1.9 / 2.5 V | 1.103 / 0.964 / 0.952 ns | 1.090 / 0.942 / 0.941 ns | +1.2 / +2.3 / +1.1 % |
| delay ss/85, CM 1.3 / 1.9 / 2.5 V | 1.325 / 1.148 / 1.130 ns | 1.327 / 1.144 / 1.139 ns | −0.2 / +0.3 / −0.8 % |
| delay snfp/85, CM 1.3 / 1.9 / 2.5 V | 1.301 / 1.083 / 1.059 ns | 1.291 / 1.072 / 1.064 ns | +0.8 / +1.0 / −0.4 % |
| noise tt/27, CM 1.65 V | 115.2 µV | 109.4 µV (memory −20 µV) | +5.3 % |
| noise fnsp/85, CM 2.5 V | 168.7 µV | 165.6 µV (memory −35 µV) | +1.9 % |

Beyond the CI points: the final design at ss/85, CM 2.5 V is the study's W6 (162.9 µV, model
165.4 µV, +1.5 %); the study's 23 delay and 16 noise points are in section 4a and 6a
(`tests/cases/sizer/probe_dtc_redesign.txt`). The band table of the self-timed redesign (a26f760)
that stood here is gone with its model. The ST and DT predictions are unchanged to the last digit
by this revision (`predict --topology ST|DT` compared with the code before it); their delay CI
points re-run on this branch (tt/27, ss/85, snfp/85, CM 1.3 / 1.9 / 2.5 V, 1 mV): ST −0.4 … +8.3 %, DT +0.5 … +7.7 %, in the band.

## 14. Wiring from the layout (`--wiring`) {#wiring}

Without a layout the model puts 1 fF of wiring on each internal node. The DTC's C extraction
(`make pex`) carries 13.7 fF on fn/fp, 18.5 fF on the pair's drains SN/SP, 13.8 fF on the outputs,
47 fF on the tail node, 24 fF on CLKI and 15 fF on CLKB. `make wiring` writes these, per node role,
into `sizer/wiring_dtc.txt` (`scripts/wiring_from_pex.tcl`, `sizer/wiring.tcl`), and
`--wiring sizer/wiring_dtc.txt` puts them into the model: on fn (DT, DTC; X for ST), on the pair's
drains behind Msw (DTC: they fall with fn), on the outputs, on the common source (the charge the tail removes
first, section 13), and on CLKI/CLKB (the buffer's load, and its fan-out-4 sizing, as 1.5 fF/um of gate).
Without the option every figure is as before, to the last digit.

Roles added with the DTC redesign (2026-12-17), each a figure per net (`wiring::nets` names the
DTC's nets of each role; `scripts/wire_netlist.tcl` puts them on the simulated netlist and
`scripts/wiring_from_pex.tcl` takes each role's mean over the same nets from an extraction):
`tl` on the latch tail's node TL (its charge per cycle, section 4a), `in` on INP/INN (the
kickback's divider, section 9), `clk` on the clock pin (its drive, section 8) and `logic` on each
of the output stage's six nodes (two toggle per decision, section 8). The isolated p-wells'
junctions to the deep n-well are inside the `sn` figure. The DTC's schematic view carries
`sizer/wiring_dtc_target.txt` (fn 12, sn 16, out 10, tail 25, clki 18, clkb 6, tl 12, in 10,
clk 5, logic 5 fF), and `scripts/compare_predict.tcl` predicts a cell with the target file of its
schematic view where one exists. `sizer/wiring_dtc.txt` (the old layout's extraction) has the new
roles from `docs/layout.md`'s per-net table (in 12.18, logic 8.41 fF: SRX1/SRX2 not tabled) and
the target's tl and clk until `make wiring` extracts them again.

What it says (2026-12-16, the sizes in the schematics): with this wiring, no topology can hold the
table with the 10 % margin (`size --topology ST|DT|DTC --wiring sizer/wiring_dtc.txt --dry-run`:
exit 3; ST and DT fail on delay, the DTC on delay and noise), which agrees with the measured study
of `docs/dtc-feasibility.md`. The DTC at tt/27 °C, model with wiring against the C-extracted
netlist (which keeps the schematic's small clock buffer, where the model assumes one sized for
the wiring): delay at CM 1.3 V 1.93 ns against 2.13 ns; noise 116 / 134 / 137 µV at CM 1.3 / 1.9 /
2.5 V against 123 / 147 (CM 1.65 V) / 208 µV; energy 4.58 pJ (CM 2.5 V; 3.47 pJ before the energy
revision of section 8) against 5.72 pJ.

Two model errors that this showed: (1) the noise at cm_high was optimistic, schematic DTC at CM
2.5 V 171 µV against 253 µV measured: the pair's drain headroom under Msw
(`docs/dtc-feasibility.md` mechanism 2) is now in the model (section 6: 269 µV); (2) the energy was optimistic by about a third on every schematic (DTC 2.03 pJ against 3.19 pJ
at tt/27): revised the same day (section 8), now −13 % on the DTC and within 5 % on ST and DT.
Energy is not in the acceptance band, but the sizer minimises it.
