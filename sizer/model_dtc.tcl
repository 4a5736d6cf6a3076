# Double-tail with the pMOS control pair Mc1/Mc2 (DTC) and the series switches Msw1/Msw2.
# Mc1 (gate fn) pulls fp back to VDD once fn has fallen by |Vthp|: from then on the fn/fp
# difference grows with positive feedback, time constant Cfn/gm_c, on top of the input pair's
# integration (docs/sizer-derivation.md, section DTC). Msw1/Msw2 cut the loser's current.
namespace eval dtc {
    variable knobs {Win Lin Wtail1 Ltail WR Wn Wp Wtail2 Wcap Wc Wsw}
    variable knob_source {Win {M1 W} Lin {M1 L} Wtail1 {Mtail1 W} Ltail {Mtail1 L} WR {MR1 W} Wn {M9 W} Wp {M7 W} Wtail2 {Mtail2 W}
        Wcap {MCAP1 W} Wc {Mc1 W} Wsw {Msw1 W}}
}

proc dtc::instances {d} {
    set s [dt::instances $d]
    dict with d {}
    foreach n {Mc1 Mc2} { dict set s $n [list $Wc 0.5 [sizes::fingers $Wc] 1] }
    foreach n {Msw1 Msw2} { dict set s $n [list $Wsw 0.5 [sizes::fingers $Wsw] 1] }
    # the layout's end dummies of the input pair (D=G=S=B=VSS, in the schematic for LVS): one
    # finger of the pair's width and length each
    set nf [sizes::fingers $Win 1]
    foreach n {MD1 MD2} { dict set s $n [list [expr {double($Win) / $nf}] $Lin 1 1] }
    return $s
}

proc dtc::evaluate {ctx d} {
    set e [model::cached [list dtc_extra [dict get $ctx corner] [dict get $ctx temp] [dict get $ctx vdd] \
        [dict get $d Wc] [dict get $d Wsw]] { extra $ctx $d }]
    dt::evaluate $ctx $d $e
}

# What the control pair and the switches add to the DT model: the extra load on fn/fp, the
# control pair's gm and threshold, its mismatch coefficient and the loser's swing.
proc dtc::extra {ctx d} {
    dict with ctx {}
    set Wc [dict get $d Wc]; set Wsw [dict get $d Wsw]
    # on fn: Mc2's drain and Mc1's gate, Msw1's drain and Msw2's gate; the overlaps of Mc2 and
    # Msw1 see their gates (fp) swing the other way; the wiring of the pair's drain behind Msw1
    # (it falls with fn). Mc1's gate is off while fn is within |Vthp| of VDD: its capacitance
    # averaged over |Vgs| 0 ... VDD/2 (off below the table's 0.4 V). Msw2's channel is not
    # charged: its source SP follows its gate fn one threshold down (measured, tt/27, CM 1.3 V:
    # the pair's drain falls 0.83 V per volt of fn), so only its overlaps count.
    set h [expr {0.5 * $vdd}]
    set cgg_c [expr {$Wc * (0.40 * [devtable::sat $tab pfet 0.5 cgg_w 0.40] + [dev::cgg_w_integral $tab pfet 0.5 0.40 $h 4]) / $h}]
    set cfn_add [expr {[dev::cdb $tab pfet 0.5 $Wc] + $cgg_c \
        + [dev::cdb $tab nfet 0.5 $Wsw] \
        + 2.0 * ([dev::cgd pfet $Wc] + [dev::cgd nfet $Wsw]) + [model::wire sn]}]
    set vthp [dev::vth $tab pfet 0.5]
    # gm of a control transistor over its active window, |Vgs| from |Vthp| to about VDD/2
    set gm_c [dict get [dev::op $tab pfet 0.5 $Wc [expr {0.5 * ($vthp + 0.5 * $vdd)}]] gm]
    set extra [dict create cfn_add $cfn_add Wc $Wc gm_c $gm_c vthp_c $vthp avt_c [dict get $tab pfet avt] \
        loser_swing $vthp]
    # loser_swing: the loser dips with the winner by about |Vthp| until the control pair takes
    # over, then returns to VDD. fn and fp end a full VDD apart, but Msw2 (gate fn) opens the
    # loser's input drain, which M2 still discharges: the pair's drains both fall, as in DT.
    return $extra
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
