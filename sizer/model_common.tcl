# Pieces shared by the three topology models (see docs/sizer-derivation.md for every equation).
# A "context" dict carries: tab (device table of one corner), temp (degC), vdd, vcm, dvin (V, the
# differential overdrive), cload (F, external load on each output, 0 inside the cell).
namespace eval model {
    variable kB 1.380649e-23
    # wiring capacitance per node role (F, sizer/wiring.tcl): without a layout, 1 fF on each
    # internal node; model::set_wiring takes an extraction's figures
    variable wire_none {fn 1.0e-15 sn 0.0 out 1.0e-15 tail 0.0 clki 0.0 clkb 0.0}
    variable wire {fn 1.0e-15 sn 0.0 out 1.0e-15 tail 0.0 clki 0.0 clkb 0.0}
    variable cgg_wire 1.5e-15 ;# F/um: wiring as gate width for the clock buffer (nfet L 0.5, on, tt)
    variable csrc 200e-15    ;# the kickback row's source capacitance
    variable dv_kick 0.1     ;# overdrive at which the differential kickback is evaluated
    variable tail_memo       ;# array: tail_op results (pure function of its key)
    variable out_memo        ;# array: outstage results per corner and temperature
    variable memo            ;# array: results of model::cached, per part and key
}

proc model::wire {role} { variable wire; dict get $wire $role }

# Wiring on the clock nets as the gate width (um) that would load the buffer alike.
proc model::wire_gw {role} { variable cgg_wire; expr {[wire $role] / $cgg_wire} }

# Take a wiring dict (wiring::read), or the schematic's default with {}; forgets every
# remembered part, since they were computed with the old wiring.
proc model::set_wiring {w} {
    variable wire; variable wire_none; variable memo; variable tail_memo; variable out_memo
    set wire [expr {[llength $w] ? $w : $wire_none}]
    array unset memo; array unset tail_memo; array unset out_memo
    array unset ::opt::memo
}

# The result of script (run in the caller) for a key that names everything it depends on: the
# optimiser revisits the same part of a design (the latch, the tail, the clock buffer) at the
# same context while it moves an unrelated knob. The key holds the context's corner, temperature
# and the like by name, never the device table itself (a table as a key would be copied to a
# string at every call).
proc model::cached {key script} {
    variable memo
    if {[info exists memo($key)]} { return $memo($key) }
    set memo($key) [uplevel 1 $script]
}

proc model::kT {temp} { variable kB; expr {$kB * ($temp + 273.15)} }

# Tail node voltage and tail current of a clocked nMOS tail under a differential pair at common
# mode vcm: the pair (2 x Win) and the tail (Wt x Lt, gate at VDD) carry the same current; a long
# tail limits the current where the common mode is high. The tail is
# modelled as min(saturation current, Vt/Ron); the pair at |Vds| = VDD/2, without body effect.
proc model::tail_op {ctx Win Lin Wt Lt} {
    variable tail_memo
    dict with ctx {}
    # the optimiser asks for the same bias many times: remember it per corner/temp/CM and sizes
    set key "$corner $temp $vcm $Win $Lin $Wt $Lt"
    if {[info exists tail_memo($key)]} { return $tail_memo($key) }
    set tail_memo($key) [TailOp $ctx $Win $Lin $Wt $Lt]
}

proc model::TailOp {ctx Win Lin Wt Lt} {
    dict with ctx {}
    set isat [dev::id $tab nfet $Lt $Wt $vdd]
    set ron [dev::ron $tab nfet $Lt $Wt]
    set lo 0.0; set hi [expr {max(0.0, $vcm - 0.40)}]
    for {set k 0} {$k < 14} {incr k} {
        set vt [expr {0.5 * ($lo + $hi)}]
        set ipair [expr {2.0 * [dev::id $tab nfet $Lin $Win [expr {max(0.40, $vcm - $vt)}]]}]
        set itail [expr {min($isat, $vt / $ron)}]
        if {$ipair > $itail} { set lo $vt } else { set hi $vt }
    }
    set vt [expr {0.5 * ($lo + $hi)}]
    set vgs [expr {max(0.40, $vcm - $vt)}]
    set half [dev::op $tab nfet $Lin $Win $vgs]
    dict create vtail $vt vgs $vgs itail [expr {2.0 * [dict get $half id]}] i1 [dict get $half id] \
        gm1 [dict get $half gm] gm_id [dict get $half gm_id] cgg_in [dict get $half cgg]
}

# Current of the winning input device at an overdrive dvin: I1*(1 + tanh(gm/Id*dvin/2)), the
# pair's large-signal split (exact in weak inversion, gm*dvin/2 for small dvin).
proc model::i_win {i1 gm_id dvin} { expr {$i1 * (1.0 + tanh(0.5 * $gm_id * $dvin))} }

# gm of a device of width W that carries at most i (a regenerating device whose current is
# limited by a tail): at the lesser of its |Vgs| = VDD/2 current and i.
proc model::gm_limited {tab type W vdd i} {
    set v [expr {min(0.5 * $vdd, [dev::vgs_for_id $tab $type 0.5 $W $i])}]
    dict get [dev::op $tab $type 0.5 $W $v] gm
}

# Integration capacitor (MCAP, nMOS gate on the node, L = 2): its gate capacitance averaged over
# the node's swing from VDD down to v_low (inverted all the way while the node stays above Vth).
proc model::intcap {tab W vdd v_low} {
    expr {$W * 0.5 * ([devtable::sat $tab nfet 2.0 cgg_w $vdd] + [devtable::sat $tab nfet 2.0 cgg_w $v_low])}
}

# Regeneration time of a cross-coupled pair from dv0 to VDD/2: tlatch = CL/gm_eff * ln(VDD/2 / dv0).
# dv0 >= VDD/2 means the stage hands over a decided output: no regeneration time.
proc model::tlatch {cl gm_eff dv0 vdd} {
    if {$dv0 <= 0} { return Inf }
    set r [expr {0.5 * $vdd / $dv0}]
    expr {$r <= 1.0 ? 0.0 : $cl / $gm_eff * log($r)}
}

# Clock buffer (two inverters): delay to CLKI and charge per cycle. Sizes: {Wn1 Wp1 Wn2 Wp2},
# load on CLKB (cb) and on CLKI (ci). Each stage: t = C * VDD/2 / Ion (average of n and p).
proc model::clkbuf {ctx sizes cb ci} {
    dict with ctx {}
    lassign $sizes wn1 wp1 wn2 wp2
    set cin2 [expr {[dev::cgg_on $tab nfet 0.5 $wn2 $vdd] + [dev::cgg_on $tab pfet 0.5 $wp2 $vdd]}]
    set c1 [expr {$cb + $cin2 + [dev::cdb $tab nfet 0.5 $wn1] + [dev::cdb $tab pfet 0.5 $wp1]}]
    set c2 [expr {$ci + [dev::cdb $tab nfet 0.5 $wn2] + [dev::cdb $tab pfet 0.5 $wp2]}]
    set i1 [expr {0.5 * ([dev::id $tab nfet 0.5 $wn1 $vdd] + [dev::id $tab pfet 0.5 $wp1 $vdd])}]
    set i2 [expr {0.5 * ([dev::id $tab nfet 0.5 $wn2 $vdd] + [dev::id $tab pfet 0.5 $wp2 $vdd])}]
    set cin1 [expr {[dev::cgg_on $tab nfet 0.5 $wn1 $vdd] + [dev::cgg_on $tab pfet 0.5 $wp1 $vdd]}]
    dict create delay [expr {$c1 * 0.5 * $vdd / $i1 + $c2 * 0.5 * $vdd / $i2}] \
        charge [expr {($cin1 + $c1 + $c2) * $vdd}] cin $cin1
}

# Load of the output inverters (MOIN/MOIP) on each latch output, and the charge that the inverters
# and the SR hold latch move per decision (one inverter output and one latch side toggle).
proc model::outstage {ctx} {
    variable out_memo
    set key "[dict get $ctx corner] [dict get $ctx temp]"
    if {![info exists out_memo($key)]} { set out_memo($key) [OutStage $ctx] }
    return $out_memo($key)
}

proc model::OutStage {ctx} {
    dict with ctx {}
    set cinv [expr {[dev::cgg_on $tab nfet 0.5 0.84 $vdd] + [dev::cgg_on $tab pfet 0.5 1.68 $vdd]}]
    set cnode [expr {2.0 * $cinv + [dev::cdb $tab nfet 0.5 0.84] + [dev::cdb $tab pfet 0.5 1.68]}]
    dict create cin $cinv charge [expr {2.0 * $cnode * $vdd}]
}

# Input-referred noise variance of an integrating input stage (two devices, white drain noise
# 4kT*gamma*gm each) integrating a swing dvint on capacitance c per side: 4kT*gamma/((gm/Id)*c*dvint).
proc model::integ_noise_var {temp gamma gm_id c dvint} {
    expr {4.0 * [kT $temp] * $gamma / ($gm_id * $c * $dvint)}
}

# Pelgrom: sigma of the Vth difference of a matched pair, each W x L x m (um), coefficient avt (V*um).
proc model::pair_sigma {avt W L m} { expr {sqrt(2.0) * $avt / sqrt($W * $L * $m)} }

# Kickback of the input pair onto a source of capacitance csrc (docs/sizer-derivation.md):
#  CM:   the drains (fn/fp, X, SN/SP) all fall by VDD through Cgd; the gate charge of the
#        pair changes as its Vgs goes from the reset value (the tail node floats up to within a
#        subthreshold Vgs of the CM, the table's lowest point) to its evaluation value:
#        W * integral of cgg_w over that Vgs range; and below vcm - Vth the drains pull half
#        the channel charge along (triode);
#  diff: the drains separate by up to VDD*(gm/Id)*dv/2 at an overdrive dv (the sweep's 100 mV end),
#        at most VDD.
proc model::kickback {ctx in W L vthn} {
    variable csrc
    variable dv_kick
    dict with ctx {}
    set cgd [dev::cgd nfet $W]
    set cin [dict get $in cgg_in]
    set v0 0.40
    set v1 [dict get $in vgs]
    set q 0.0
    set n 8
    for {set k 0} {$k < $n} {incr k} {
        set v [expr {$v0 + ($k + 0.5) * ($v1 - $v0) / $n}]
        set q [expr {$q + [devtable::sat $tab nfet $L cgg_w $v] * ($v1 - $v0) / $n}]
    }
    # once the drain falls below vcm - Vth the device is in triode and half its channel
    # (Cch = Cox*W*L: the on-state gate capacitance less both overlaps) couples to the drain
    set cch [expr {$W * [devtable::sat $tab nfet $L cgg_w $vdd] - 2.0 * $cgd}]
    set kcm [expr {($cgd * $vdd + $W * max(0.0, $q) + 0.5 * $cch * max(0.0, $vcm - $vthn)) / ($csrc + $cin)}]
    set dd [expr {min($vdd, $vdd * [dict get $in gm_id] * $dv_kick / 2.0)}]
    set kdiff [expr {$cgd * $dd / ($csrc + $cin)}]
    dict create kickback [expr {max($kcm, $kdiff)}] kick_cm $kcm kick_diff $kdiff
}

# dict getdef of Tcl 8.7, for 8.6.
proc model::getdef {d key default} { expr {[dict exists $d $key] ? [dict get $d $key] : $default} }

# Common-source slew at the clock edge. In reset the tail is off and the pair's common source
# floats up to about Vcm - Vth (the pair as a source follower with no current). At the edge the
# tail, saturated (Vds high), first removes that node's charge down to its evaluation voltage;
# by charge conservation the drains' discharge is late by Qs / Isat(tail). Cs: both devices' Cgs
# (half their Cgg in saturation, gate held) and source junctions, and the tail's drain junction.
proc model::t_source {ctx in Win Lin Wt Lt} {
    dict with ctx {}
    set vreset [expr {max([dict get $in vtail], $vcm - [dev::vth $tab nfet $Lin])}]
    set cs [expr {[dict get $in cgg_in] + 2.0 * [dev::cdb $tab nfet $Lin $Win] + [dev::cdb $tab nfet $Lt $Wt] + [wire tail]}]
    expr {$cs * ($vreset - [dict get $in vtail]) / [dev::id $tab nfet $Lt $Wt $vdd]}
}

# Charge the input stage draws from VDD in reset, besides its drains' own capacitance: at the end
# of evaluation the pair's drains and common source sit near ground with the pair on (triode,
# Vgs = Vcm), its channel charge Cch*(Vcm - Vth) on both devices; in reset the drains are pulled
# back up, the channel empties through them and the common source floats up to Vcm - Vth. Both
# come from VDD through the drains: Q = Cch*(Vcm - Vth) + Cs*(Vcm - Vth), Cch = 2*(W*cgg_w - 2*Cgd)
# (the on-state gate capacitance less both overlaps, as in model::kickback), Cs the common
# source's junctions and wiring. (Measured: the supply energy rises with the CM, ST 1.82 -> 2.13
# pJ from CM 1.3 to 2.5 V at tt/27.)
proc model::q_input_reset {ctx in Win Lin Wt Lt} {
    dict with ctx {}
    set dv [expr {max(0.0, $vcm - [dev::vth $tab nfet $Lin])}]
    set cch [expr {2.0 * ($Win * [devtable::sat $tab nfet $Lin cgg_w $vdd] - 2.0 * [dev::cgd nfet $Win])}]
    set cs [expr {2.0 * [dev::cdb $tab nfet $Lin $Win] + [dev::cdb $tab nfet $Lt $Wt] + [wire tail]}]
    expr {($cch + $cs) * $dv}
}

# Clock-edge overhead that the phase equations above leave out, as a multiple of the clock
# buffer's delay at the same corner: CLKI's finite slope (the tail's current ramps up with its
# gate, and the buffer's second stage is slower than C*VDD/2/Ion because its input is itself a
# ramp) and the common source's slew. Calibrated once against ngspice at tt/27 C (tb_delay, full
# overdrive sweep, 3 CMs), checked at the other corners by scripts/compare_predict.tcl;
# docs/sizer-derivation.md#edge gives the probe and the fit. The multiple carries the physics
# of the edge across corners (a slow corner has a slow buffer and a slow tail alike).
namespace eval model { variable edge_k {ST 3.44 DT 2.32 DTC 1.32} }
proc model::t_edge {topo tbuf} { variable edge_k; expr {[dict get $edge_k $topo] * $tbuf} }

# Noise: one multiple per topology on the modelled input-referred noise, fitted once against the
# error-probability bench at tt/27 C, CM 1.65 V (ST model +20 %, DT +28 %, DTC -19 % before it),
# checked at ss/85 C by scripts/compare_predict.tcl (docs/sizer-derivation.md#calibration). What it
# stands for: the integration window (dvint) is set by where the pair leaves saturation or MR/Mc
# take over, which the phase model places by thresholds only.
namespace eval model { variable noise_k {ST 0.833 DT 0.781 DTC 1.232} }
proc model::noise_cal {topo n} { variable noise_k; expr {[dict get $noise_k $topo] * $n} }
