# Double-tail with the pMOS control pair Mc1/Mc2 (DTC) and the series switches Msw1/Msw2.
# Mc1 (gate fn) pulls fp back to VDD once fn has fallen by |Vthp|: from then on the fn/fp
# difference grows with positive feedback, time constant Cfn/gm_c, on top of the input pair's
# integration (docs/sizer-derivation.md, section DTC). Msw1/Msw2 (each in its own isolated p-well,
# body on its source) cut the loser's current. The latch stage's tail is self-timed: Mtail2 (gate
# fn) and Mtail3 (gate fp) in parallel from VDD to TL, so it conducts only once fn or fp has
# fallen below VDD - |Vthp| (dtc::latch).
namespace eval dtc {
    variable knobs {Win Lin Wtail1 Ltail WR Wn Wp Wtail2 Wcap Wc Wsw Wck}
    variable knob_source {Win {M1 W} Lin {M1 L} Wtail1 {Mtail1 W} Ltail {Mtail1 L} WR {MR1 W} Wn {M9 W} Wp {M7 W} Wtail2 {Mtail2 W}
        Wcap {MCAP1 W} Wc {Mc1 W} Wsw {Msw1 W} Wck {MCKN2 W}}
}

proc dtc::instances {d} {
    set s [dt::instances $d]
    dict with d {}
    # the latch tail: Mtail2 (gate fn) and Mtail3 (gate fp), the same width
    foreach n {Mtail2 Mtail3} { dict set s $n [sizes::dev pfet $Wtail2 0.5] }
    foreach n {Mc1 Mc2} { dict set s $n [sizes::dev pfet $Wc 0.5] }
    foreach n {Msw1 Msw2} { dict set s $n [sizes::dev nfet $Wsw 0.5] }
    # the clock buffer's second stage is a knob (CLKB drives only it)
    sizes::add_clkbuf s [clkbuf_widths $d]
    # the layout's end dummies of the input pair (D=G=S=B=VSS, in the schematic for LVS): one
    # finger of the pair's width and length each
    set nf [lindex [dict get $s M1] 2]
    foreach n {MD1 MD2} { dict set s $n [list [expr {double($Win) / $nf}] $Lin 1 1] }
    return $s
}

# Clock buffer widths {n1 p1 n2 p2}: the second stage's nMOS is the knob Wck (it drives CLKI:
# Mtail1, the precharge pMOS and the wiring); the first stage drives CLKB, which loads only the
# second stage and its wiring (fan-out 4).
proc dtc::clkbuf_widths {d} { sizes::clkbuf_widths 0.0 [model::wire_gw clkb] [dict get $d Wck] }

proc dtc::evaluate {ctx d} {
    set e [model::cached [list dtc_extra [dict get $ctx corner] [dict get $ctx temp] [dict get $ctx vdd] \
        [dict get $d Wc] [dict get $d Wsw] [dict get $d Wtail2]] { extra $ctx $d }]
    dt::evaluate $ctx $d $e
}

# Gate capacitance of a pMOS whose gate is fn or fp (Mc1, Mtail2): off while the node is within
# |Vthp| of VDD, averaged over |Vgs| 0 ... VDD/2 (off below the table's 0.4 V: its value there).
proc dtc::pgate_cap {tab W vdd} {
    set h [expr {0.5 * $vdd}]
    expr {$W * (0.40 * [devtable::sat $tab pfet 0.5 cgg_w 0.40] + [dev::cgg_w_integral $tab pfet 0.5 0.40 $h 4]) / $h}
}

# What the control pair, the switches and the self-timed latch tail add to the DT model: the
# extra load on fn/fp, the control pair's gm and threshold, its mismatch coefficient.
proc dtc::extra {ctx d} {
    dict with ctx {}
    set Wc [dict get $d Wc]; set Wsw [dict get $d Wsw]; set Wt [dict get $d Wtail2]
    # on fn: Mc2's drain and Mc1's gate, Msw1's drain and Msw2's gate, Mtail2's gate; the overlaps
    # of Mc2 and Msw1 see their gates (fp) swing the other way, Mtail2's its drain TL rise while fn
    # falls; the wiring of the pair's drain behind Msw1 (it falls with fn; with the isolated
    # p-well's junction to the deep n-well). Mc1's and Mtail2's gates are off while fn is within
    # |Vthp| of VDD (dtc::pgate_cap). Msw2's channel is not charged: its source SP follows its
    # gate fn one threshold down (measured, tt/27, CM 1.3 V: the pair's drain falls 0.83 V per
    # volt of fn with Msw's body at VSS; 0.97 V per volt with it on its source, 2026-12-17), so
    # only its overlaps count.
    set cfn_add [expr {[dev::cdb $tab pfet 0.5 $Wc] + [pgate_cap $tab $Wc $vdd] + [pgate_cap $tab $Wt $vdd] \
        + [dev::cdb $tab nfet 0.5 $Wsw [sizes::fingers $Wsw 0 nfet 0.5]] \
        + 2.0 * ([dev::cgd pfet $Wc] + [dev::cgd nfet $Wsw] + [dev::cgd pfet $Wt]) + [model::wire sn]}]
    set vthp [dev::vth $tab pfet 0.5]
    # gm of a control transistor over its active window, |Vgs| from |Vthp| to about VDD/2
    set gm_c [dict get [dev::op $tab pfet 0.5 $Wc [expr {0.5 * ($vthp + 0.5 * $vdd)}]] gm]
    dict create topo DTC cfn_add $cfn_add Wc $Wc gm_c $gm_c vthp_c $vthp avt_c [dict get $tab pfet avt]
}

# The level of the pair's drain below Msw's gate that the noise window takes (dt::evaluate,
# v_sat): Msw's threshold at Vsb = 0. Its body is on its source (an isolated p-well), so no body
# effect; with the body at VSS its threshold rose by dev::dvth_body at Vsb = the pair's drain,
# 0.2-0.35 V at CM 2.5 V, and the pair left saturation that much earlier. (Measured while fn and
# SN fall together, tt/27: fn - SN = 0.98 / 1.05 V at CM 1.3 / 2.5 V, Msw carrying fn's share of
# the pair's current; the noise window ends later than that level says: the pair goes on
# integrating for a while after it leaves saturation. docs/sizer-derivation.md section 6.)
proc dtc::vth_sw {tab} { dev::vth $tab nfet 0.5 }

# The latch tail's current with fn at v1 and fp at v2 and the outputs at v_out: Mtail2 and
# Mtail3 at |Vgs| = VDD - v1 and VDD - v2 (dt::latch_tail).
proc dtc::tail_current {tab vdd Wt Wp v1 v2 v_out} {
    lindex [dt::latch_tail $tab $vdd [list [list $Wt [expr {$vdd - $v1}]] [list $Wt [expr {$vdd - $v2}]]] $Wp $v_out] 0
}

# MR's current less half the latch tail's with both nodes at v (dtc::latch: zero at v_rel).
proc dtc::ReleaseExcess {tab vdd Wt Wp WR vthn v} {
    expr {0.5 * [tail_current $tab $vdd $Wt $Wp $v $v $vthn] - [dev::id $tab nfet 0.5 $WR $v]}
}

# The DTC's latch stage with its self-timed tail: {i2 v_rel gmr gm_latch v_top q_cb tb}.
# - v_rel: fn and fp fall together (1 mV) at iw/cfn; MR1 releases OUTP when its current, at its
#   gate fn, falls to half the latch tail's, whose gates fn and fp stand at the same level:
#   WR*id(v_rel) = I2(v_rel, v_rel)/2. (With the tail gated by CLKB, I2 did not depend on fn.)
# - t_b: the output charges to Vthn at I2/2 while fn keeps falling at iw/cfn and fp, the loser,
#   stays about v_rel (measured, tt/27, CM 1.3 / 2.5 V: fp bottoms out at 1.43 / 1.52 V, v_rel
#   1.52 V): I2 with fn midway along t_b, a few fixed-point steps.
# - q_cb: the crowbar charge until the release: the tail conducts once fn and fp are below
#   VDD - |Vthp| (the table's 0.4 V of |Vgs|), its current I2 with the outputs held low by MR
#   (dt::latch_tail_held, MR's gate at the node's level) while the nodes fall from there to
#   v_rel: q_cb = cfn/iw * integral of I2_held(v) dv.
proc dtc::latch {ctx d vthn cfn clout iw} {
    dict with ctx {}
    set Wt [dict get $d Wtail2]; set Wp [dict get $d Wp]; set WR [dict get $d WR]
    set lo 0.40; set hi [expr {$vdd - 0.40}]
    set f [list dtc::ReleaseExcess $tab $vdd $Wt $Wp $WR $vthn]
    set v_rel [model::regula_falsi $f $lo $hi [{*}$f $lo] [{*}$f $hi] 1e-3]
    set gmr [dict get [dev::op $tab nfet 0.5 $WR $v_rel] gm]
    set i2 [tail_current $tab $vdd $Wt $Wp $v_rel $v_rel $vthn]
    set tb [expr {$clout * $vthn / (0.5 * $i2)}]
    for {set k 0} {$k < 3} {incr k} {
        set vw [expr {max(0.0, $v_rel - 0.5 * $tb * $iw / $cfn)}]
        set i2 [tail_current $tab $vdd $Wt $Wp $vw $v_rel $vthn]
        set tb [expr {$clout * $vthn / (0.5 * $i2)}]
    }
    set tails [list [list $Wt [expr {$vdd - $vw}]] [list $Wt [expr {$vdd - $v_rel}]]]
    set vgp [lindex [dt::latch_tail $tab $vdd $tails $Wp $vthn] 1]
    lassign [dt::regeneration $tab $vdd $d $vthn $i2 $vgp] v_top gm_latch
    # the crowbar until the release (midpoint rule, 6 steps over the nodes' fall)
    set n 6; set q 0.0
    set span [expr {max(0.0, $hi - $v_rel)}]
    for {set k 0} {$k < $n} {incr k} {
        set v [expr {$v_rel + ($k + 0.5) * $span / $n}]
        set tails [list [list $Wt [expr {$vdd - $v}]] [list $Wt [expr {$vdd - $v}]]]
        set q [expr {$q + [dt::latch_tail_held $tab $vdd $tails $Wp $WR $v] * $span / $n}]
    }
    list $i2 $v_rel $gmr $gm_latch $v_top [expr {$q * $cfn / $iw}] $tb
}

# Charge per cycle on the latch tail's node TL: in reset both tail devices are off and TL sinks
# through the latch pMOS into the outputs (held at 0) until those leave conduction, at |Vthp|
# plus their body effect above the outputs (a few fixed-point steps; measured 1.17 / 1.18 V at
# tt/27, CM 1.3 / 2.5 V); in evaluation it is pulled back to VDD. C_TL: the tail devices' drains,
# the latch pMOS's sources and the wiring (role tl).
proc dtc::q_tl {ctx d} {
    dict with ctx {}
    set Wt [dict get $d Wtail2]; set Wp [dict get $d Wp]
    set ctl [expr {2.0 * [dev::cdb $tab pfet 0.5 $Wt] + 2.0 * [dev::cdb $tab pfet 0.5 $Wp 1 s] + [model::wire tl]}]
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
