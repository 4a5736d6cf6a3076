# Double-tail with the pMOS control pair Mc1/Mc2 (DTC) and the series switches Msw1/Msw2.
# Mc1 (gate fn) pulls fp back to VDD once fn has fallen by |Vthp|: from then on the fn/fp
# difference grows with positive feedback, time constant Cfn/gm_c, on top of the input pair's
# integration (docs/sizer-derivation.md, section DTC). Msw1/Msw2 (each in its own isolated p-well,
# body on its source) cut the loser's current. The latch stage's tail is the DT's: one Mtail2 (in
# two fingers, split over the latch tier's halves) gated by CLKB (dt::latch). A self-timed variant
# (Mtail2 gated by fn, Mtail3 by fp) was modelled and measured slower at equal energy, and dropped.
namespace eval dtc {
    variable knobs {Win Lin Wtail1 Ltail WR Wn Wp Wtail2 Wcap Wc Wsw Wck}
    variable knob_source {Win {M1 W} Lin {M1 L} Wtail1 {Mtail1 W} Ltail {Mtail1 L} WR {MR1 W} Wn {M9 W} Wp {M7 W} Wtail2 {Mtail2 W}
        Wcap {MCAP1 W} Wc {Mc1 W} Wsw {Msw1 W} Wck {MCKN2 W}}
}

proc dtc::instances {d} {
    set s [dt::instances $d]
    dict with d {}
    # the latch tail Mtail2 (gate CLKB) in an even number of fingers: its halves sit on the two
    # sides of the latch tier
    dict set s Mtail2 [sizes::dev pfet $Wtail2 0.5 1]
    foreach n {Mc1 Mc2} { dict set s $n [sizes::dev pfet $Wc 0.5] }
    foreach n {Msw1 Msw2} { dict set s $n [sizes::dev nfet $Wsw 0.5] }
    # the clock buffer: the second stage is the knob Wck, the first fan-out 4 of CLKB's load
    # (docs/sizer-derivation.md section 4a: the hand-drawn cells' 0.84 um first stage)
    sizes::add_clkbuf s [clkbuf_widths $d]
    # the layout's end dummies of the input pair (D=G=S=B=VSS, in the schematic for LVS): one
    # finger of the pair's width and length each
    set nf [lindex [dict get $s M1] 2]
    foreach n {MD1 MD2} { dict set s $n [list [expr {double($Win) / $nf}] $Lin 1 1] }
    return $s
}

# Clock buffer widths {n1 p1 n2 p2}: the second stage's nMOS is the knob Wck (it drives CLKI:
# Mtail1, the precharge pMOS and the wiring); the first stage drives CLKB: the latch tail Mtail2,
# the second stage and the wiring (fan-out 4, as the DT's: dt::clkbuf_loads).
proc dtc::clkbuf_widths {d} { sizes::clkbuf_widths 0.0 [lindex [dt::clkbuf_loads $d] 1] [dict get $d Wck] }

proc dtc::evaluate {ctx d} {
    set e [model::cached [list dtc_extra [dict get $ctx corner] [dict get $ctx temp] [dict get $ctx vdd] \
        [dict get $d Wc] [dict get $d Wsw]] { extra $ctx $d }]
    dt::evaluate $ctx $d $e
}

# Gate capacitance of a pMOS whose gate is fn or fp (Mc1): off while the node is within |Vthp|
# of VDD, averaged over |Vgs| 0 ... VDD/2 (off below the table's 0.4 V: its value there).
proc dtc::pgate_cap {tab W vdd} {
    set h [expr {0.5 * $vdd}]
    expr {$W * (0.40 * [devtable::sat $tab pfet 0.5 cgg_w 0.40] + [dev::cgg_w_integral $tab pfet 0.5 0.40 $h 4]) / $h}
}

# What the control pair and the switches add to the DT model: the extra load on fn/fp, the
# control pair's gm and threshold, its mismatch coefficient.
proc dtc::extra {ctx d} {
    dict with ctx {}
    set Wc [dict get $d Wc]; set Wsw [dict get $d Wsw]
    # on fn: Mc2's drain and Mc1's gate, Msw1's drain and Msw2's gate; the overlaps of Mc2 and
    # Msw1 see their gates (fp) swing the other way; the wiring of the pair's drain behind Msw1
    # (it falls with fn; with the isolated p-well's junction to the deep n-well). Mc1's gate is
    # off while fn is within |Vthp| of VDD (dtc::pgate_cap). Msw2's channel is not charged: its
    # source SP follows its gate fn one threshold down (measured, tt/27, CM 1.3 V: the pair's drain
    # falls 0.83 V per volt of fn with Msw's body at VSS; 0.97 V per volt with it on its source,
    # 2026-12-17), so only its overlaps count.
    set cfn_add [expr {[dev::cdb $tab pfet 0.5 $Wc] + [pgate_cap $tab $Wc $vdd] \
        + [dev::cdb $tab nfet 0.5 $Wsw [sizes::fingers $Wsw 0 nfet 0.5]] \
        + 2.0 * ([dev::cgd pfet $Wc] + [dev::cgd nfet $Wsw]) + [model::wire sn]}]
    set vthp [dev::vth $tab pfet 0.5]
    # gm of a control transistor over its active window, |Vgs| from |Vthp| to about VDD/2
    set gm_c [dict get [dev::op $tab pfet 0.5 $Wc [expr {0.5 * ($vthp + 0.5 * $vdd)}]] gm]
    dict create topo DTC cfn_add $cfn_add Wc $Wc gm_c $gm_c vthp_c $vthp avt_c [dict get $tab pfet avt]
}

# The level of the pair's drain below Msw's gate at which the pair leaves saturation (dt::evaluate,
# v_sat; since 2026-12-17 01:30 it ends the window of the offset's gain A1 only, the noise window
# being t_a, docs/sizer-derivation.md section 6a): Msw's threshold at Vsb = 0. Its body is on its source (an isolated p-well), so no body
# effect; with the body at VSS its threshold rose by dev::dvth_body at Vsb = the pair's drain,
# 0.2-0.35 V at CM 2.5 V, and the pair left saturation that much earlier. (Measured while fn and
# SN fall together, tt/27: fn - SN = 0.98 / 1.05 V at CM 1.3 / 2.5 V, Msw carrying fn's share of
# the pair's current; the noise window ends later than that level says: the pair goes on
# integrating for a while after it leaves saturation. docs/sizer-derivation.md section 6.)
proc dtc::vth_sw {tab} { dev::vth $tab nfet 0.5 }

# Charge per cycle on the latch tail's node TL: in reset Mtail2 is off (CLKB high) and TL sinks
# through the latch pMOS into the outputs (held at 0) until those leave conduction, at |Vthp|
# plus their body effect above the outputs (a few fixed-point steps; measured 1.17 / 1.18 V at
# tt/27, CM 1.3 / 2.5 V, on the self-timed variant of the same latch); in evaluation it is pulled
# back to VDD. C_TL: Mtail2's drain (its fingers), the latch pMOS's sources and the wiring (role tl).
proc dtc::q_tl {ctx d} {
    dict with ctx {}
    set Wt [dict get $d Wtail2]; set Wp [dict get $d Wp]
    set ctl [expr {[dev::cdb $tab pfet 0.5 $Wt [sizes::fingers $Wt 1 pfet 0.5]] + 2.0 * [dev::cdb $tab pfet 0.5 $Wp 1 s] + [model::wire tl]}]
    expr {$ctl * ($vdd - [tl_reset $tab $vdd])}
}

# TL's level at the end of reset (dtc::q_tl): |Vthp| plus the latch pMOS's body effect at
# |Vsb| = VDD - TL above the outputs at 0.
proc dtc::tl_reset {tab vdd} {
    set vthp [dev::vth $tab pfet 0.5]
    set v $vthp
    for {set k 0} {$k < 4} {incr k} { set v [expr {$vthp + [dev::dvth_body $tab pfet 0.5 [expr {$vdd - $v}]]}] }
    return $v
}

# The threshold's memory of the previous decision (V, input-referred, signed as the bench's
# memory_v: > 0 the cell repeats its last decision, < 0 it alternates; docs/sizer-derivation.md
# section 6a). At the end of a decision the winner's fn, both pair drains SN/SP and the common
# source sit near 0 V; in reset the 1 um precharge pMOS M3/M4 recharge fn and, through Msw and the
# pair (on while its source is low), SN/SP and the common source; the loser's SP charges only once
# the winner's fn (Msw2's gate) has come up. At the next edge the drains still differ, and the
# memory is that residue, referred: probed (ss/85 and fnsp/85, CM 2.5 V, four designs) memory =
# -(0.20...0.25) x (SN - SP) of the previous winner's side (W0: SN - SP = 0.61 mV, memory -137 uV;
# pair 96 um: 0.22 mV, -43 uV). The residue is taken to first order in the reset's length t_rec
# (dtc::reset_parts: the winner side's charge over the precharge pMOS's current) and in the
# cross-gated switches' drive r = C_sn/C_o (section 4):
#   memory = mem_0 + mem_r * (r - 2) + mem_t * (t_rec - 5.5 ns)
# fitted to the bench's memory_v on twelve designs at ss/85 C, CM 2.5 V, pair 64-112 um (+90 uV at
# 64 um, -137 uV at 112 um; within 15 uV on all twelve); checked on four designs at fnsp/85 C, CM 2.5
# V (model 22-32 uV larger in magnitude). Only the residue's (negative) memory is kept: the positive
# memory of the narrow pairs (+27 / +90 uV at 80 / 64 um) is not explained by it, and the first-order
# fit, taken to short resets (low CM, cold, fast p), would invent a large one where the bench
# measured -12 ... -35 uV (tt/27, CM 1.65 and 2.5 V; ss/85, CM 1.3 and 1.9 V). A first-order fit:
# valid near those designs (the DTC's grid keeps the pair at 64-112 um, optimise.tcl) and at the
# benches' 20 MHz clock (25 ns of reset).
namespace eval dtc {
    variable mem_0 -108.3e-6
    variable mem_r -129.9e-6
    variable mem_t -126.7e-6   ;# per ns
}
proc dtc::memory {ctx d in cfn} {
    variable mem_0; variable mem_r; variable mem_t
    lassign [reset_parts $ctx $d $in $cfn] csn co trec
    expr {min(0.0, $mem_0 + $mem_r * ($csn / $co - 2.0) + $mem_t * ($trec - 5.5e-9) * 1e9)}
}

# The reset's parts (dtc::memory): {C_sn C_o t_rec}. C_sn: the pair's drain node (the pair's
# drain junction with its fingers and overlap, Msw's source, the sn wiring); C_o = cfn - C_sn.
proc dtc::reset_parts {ctx d in cfn} {
    dict with ctx {}
    set Win [dict get $d Win]; set Lin [dict get $d Lin]; set Wsw [dict get $d Wsw]
    set csn [expr {[dev::cdb $tab nfet $Lin $Win [sizes::fingers $Win 1 nfet $Lin]] + [dev::cgd nfet $Win] \
        + [dev::cdb $tab nfet 0.5 $Wsw [sizes::fingers $Wsw 0 nfet 0.5] s] + [model::wire sn]}]
    set co [expr {max(1e-15, $cfn - $csn)}]
    set q [expr {$co * $vdd + $csn * ($vdd - [dev::vth $tab nfet 0.5]) \
        + 0.5 * [model::q_input_reset $ctx $in $Win $Lin [dict get $d Wtail1] [dict get $d Ltail]]}]
    list $csn $co [expr {$q / [dev::id $tab pfet 0.5 1.0 $vdd]}]
}

# Difference between fn and fp after time t. rate: the input pair's dV/dt difference (gm1*dvin/Cfn).
# DT (no extra): linear. DTC: linear until fn has fallen by |Vthp| (t_c = Cfn*|Vthp|/I1), then
# dv/dt = rate + v*gm_c/Cfn, so v(t) = v_c*e^x + rate*tau*(e^x - 1), x = (t - t_c)/tau, tau = Cfn/gm_c.
proc dtc::fn_difference {rate t cfn i1 extra} {
    if {![dict exists $extra gm_c]} { return [expr {$rate * $t}] }
    set tc [expr {$cfn * [dict get $extra vthp_c] / $i1}]
    if {$t <= $tc} { return [expr {$rate * $t}] }
    set tau [expr {$cfn / [dict get $extra gm_c]}]
    set x [expr {min(50.0, ($t - $tc) / $tau)}]
    expr {$rate * $tc * exp($x) + $rate * $tau * (exp($x) - 1.0)}
}
