# Pieces shared by the three topology models (see docs/sizer-derivation.md for every equation).
# A "context" dict carries: tab (device table of one corner), temp (degC), vdd, vcm, dvin (V, the
# differential overdrive), cload (F, external load on each output, 0 inside the cell).
namespace eval model {
    variable kB 1.380649e-23
    # wiring capacitance per node role (F, sizer/wiring.tcl): without a layout, 1 fF on each
    # internal node; model::set_wiring takes an extraction's figures
    variable wire_none {fn 1.0e-15 sn 0.0 out 1.0e-15 tail 0.0 clki 0.0 clkb 0.0 tl 0.0 in 0.0 clk 0.0 logic 0.0}
    variable wire {fn 1.0e-15 sn 0.0 out 1.0e-15 tail 0.0 clki 0.0 clkb 0.0 tl 0.0 in 0.0 clk 0.0 logic 0.0}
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
# mode vcm: the pair (2 x Win) and the tail (Wt x Lt, gate at VDD) carry the same current. The
# pair's sources sit at the tail node: its threshold rises by the body effect (0.2 V at 1 V
# below the source, measured). The tail at Vds = vtail goes from triode to saturation
# (dev::id_vds). The pair's op is read from the table at its effective Vgs (less the shift).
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
    # the tail's gate is at VDD throughout: its Isat and Ron once (dev::id_vds)
    lassign [dev::isat_knee $tab nfet $Lt $Wt $vdd] isat irs
    # g(vt) = ln(pair current / tail current), falling in vt and nearly straight (the pair's
    # current is near-exponential in its Vgs): regula falsi (Illinois) on [0, vcm - 0.4]
    set lo 0.0; set hi [expr {max(0.0, $vcm - 0.40)}]
    set flo [TailMismatch $tab $vcm $Win $Lin $isat $irs $lo]
    set fhi [TailMismatch $tab $vcm $Win $Lin $isat $irs $hi]
    set vt [regula_falsi [list model::TailMismatch $tab $vcm $Win $Lin $isat $irs] $lo $hi $flo $fhi 1e-3]
    set vgs [pair_vgs $tab $vcm $Lin $vt]
    set half [dev::op $tab nfet $Lin $Win $vgs]
    dict create vtail $vt vgs $vgs itail [expr {2.0 * [dict get $half id]}] i1 [dict get $half id] \
        gm1 [dict get $half gm] gm_id [dict get $half gm_id] cgg_in [dict get $half cgg]
}

# Root of a falling function f (a command prefix, called with x) on [lo, hi], f(lo) = flo and
# f(hi) = fhi given: regula falsi with the Illinois step, until the bracket is within xtol or a step
# moves less than xtol/5. hi if f does not change sign (f <= 0 at lo: lo).
proc model::regula_falsi {f lo hi flo fhi xtol} {
    if {$flo <= 0} { return $lo }
    if {$fhi >= 0} { return $hi }
    set x $hi; set prev $hi; set side 0
    for {set k 0} {$k < 30 && $hi - $lo > $xtol} {incr k} {
        set x [expr {$lo - $flo * ($hi - $lo) / ($fhi - $flo)}]
        if {abs($x - $prev) < 0.2 * $xtol} break
        set prev $x
        set fx [{*}$f $x]
        if {$fx > 0} {
            set lo $x; set flo $fx
            if {$side == 1} { set fhi [expr {0.5 * $fhi}] }
            set side 1
        } else {
            set hi $x; set fhi $fx
            if {$side == -1} { set flo [expr {0.5 * $flo}] }
            set side -1
        }
    }
    return $x
}

# The pair's effective |Vgs| (for the table) with its sources at vt: less the body effect, at
# least the table's lowest point.
proc model::pair_vgs {tab vcm Lin vt} { expr {max(0.40, $vcm - $vt - [dev::dvth_body $tab nfet $Lin $vt])} }

# ln(pair current / tail current) at tail-node voltage vt (model::TailOp): the tail carries
# isat*tanh(vt/irs), irs = Isat*Ron at its gate voltage (dev::id_vds).
proc model::TailMismatch {tab vcm Win Lin isat irs vt} {
    set vgs [pair_vgs $tab $vcm $Lin $vt]
    expr {log(2.0 * [dev::id $tab nfet $Lin $Win $vgs]) - log(max(1e-15, $isat * tanh($vt / $irs)))}
}

# Current of the winning input device at an overdrive dvin: I1*(1 + tanh(gm/Id*dvin/2)), the
# pair's large-signal split (exact in weak inversion, gm*dvin/2 for small dvin).
proc model::i_win {i1 gm_id dvin} { expr {$i1 * (1.0 + tanh(0.5 * $gm_id * $dvin))} }

# gm of a device of width W that carries at most i (a regenerating device whose current is
# limited by a tail), with |Vgs| at most vg: at the lesser of its current at vg and i.
proc model::gm_limited {tab type W vg i} {
    set v [expr {max(0.40, min($vg, [dev::vgs_for_id $tab $type 0.5 $W $i]))}]
    dict get [dev::op $tab $type 0.5 $W $v] gm
}

# Integration capacitor (MCAP, nMOS gate on the node, L = 2): its gate capacitance averaged over
# the node's swing from VDD down to v_low (inverted all the way while the node stays above Vth).
proc model::intcap {tab W vdd v_low} {
    expr {$W * 0.5 * ([devtable::sat $tab nfet 2.0 cgg_w $vdd] + [devtable::sat $tab nfet 2.0 cgg_w $v_low])}
}

# Regeneration time of a cross-coupled pair from dv0 to a differential dv_end: tlatch = CL/gm_eff * ln(dv_end / dv0). dv0 >= dv_end: the
# stage hands over a decided output, no regeneration time.
proc model::tlatch {cl gm_eff dv0 dv_end} {
    if {$dv0 <= 0} { return Inf }
    set r [expr {$dv_end / $dv0}]
    expr {$r <= 1.0 ? 0.0 : $cl / $gm_eff * log($r)}
}

# Regeneration of the DT/DTC latch to the benches' decision (the winning output crosses VDD/2).
# The outputs leave t0 at v_start (Vthn) with a difference dv0; the difference grows as
# exp(t/tau), and the latch tail keeps charging both outputs: their common mode rises towards
# v_top (where the latch nMOS, gates at that level, sink I2/2 each; at most VDD/2) at the
# initial rate i2/(2*cl), slowing as it nears it. Solved for the winner = v_top... VDD/2 by
# bisection; without the common-mode rise (i2 = 0) this is model::tlatch to VDD - 2*v_start.
# Measured (DT, tt/27, CM 1.9 V): the common mode rises from 0.8 to about 1.25 V while the
# outputs regenerate, and the winner crosses 1.65 V at a difference of about 0.7 V.
proc model::tlatch_rising {cl gm_eff dv0 v_start v_top i2 vdd} {
    if {$dv0 <= 0} { return Inf }
    set tau [expr {$cl / $gm_eff}]
    set h [expr {0.5 * $vdd}]
    set span [expr {max(0.0, $v_top - $v_start)}]
    set tcm [expr {$i2 > 0 && $span > 0 ? $span * 2.0 * $cl / $i2 : 1.0}]
    # the winner at time t: v_start + span*(1 - exp(-t/tcm)) + dv0/2*exp(t/tau), rising and convex
    # where it crosses VDD/2 (the exponential dominates): Newton from the time without the
    # common-mode rise, which lies above the root, converges from above
    if {$v_start + 0.5 * $dv0 >= $h} { return 0.0 }
    set a [expr {0.5 * $dv0}]
    set t [expr {$tau * log(max(1.0001, ($h - $v_start) / $a))}]
    # (to 1e-3 tau, far below the model's band; one expression per step, this runs per evaluation)
    set tol [expr {1e-3 * $tau}]
    for {set k 0} {$k < 8} {incr k} {
        set ae [expr {$a * exp(min(50.0, $t / $tau))}]
        set sr [expr {$span * exp(-$t / $tcm)}]
        set step [expr {($v_start + $span - $sr + $ae - $h) / ($sr / $tcm + $ae / $tau)}]
        set t [expr {max(0.0, $t - $step)}]
        if {abs($step) < $tol} break
    }
    return $t
}

# Charge that a reset pMOS (gate CLKI, W x 0.5) injects into its node when CLKI turns it off: its
# gate-drain overlap over the full clock swing and half its channel charge (Cox*W*L*(VDD - |Vthp|),
# the on-state gate capacitance less both overlaps). The node must lose it before it falls below
# VDD (measured: fn, X and the ST's outputs start 0.15-0.19 V above VDD).
proc model::q_reset_inject {tab W vdd} {
    set cch [expr {$W * [devtable::sat $tab pfet 0.5 cgg_w $vdd] - 2.0 * [dev::cgd pfet $W]}]
    expr {[dev::cgd pfet $W] * $vdd + 0.5 * $cch * ($vdd - [dev::vth $tab pfet 0.5])}
}

# Clock buffer (two inverters) on the evaluation edge: CLK rises (the bench's edge, clk_edge 0-100 %),
# CLKB falls (the first stage's nMOS pulls), CLKI rises (the second stage's pMOS). Sizes:
# {Wn1 Wp1 Wn2 Wp2}, load on CLKB (cb) and on CLKI (ci). A stage driven by a ramp of T_in (0-100 %)
# reaches 50 % at t_step + ramp_k*T_in after its input's 50 % (alpha-power ramp law), t_step =
# C*VDD/2/I of the pulling device; its own edge is T_out = slope_k*C*VDD/I. Returns the delay CLK
# 50 % -> CLKB 50 % (t_clkb) and -> CLKI 50 % (delay), CLKI's edge (ramp), and the charge per cycle.
namespace eval model {
    variable clk_edge 50e-12 ;# the benches' CLK edge (bench/tb_*.sp: 50 ps)
    variable ramp_k 0.35     ;# fitted, docs/sizer-derivation.md#edge
    variable slope_k 1.4     ;# fitted, docs/sizer-derivation.md#edge
}
proc model::clkbuf {ctx sizes cb ci} {
    variable clk_edge; variable ramp_k; variable slope_k
    dict with ctx {}
    lassign $sizes wn1 wp1 wn2 wp2
    set cin2 [expr {[dev::cgg_on $tab nfet 0.5 $wn2 $vdd] + [dev::cgg_on $tab pfet 0.5 $wp2 $vdd]}]
    set c1 [expr {$cb + $cin2 + [dev::cdb $tab nfet 0.5 $wn1] + [dev::cdb $tab pfet 0.5 $wp1]}]
    set c2 [expr {$ci + [dev::cdb $tab nfet 0.5 $wn2] + [dev::cdb $tab pfet 0.5 $wp2]}]
    set t1 [expr {$c1 * 0.5 * $vdd / [dev::id $tab nfet 0.5 $wn1 $vdd]}]
    set t2 [expr {$c2 * 0.5 * $vdd / [dev::id $tab pfet 0.5 $wp2 $vdd]}]
    set e1 [expr {2.0 * $slope_k * $t1}]
    set tclkb [expr {$t1 + $ramp_k * $clk_edge}]
    set cin1 [expr {[dev::cgg_on $tab nfet 0.5 $wn1 $vdd] + [dev::cgg_on $tab pfet 0.5 $wp1 $vdd]}]
    dict create t_clkb $tclkb delay [expr {$tclkb + $t2 + $ramp_k * $e1}] ramp [expr {2.0 * $slope_k * $t2}] \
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
# The charge divides over the source, the pair's gate and the input pin's wiring (role `in`).
proc model::kickback {ctx in W L vthn} {
    variable csrc
    variable dv_kick
    dict with ctx {}
    set cgd [dev::cgd nfet $W]
    set cin [dict get $in cgg_in]
    set v0 0.40
    set v1 [dict get $in vgs]
    set q [dev::cgg_w_integral $tab nfet $L $v0 $v1 8]
    # once the drain falls below vcm - Vth the device is in triode and half its channel
    # (Cch = Cox*W*L: the on-state gate capacitance less both overlaps) couples to the drain
    set cch [expr {$W * [devtable::sat $tab nfet $L cgg_w $vdd] - 2.0 * $cgd}]
    set cnode [expr {$csrc + $cin + [wire in]}]
    set kcm [expr {($cgd * $vdd + $W * max(0.0, $q) + 0.5 * $cch * max(0.0, $vcm - $vthn)) / $cnode}]
    set dd [expr {min($vdd, $vdd * [dict get $in gm_id] * $dv_kick / 2.0)}]
    set kdiff [expr {$cgd * $dd / $cnode}]
    dict create kickback [expr {max($kcm, $kdiff)}] kick_cm $kcm kick_diff $kdiff
}

# dict getdef of Tcl 8.7, for 8.6.
proc model::getdef {d key default} { expr {[dict exists $d $key] ? [dict get $d $key] : $default} }

# When the input stage starts to integrate, from CLK's 50 % edge: the equivalent start of a
# full-current discharge of the pair's drains (docs/sizer-derivation.md#edge). Two things come
# before it, both measured in ngspice (DT, tt/27 C, CM 1.9 V):
# - CLKI is a ramp (buf: its 50 % delay and 0-100 % edge); the tail's current follows its gate,
#   Id(Vg) in saturation, at most the settled tail current;
# - in reset the tail is off and the pair's common source floats up until the pair carries only
#   leakage (about vcm - 0.4 V; measured 1.59 V at CM 1.9 V); the tail first removes that node's
#   charge down to the evaluation vtail (0.83 V) before the pair's drains see current. The charge:
#   the sources' junctions, the pair's gate-source overlaps, the tail's drain and the wiring over
#   that swing, plus the pair's inversion charge (its gate charge above the weak-inversion level).
# The tail has delivered Q(t) = Q_ramp + itail*(t - t_ramp_end) after the ramp; the drains' own
# discharge starts once Qs is delivered: t = t_ramp_end + (Qs - Q_ramp)/itail (the discharge
# then runs at the settled current; a ramp still under way is counted through Q_ramp).
proc model::t_start {ctx in Win Lin Wt Lt buf} {
    dict with ctx {}
    set vtail [dict get $in vtail]
    # in reset the source floats up until the pair carries only leakage: taken at vcm - 0.4 V
    # (the table's lowest Vgs; measured, DT at tt/27: 1.11 / 1.60 / 2.10 V at CM 1.3 / 1.9 /
    # 2.5 V, i.e. where Vgs less the body effect is about zero: docs/sizer-derivation.md#edge)
    set vreset [expr {max($vtail, $vcm - 0.40)}]
    set cj [expr {2.0 * [dev::cdb $tab nfet $Lin $Win [sizes::fingers $Win 1 nfet $Lin] s] + [dev::cdb $tab nfet $Lt $Wt] + [wire tail] \
        + 2.0 * [dev::cgd nfet $Win]}]
    set c0 [devtable::sat $tab nfet $Lin cgg_w 0.40]
    set v1 [dict get $in vgs]
    set qinv [expr {[dev::cgg_w_integral $tab nfet $Lin 0.40 $v1 4] - $c0 * ($v1 - 0.40)}]
    set qs [expr {$cj * ($vreset - $vtail) + 2.0 * $Win * max(0.0, $qinv)}]
    set itail [dict get $in itail]
    set T [dict get $buf ramp]
    set t_end [expr {[dict get $buf delay] + 0.5 * $T}]
    set qramp 0.0
    set m 8
    for {set k 0} {$k < $m} {incr k} {
        set vg [expr {($k + 0.5) * $vdd / $m}]
        if {$vg < 0.40} continue
        set qramp [expr {$qramp + min($itail, [dev::id $tab nfet $Lt $Wt $vg]) * $T / $m}]
    }
    expr {$t_end + ($qs - $qramp) / $itail}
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
    set cs [expr {2.0 * [dev::cdb $tab nfet $Lin $Win [sizes::fingers $Win 1 nfet $Lin] s] + [dev::cdb $tab nfet $Lt $Wt] + [wire tail]}]
    expr {($cch + $cs) * $dv}
}

# The noise bench's fitted sigma of a cell whose threshold moves by +-mem with its previous
# decision (the bench alternates the previous decision: half its decisions see the threshold at
# +mem, half at -mem) and whose decision noise is sig: the probit fit (scripts/fit_cdf.tcl, maximum
# likelihood) of the mixture 0.5*(Phi((x - mem)/sig) + Phi((x + mem)/sig)) over the short form's
# points x = +-1, +-1.5, +-2 times the bench's .noise sigma (sigma_noise_analysis, taken as 0.75 sig:
# measured 0.70-0.80 on sixteen DTC designs). For mem << sig it is sig; at mem = sig it is about
# 1.5 sig, more than sqrt(sig^2 + mem^2) = 1.41 sig (docs/sizer-derivation.md section 6a). The
# ratio depends on mem/sig only: tabled once (u = 0 ... 4 in steps of 0.05), linear between.
proc model::Phi {x} {
    # Abramowitz-Stegun 7.1.26 (|error| < 1.5e-7)
    set a [expr {abs($x) / sqrt(2.0)}]
    set t [expr {1.0 / (1.0 + 0.3275911 * $a)}]
    set e [expr {1.0 - (((((1.061405429 * $t - 1.453152027) * $t) + 1.421413741) * $t - 0.284496736) * $t + 0.254829592) * $t * exp(-$a * $a)}]
    expr {$x < 0 ? 0.5 * (1.0 - $e) : 0.5 * (1.0 + $e)}
}
proc model::PhiInv {p} {
    set lo -9.0; set hi 9.0
    for {set i 0} {$i < 50} {incr i} {
        set m [expr {0.5 * ($lo + $hi)}]
        if {[Phi $m] < $p} { set lo $m } else { set hi $m }
    }
    expr {0.5 * ($lo + $hi)}
}
# fitted sigma / sig for mem/sig = u (one probit step: weights phi(z)^2/(p(1-p)) of each point)
proc model::MixtureRatio {u} {
    set num 0.0; set den 0.0
    foreach k {-2 -1.5 -1 1 1.5 2} {
        set x [expr {0.75 * $k}]
        set p [expr {0.5 * ([Phi [expr {$x - $u}]] + [Phi [expr {$x + $u}]])}]
        set z [PhiInv $p]
        set w [expr {exp(-$z * $z) / ($p * (1.0 - $p))}]
        set num [expr {$num + $w * $x * $x}]; set den [expr {$den + $w * $x * $z}]
    }
    expr {$num / $den}
}
namespace eval model { variable mix_table {} }
proc model::bench_sigma {sig mem} {
    variable mix_table
    if {![llength $mix_table]} { for {set i 0} {$i <= 80} {incr i} { lappend mix_table [MixtureRatio [expr {$i * 0.05}]] } }
    set u [expr {min(3.999, abs($mem) / $sig) / 0.05}]
    set i [expr {int($u)}]; set f [expr {$u - $i}]
    expr {$sig * ((1.0 - $f) * [lindex $mix_table $i] + $f * [lindex $mix_table [expr {$i + 1}]])}
}

# Noise: one multiple per topology on the modelled input-referred noise, fitted once against the
# error-probability bench at tt/27 C, CM 1.65 V (ST model +20 %, DT +28 %, DTC -19 % before it),
# checked at ss/85 C by scripts/compare_predict.tcl (docs/sizer-derivation.md#calibration). What it
# stands for: the integration window (dvint) is set by where the pair leaves saturation or MR/Mc
# take over, which the phase model places by thresholds only. Re-fitted 2026-12-16 at the same
# point (ST 110.8, DT 120.4, DTC 163.3 uV measured on the present sizes) after the ST's first phase
# took M3/M4's body effect, the DT/DTC latch tail its triode drop and the DTC's fn its bootstrapped
# Msw gate (docs/sizer-derivation.md#edge). The DTC's re-fitted 2026-12-17 on the redesign with
# its latch tail on CLKB and its target wiring, after its window became t_a and its memory entered
# the row (dt::evaluate, dtc::memory, model::bench_sigma): at ss/85 C, CM 2.5 V on the design with
# the pair 96/0.5 (20 fingers), Mtail1 10 um (160.3 uV measured), outside the CI points that check
# it (tt/27 CM 1.65 V, fnsp/85 CM 2.5 V); over sixteen designs at ss/85 and fnsp/85, CM 2.5 V, the
# model is then -6 ... +10 % (docs/sizer-derivation.md section 6a).
namespace eval model { variable noise_k {ST 0.954 DT 0.836 DTC 1.063} }
proc model::noise_cal {topo n} { variable noise_k; expr {[dict get $noise_k $topo] * $n} }
