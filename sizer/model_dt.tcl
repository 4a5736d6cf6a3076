# Conventional double-tail comparator (DT) and, with the control pair, DTC (sizer/model_dtc.tcl).
# Evaluation (CLK high): fn/fp fall from VDD at I1/Cfn each, an input-dependent difference builds
# up; MR1/MR2 release the outputs when fn/fp fall to v_rel; the outputs then charge from the latch
# tail to Vthn of M9/M10 (t0 ends); regeneration follows. docs/sizer-derivation.md gives each step.
namespace eval dt {
    variable knobs {Win Lin Wtail1 Ltail WR Wn Wp Wtail2 Wcap}
    variable knob_source {Win {M1 W} Lin {M1 L} Wtail1 {Mtail1 W} Ltail {Mtail1 L} WR {MR1 W} Wn {M9 W} Wp {M7 W} Wtail2 {Mtail2 W}
        Wcap {MCAP1 W}}
}

# Instance sizes {name {W L nf m}} from a design's knobs: the one map from knobs to the schematic.
proc dt::instances {d} {
    dict with d {}
    set pair [sizes::dev nfet $Win $Lin 1]
    set s [dict create M1 $pair M2 $pair Mtail1 [sizes::dev nfet $Wtail1 $Ltail] M3 {1 0.5 1 1} M4 {1 0.5 1 1} \
        MR1 [sizes::dev nfet $WR 0.5] MR2 [sizes::dev nfet $WR 0.5] Mtail2 [sizes::dev pfet $Wtail2 0.5] \
        M7 [sizes::dev pfet $Wp 0.5] M8 [sizes::dev pfet $Wp 0.5] M9 [sizes::dev nfet $Wn 0.5] M10 [sizes::dev nfet $Wn 0.5]]
    sizes::add_intcap s $Wcap
    sizes::add_clkbuf s [clkbuf_widths $d]
    sizes::add_outstage s
}

# Clock buffer loads as gate width (um): CLKI drives Mtail1, M3, M4; CLKB drives Mtail2; each
# with its wiring. The buffer's widths follow (fan-out 4, sizes::clkbuf_widths).
proc dt::clkbuf_loads {d} {
    list [expr {[dict get $d Wtail1] + 2.0 + [model::wire_gw clki]}] [expr {[dict get $d Wtail2] + [model::wire_gw clkb]}]
}
proc dt::clkbuf_widths {d} { sizes::clkbuf_widths {*}[clkbuf_loads $d] }

# Node capacitances of the core (F).
proc dt::caps {ctx d} {
    dict with ctx {}
    dict with d {}
    # fn: M1's junction and overlap (its gate holds while fn falls), M3's, MR1's gate
    set cfn [expr {[dev::cdb $tab nfet $Lin $Win [sizes::fingers $Win 1 nfet $Lin]] + [dev::cgd nfet $Win] + [dev::cdb $tab pfet 0.5 1.0] \
        + [dev::cgd pfet 1.0] + [dev::cgg_on $tab nfet 0.5 $WR $vdd] + [model::intcap $tab $Wcap $vdd 1.2] \
        + [model::wire fn]}]
    set out [model::outstage $ctx]
    # output: junctions, the cross-coupled gates, overlaps of devices whose gates swing the
    # other way (Miller, twice), the output inverter
    set clout [expr {[dev::cdb $tab nfet 0.5 $WR] + [dev::cdb $tab nfet 0.5 $Wn] \
        + [dev::cdb $tab pfet 0.5 $Wp] + [dev::cgg_on $tab nfet 0.5 $Wn $vdd] \
        + [dev::cgg_on $tab pfet 0.5 $Wp $vdd] + 2.0 * ([dev::cgd nfet $WR] + [dev::cgd nfet $Wn] + [dev::cgd pfet $Wp]) \
        + [dict get $out cin] + [model::wire out] + $cload}]
    dict create cfn $cfn clout $clout
}

# The latch stage's currents and gains: {i2 v_rel gmr gm_latch v_top i2_cb}. i2: the latch tail current
# where the regeneration starts (model::latch_tail: Mtail2 in series with the two latch pMOS, the
# outputs at Vthn); v_rel: the fn/fp level at which MR1/MR2 release the output (their current down
# to I2/2); gmr: MR's gm there; gm_latch: the pMOS at I2/2 each at their |Vgs| there, plus the nMOS
# limited by the same current at the middle of the outputs' common-mode rise (their gates travel
# from Vthn towards v_top); v_top: the level towards which the outputs' common mode rises while
# they regenerate (the latch nMOS, gates at that level, sink I2/2 each; at most VDD/2;
# model::tlatch_rising).
proc dt::latch {ctx d vthn} {
    dict with ctx {}
    set tails [list [list [dict get $d Wtail2] $vdd]]
    lassign [model::cached [list latch_tail [dict get $ctx corner] $temp $vdd [dict get $d Wtail2] [dict get $d Wp]] {
        latch_tail $tab $vdd $tails [dict get $d Wp] $vthn }] i2 vgp
    set v_rel [dev::vgs_for_id $tab nfet 0.5 [dict get $d WR] [expr {0.5 * $i2}]]
    set gmr [dict get [dev::op $tab nfet 0.5 [dict get $d WR] $v_rel] gm]
    lassign [regeneration $tab $vdd $d $vthn $i2 $vgp] v_top gm_latch
    # i2_cb: the latch tail's current while MR1/MR2 still hold the outputs low (the crowbar), the
    # outputs at MR's on-resistance times I2/2 (measured, DT at tt/27: 411 uA, outputs at 0.16 V)
    set i2_cb [model::cached [list latch_tail_cb [dict get $ctx corner] $temp $vdd [dict get $d Wtail2] [dict get $d Wp] [dict get $d WR]] {
        latch_tail_held $tab $vdd $tails [dict get $d Wp] [dict get $d WR] $vdd }]
    list $i2 $v_rel $gmr $gm_latch $v_top $i2_cb
}

# The latch's regeneration on a tail current i2, the latch pMOS at |Vgs| = vgp: {v_top gm_latch}
# (dt::latch: the nMOS limited by I2/2 midway along the outputs' rise from Vthn to v_top).
proc dt::regeneration {tab vdd d vthn i2 vgp} {
    set v_top [expr {min(0.5 * $vdd, max($vthn, [dev::vgs_for_id $tab nfet 0.5 [dict get $d Wn] [expr {0.5 * $i2}]]))}]
    list $v_top [expr {[model::gm_limited $tab nfet [dict get $d Wn] [expr {0.5 * ($vthn + $v_top)}] [expr {0.5 * $i2}]] \
        + [model::gm_limited $tab pfet [dict get $d Wp] $vgp [expr {0.5 * $i2}]]}]
}

# The latch tail's current while MR1/MR2 (gates at v_mr) still hold the outputs low: the outputs
# at MR's on-resistance (scaled by its gate overdrive, as dev::isat_knee) times I2/2 (measured,
# DT at tt/27: 411 uA with the outputs at 0.16 V).
proc dt::latch_tail_held {tab vdd tails Wp WR v_mr} {
    lindex [latch_tail $tab $vdd $tails $Wp [held_level $tab $vdd $tails $Wp $WR $v_mr]] 0
}

# The level at which MR1/MR2 (gates at v_mr) hold the outputs while the latch tail is on: MR's
# on-resistance (scaled by its gate overdrive) times half the latch tail's current with the
# outputs at 0 (dt::latch_tail_held).
proc dt::held_level {tab vdd tails Wp WR v_mr} {
    set i [lindex [latch_tail $tab $vdd $tails $Wp 0.0] 0]
    set vth [dev::vth $tab nfet 0.5]
    set ron [expr {[dev::ron $tab nfet 0.5 $WR] * ($dev::ron_vgs - $vth) / max(0.05, $v_mr - $vth)}]
    expr {0.5 * $i * $ron}
}

# The latch tail's current with the outputs at v_out: the tail devices (tails: {W |Vgs|} each,
# in parallel; Mtail2 with its gate at 0, |Vgs| = VDD) are not saturated, their drain TL sits
# where they pass what the two latch pMOS take at |Vgs| = TL - v_out, their threshold raised by
# the body effect (body at VDD, |Vsb| = VDD - TL), solved for TL. Returns {i2 |Vgs| of the latch pMOS}. (Measured, DT at fnsp/85, CM
# 2.5 V, the outputs at 0.7 V: Mtail2 270 uA with TL at 2.57 V; its saturation current at |Vgs| =
# VDD is 439 uA.)
proc dt::latch_tail {tab vdd tails Wp v_out} {
    set lo [expr {$v_out + 0.40}]; set hi $vdd
    set flo [LatchTailExcess $tab $vdd $tails $Wp $v_out $lo]
    set fhi [LatchTailExcess $tab $vdd $tails $Wp $v_out $hi]
    set tl [model::regula_falsi [list dt::LatchTailExcess $tab $vdd $tails $Wp $v_out] $lo $hi $flo $fhi 1e-4]
    set vgp [expr {$tl - $v_out - [dev::dvth_body $tab pfet 0.5 [expr {$vdd - $tl}]]}]
    list [TailCurrent $tab $vdd $tails $tl] [expr {max(0.40, $vgp)}]
}

# What the tail devices pass with their drain at tl; a device below the table's lowest |Vgs|
# (0.4 V: off, its gate within a threshold of VDD) passes nothing.
proc dt::TailCurrent {tab vdd tails tl} {
    set i 0.0
    foreach t $tails {
        lassign $t W vg
        if {$vg > 0.40} { set i [expr {$i + [dev::id_vds $tab pfet 0.5 $W $vg [expr {$vdd - $tl}]]}] }
    }
    return $i
}

# What the tail devices pass at TL = tl less what the two latch pMOS take there (dt::latch_tail).
proc dt::LatchTailExcess {tab vdd tails Wp v_out tl} {
    set vgp [expr {$tl - $v_out - [dev::dvth_body $tab pfet 0.5 [expr {$vdd - $tl}]]}]
    set ip [expr {$vgp > 0.40 ? 2.0 * [dev::id $tab pfet 0.5 $Wp $vgp] : 0.0}]
    expr {[TailCurrent $tab $vdd $tails $tl] - $ip}
}

# The figures of one design at one context. extra: the DTC additions (cfn_add, gm_c, vthp_c ...)
# handed in by dtc::evaluate, empty for DT.
proc dt::evaluate {ctx d {extra {}}} {
    dict with ctx {}
    # the calibration constants are per topology: the DTC hands in its control-pair extras
    set topo [model::getdef $extra topo DT]
    # parts that depend on a few knobs only are remembered per context and those knobs
    set cxk [list [dict get $ctx corner] [dict get $ctx temp] $vdd]
    set c [model::cached [list dt_caps {*}$cxk $cload [dict filter $d key Win Lin WR Wn Wp Wcap]] { caps $ctx $d }]
    set c_out [model::outstage $ctx]
    set cfn [expr {[dict get $c cfn] + [model::getdef $extra cfn_add 0.0]}]
    set clout [dict get $c clout]
    set in [model::tail_op $ctx [dict get $d Win] [dict get $d Lin] [dict get $d Wtail1] [dict get $d Ltail]]
    set i1 [dict get $in i1]; set gm1 [dict get $in gm1]
    set vthn [dev::vth $tab nfet 0.5]
    set iwin [model::i_win $i1 [dict get $in gm_id] $dvin]
    # the latch stage, its tail Mtail2 gated by CLKB (DT and DTC alike)
    lassign [model::cached [list dt_latch {*}$cxk [dict filter $d key Wtail2 Wp WR Wn]] { latch $ctx $d $vthn }] \
        i2 v_rel gmr gm_latch v_top i2_cb
    set tb [expr {$clout * $vthn / (0.5 * $i2)}]
    # the input pair integrates while fn is above v_rel and the pair stays in saturation: its
    # drain above vcm - Vth, its threshold raised by the body effect at the tail node. DTC: the
    # drain is Msw's source, one Msw threshold below fn (isolated p-well, body on its source: no
    # body effect; dtc::vth_sw), so the pair leaves saturation that much earlier; at a high CM
    # this, not MR or the control pair, ends the window (docs/dtc-feasibility.md, mechanism 2;
    # docs/sizer-derivation.md section 6)
    set v_sat [model::cached [list v_sat $topo {*}$cxk $vcm [dict get $d Win] [dict get $d Lin] [dict get $d Wtail1] [dict get $d Ltail]] {
        set v [expr {$vcm - [dev::vth $tab nfet [dict get $d Lin]] - [dev::dvth_body $tab nfet [dict get $d Lin] [dict get $in vtail]]}]
        expr {$topo eq "DTC" ? $v + [dtc::vth_sw $tab] : $v} }]
    set v_end [expr {max($v_rel, $v_sat)}]
    # (a pair that starts out of saturation, v_sat at or above VDD, integrates next to nothing:
    # 10 mV, so that its noise comes out large, not undefined)
    set dvint [expr {max(0.01, $vdd - $v_end)}]
    # DTC: once the control pair regenerates (after fn falls by |Vthp|, time constant Cfn/gm_c)
    # the input pair's further integration no longer adds to the decision: the window ends there
    if {[dict exists $extra gm_c]} {
        set dvint [expr {min($dvint, [dict get $extra vthp_c] + [dict get $in i1] / [dict get $extra gm_c])}]
    }
    # the winner's side releases first; at large overdrive it carries most of the tail current
    # (fn starts above VDD by the reset pMOS M3's injected charge)
    set qinj [model::cached [list qinj {*}$cxk] { model::q_reset_inject $tab 1.0 $vdd }]
    set ta [expr {($cfn * ($vdd - $v_rel) + $qinj) / $iwin}]
    # difference on fn/fp: linear integration, amplified by the control pair in DTC
    set dvf_lin [expr {$gm1 * $dvin / $cfn}]
    set dvf [dtc::fn_difference $dvf_lin [expr {$ta + 0.5 * $tb}] $cfn $i1 $extra]
    set dv0 [expr {$gmr * $dvf * $tb / $clout}]
    # regeneration until the winner crosses VDD/2, the outputs' common mode rising meanwhile
    set tl [model::tlatch_rising $clout $gm_latch $dv0 $vthn $v_top $i2 $vdd]
    # the clock buffer; CLKB loads Mtail2 (and the second stage: model::clkbuf), CLKI the tail,
    # the precharge pMOS (DTC: the second stage's width is the knob Wck)
    set ns [string tolower $topo]
    set buf [model::cached [list dt_buf $topo {*}$cxk [dict filter $d key Wtail1 Ltail Wtail2 Wck]] {
        model::clkbuf $ctx [${ns}::clkbuf_widths $d] \
            [expr {[dev::cgg_on $tab pfet 0.5 [dict get $d Wtail2] $vdd] + [model::wire clkb]}] \
            [expr {[dev::cgg_on $tab nfet [dict get $d Ltail] [dict get $d Wtail1] $vdd] + [dev::cgg_on $tab pfet 0.5 2.0 $vdd] + [model::wire clki]}] }]
    # the input stage's parts: a function of the context's CM and the pair and tail sizes
    set tailk [list {*}$cxk $vcm [dict get $d Win] [dict get $d Lin] [dict get $d Wtail1] [dict get $d Ltail]]
    set tstart [model::cached [list t_start $topo {*}$tailk [dict filter $d key Wtail2 Wck]] {
        model::t_start $ctx $in [dict get $d Win] [dict get $d Lin] [dict get $d Wtail1] [dict get $d Ltail] $buf }]
    # t0: from CLKI's 50 % to the latch's turn-on
    set t0 [expr {$tstart - [dict get $buf delay] + $ta + $tb}]
    set delay [expr {$tstart + $ta + $tb + $tl}]
    # noise: input pair integrating dvint on cfn, reset kT/C of fn/fp, MR+latch referred by A1*A2
    set gm_id [dict get $in gm_id]
    set gamma [dev::gamma $tab nfet [dict get $d Lin] [dict get $in vgs]]
    set a1 [expr {$gm_id * $dvint}]
    set a2 [expr {$gmr * $tb / $clout}]
    set kt [model::kT $temp]
    # DTC: the pair's noise integrates over the time fn takes to reach the release, t_a, at I1 (the
    # swing I1*t_a/cfn), not over the swing to a saturation level: measured at CM 2.5 V, 85 C, the
    # effective window (the bench's window times (sigma_noise_analysis/sigma)^2, its memory taken
    # out as model::bench_sigma folds it in) is 0.81-1.03 t_a at ss and 0.90-1.01 t_a at fnsp on
    # sixteen designs, where cfn*dvint/I1 was 0.9-1.7 times too short and shortened with the
    # current at fnsp (docs/sizer-derivation.md section 6a)
    set dv_n [expr {$topo eq "DTC" ? [dict get $in i1] * $ta / $cfn : $dvint}]
    set a1n [expr {$gm_id * $dv_n}]
    set n2 [expr {[model::integ_noise_var $temp $gamma $gm_id $cfn $dv_n] + 2.0 * $kt / $cfn / ($a1n * $a1n) \
        + 2.0 * $gamma * $kt / $clout / pow($a1n * $a2, 2)}]
    # offset: input pair, MR pair referred by A1, latch nMOS referred by A1*A2 (kit: Vth only)
    set avn [dict get $tab nfet avt]; set avp [dict get $tab pfet avt]
    set s_in [model::pair_sigma $avn [dict get $d Win] [dict get $d Lin] 1]
    set s_r [expr {[model::pair_sigma $avn [dict get $d WR] 0.5 1] / $a1}]
    set s_l [expr {[model::pair_sigma $avn [dict get $d Wn] 0.5 1] / ($a1 * $a2)}]
    # DTC: the control pair acts as a latch on fn/fp from t_c, when the input has built up a
    # difference of (gm/Id)*|Vthp| per volt of input: its mismatch is referred by that gain
    set s_c [expr {[dict exists $extra avt_c] ? [model::pair_sigma [dict get $extra avt_c] [dict get $extra Wc] 0.5 1] \
        / ($gm_id * [dict get $extra vthp_c]) : 0.0}]
    set offset [expr {sqrt($s_in**2 + $s_r**2 + $s_l**2 + $s_c**2)}]
    # energy: fn and fp discharged (DT: both fully; DTC: the loser back from its dip), the
    # crowbar current of the latch stage, one output up, clock buffer and its loads, output
    # inverters and hold latch
    # (DTC: the loser falls with the winner until the winner's MR releases at v_rel, then the
    # control pair and the switches return it)
    set q_fnfp [expr {$cfn * $vdd + $cfn * ($topo eq "DTC" ? $vdd - $v_rel : $vdd)}]
    # crowbar: from the latch tail's turn-on until MR1/MR2 release the outputs, the latch tail
    # current I2 flows from VDD through the latch pMOS and MR1/MR2 to ground. Mtail2's gate is
    # CLKB, the buffer's first stage: it opens at CLKB's 50 % (t_clkb), with the rest of the
    # buffer, the input stage's start (model::t_start) and t_a still ahead.
    set q_crowbar [expr {$i2_cb * ($tstart + $ta - [dict get $buf t_clkb])}]
    # DTC: after the release the loser's MR still holds its output low (its gate, the loser's
    # node, comes back up), so half the latch tail current keeps flowing until the latch has
    # decided (t_b + tlatch); and the latch tail's node TL, which sank in reset, is charged back
    # (dtc::q_tl)
    if {$topo eq "DTC"} {
        set q_crowbar [expr {$q_crowbar + 0.5 * $i2 * ($tb + $tl) + [dtc::q_tl $ctx $d]}]
    }
    set q_in [model::cached [list q_in {*}$tailk] { model::q_input_reset $ctx $in [dict get $d Win] [dict get $d Lin] [dict get $d Wtail1] [dict get $d Ltail] }]
    set q [expr {$q_fnfp + $q_in + $q_crowbar + $clout * $vdd + [dict get $buf charge] + [dict get $c_out charge]}]
    # the wiring of the clock pin (driven from the same supply) and of the output stage's two
    # toggling nodes (model::outstage), where a wiring file names them
    set q [expr {$q + ([model::wire clk] + 2.0 * [model::wire logic]) * $vdd}]
    set energy [expr {$q * $vdd}]
    set kick [model::cached [list kick {*}$tailk] { model::kickback $ctx $in [dict get $d Win] [dict get $d Lin] $vthn }]
    # reset: fn/fp recharged through M3/M4 (W=1) in 5 time constants within half a period
    set treset [expr {5.0 * [dev::ron $tab pfet 0.5 1.0] * $cfn}]
    # the noise row as the bench measures it: the decision noise and, DTC, the threshold's memory
    # of the previous decision (dtc::memory), which the bench's alternating previous decisions fold
    # into its fitted sigma (model::bench_sigma)
    set noise [model::noise_cal $topo [expr {sqrt($n2)}]]
    set mem 0.0
    if {$topo eq "DTC"} {
        set mem [model::cached [list dtc_mem {*}$tailk [dict filter $d key Wsw Wc Wcap WR Wn Wp]] { dtc::memory $ctx $d $in $cfn }]
        set noise [model::bench_sigma $noise $mem]
        # the window (model and bench) needs MR to hold the outputs low until the release: held
        # above VDD/10 by a strong latch tail, the outputs' common mode has moved before the input
        # stage integrates and the bench's window collapses (measured: Mtail2 8 / MR 2 um, held at
        # 0.37 V in the model, t_int 40 ps against 240-310 ps), so that neither the model's noise
        # nor the bench's is valid: held_ratio (the held level over VDD/10) must stay at most 1,
        # a condition of the DTC's model (opt::targets; docs/sizer-derivation.md section 6a)
        set held [model::cached [list dt_held {*}$cxk [dict filter $d key Wtail2 Wp WR]] {
            held_level $tab $vdd [list [list [dict get $d Wtail2] $vdd]] [dict get $d Wp] [dict get $d WR] $vdd }]
        set valid [list held_ratio [expr {$held / (0.1 * $vdd)}]]
    } else {
        set valid {}
    }
    dict create t0 $t0 tlatch $tl delay $delay noise $noise offset $offset memory $mem \
        energy $energy {*}$kick \
        fclk [expr {1.0 / (2.0 * max($delay, $treset))}] dv0 $dv0 cfn $cfn clout $clout i1 $i1 gm_id $gm_id \
        vtail [dict get $in vtail] tbuf [dict get $buf delay] ta $ta tb $tb tstart $tstart v_sat $v_sat dvint $dvint {*}$valid
}
