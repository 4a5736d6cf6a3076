# Single-tail StrongARM latch (ST). Evaluation: the X nodes (input pair drains, reset to VDD)
# fall at I1/Cx until M3/M4 turn on (a fall of Vthn); then X and the outputs fall together at
# I1/(Cx+Cout) until the outputs are |Vthp| below VDD and M5/M6 turn on: t0 ends, the latch
# regenerates (docs/sizer-derivation.md, section ST).
namespace eval st {
    variable knobs {Win Lin Wtail Ltail Wn Wp Wcap}
    # where each knob is read back from a schematic (instance, attribute)
    variable knob_source {Win {M1 W} Lin {M1 L} Wtail {Mtail W} Ltail {Mtail L} Wn {M3 W} Wp {M5 W} Wcap {MCAP1 W}}
}

proc st::instances {d} {
    dict with d {}
    set pair [sizes::dev nfet $Win $Lin 1]
    set s [dict create M1 $pair M2 $pair Mtail [sizes::dev nfet $Wtail $Ltail] \
        M3 [sizes::dev nfet $Wn 0.5] M4 [sizes::dev nfet $Wn 0.5] M5 [sizes::dev pfet $Wp 0.5] M6 [sizes::dev pfet $Wp 0.5]]
    foreach n {MR1 MR2 MR3 MR4} { dict set s $n {1 0.5 1 1} }
    sizes::add_intcap s $Wcap
    # CLKI drives Mtail and the four reset pMOS (W=1 each); CLKB nothing in the core
    sizes::add_clkbuf s [sizes::clkbuf_widths [expr {$Wtail + 4.0 + [model::wire_gw clki]}] [model::wire_gw clkb]]
    sizes::add_outstage s
}

# Node capacitances (F): {Cx Cout}.
proc st::caps {ctx d} {
    dict with ctx {}
    dict with d {}
    set out [model::outstage $ctx]
    # X: junctions and overlaps of M1 (gate holds), M3 (source side) and the reset device
    set cx [expr {[dev::cdb $tab nfet $Lin $Win [sizes::fingers $Win 1 nfet $Lin]] + [dev::cgd nfet $Win] + [dev::cdb $tab nfet 0.5 $Wn] \
        + [dev::cgd nfet $Wn] + [dev::cdb $tab pfet 0.5 1.0] + [dev::cgd pfet 1.0] \
        + [model::intcap $tab $Wcap $vdd [expr {$vdd - 0.5 * [dev::vth $tab nfet 0.5]}]] + [model::wire fn]}]
    # output: junctions, the cross-coupled gates, their overlaps twice (Miller), reset, inverter
    set cout [expr {[dev::cdb $tab nfet 0.5 $Wn] + [dev::cdb $tab pfet 0.5 $Wp] \
        + [dev::cdb $tab pfet 0.5 1.0] + [dev::cgg_on $tab nfet 0.5 $Wn $vdd] \
        + [dev::cgg_on $tab pfet 0.5 $Wp $vdd] + 2.0 * ([dev::cgd nfet $Wn] + [dev::cgd pfet $Wp]) \
        + [dev::cgd pfet 1.0] + [dict get $out cin] + [model::wire out] + $cload}]
    list $cx $cout
}

# The fall of X at which M3/M4 turn on: VDD - X = Vthn + its body effect at Vsb = X (a few
# fixed-point steps; the body term changes slowly with X).
proc st::x_turn_on {tab vdd} {
    set vthn [dev::vth $tab nfet 0.5]
    set vx [expr {$vdd - $vthn}]
    for {set k 0} {$k < 4} {incr k} { set vx [expr {$vdd - $vthn - [dev::dvth_body $tab nfet 0.5 $vx]}] }
    expr {$vdd - $vx}
}

proc st::evaluate {ctx d} {
    dict with ctx {}
    dict with d {}
    set out [model::outstage $ctx]
    # parts that depend on a few knobs only are remembered per context and those knobs
    set cxk [list $corner $temp $vdd]
    lassign [model::cached [list st_caps {*}$cxk $cload $Win $Lin $Wn $Wp $Wcap] { caps $ctx $d }] cx cout
    set in [model::tail_op $ctx $Win $Lin $Wtail $Ltail]
    set i1 [dict get $in i1]; set gm1 [dict get $in gm1]; set gm_id [dict get $in gm_id]
    set vthn [dev::vth $tab nfet 0.5]
    set vthp [dev::vth $tab pfet 0.5]
    # X and the outputs start above VDD by the charge their reset pMOS inject (W = 1 each)
    set qinj [model::cached [list qinj {*}$cxk] { model::q_reset_inject $tab 1.0 $vdd }]
    # X falls until M3/M4 turn on; their sources stand on X (body at VSS), so that is
    # Vthn + its body effect below VDD, not Vthn (measured at CM 1.3 V: the outputs start to fall
    # with X at 1.92 V at snfp/85 and 1.95 V at tt/27, against VDD - Vthn = 2.42 / 2.46 V)
    set va [model::cached [list st_va {*}$cxk] { st::x_turn_on $tab $vdd }]
    set ta [expr {($cx * $va + $qinj) / [model::i_win $i1 $gm_id $dvin]}]
    set tb [expr {(($cx + $cout) * $vthp + $qinj) / $i1}]
    set tailk [list {*}$cxk $vcm $Win $Lin $Wtail $Ltail]
    # the output difference when M5/M6 turn on: (gm/Id)*|Vthp|*dvin (the first phase's difference
    # on X is shared with Cout and adds (gm/Id)*Vthn*Cx/(Cx+Cout))
    set a1 [expr {$gm_id * ($vthp + $va * $cx / ($cx + $cout))}]
    set dv0 [expr {$a1 * $dvin}]
    # the latch regenerates on the tail's current: each side at most I1 (the tail splits). Its
    # devices are taken where the phase model starts the regeneration, the outputs just at
    # VDD - |Vthp|: the pMOS at |Vgs| = |Vthp|; M3/M4 standing on X, which has come down to
    # about the tail node (the pair in triode), body-affected, their gates midway between VDD
    # and VDD - |Vthp| (measured at tt/27: X 0.7-1.0 V at CM 1.9 V, 1.0-1.3 V at CM 2.5 V; the
    # outputs 2.0-2.4 V while they regenerate)
    set gm_latch [model::cached [list st_latch {*}$tailk $Wn $Wp] {
        set vx [dict get $in vtail]
        set vgn [expr {$vdd - 0.5 * $vthp - $vx - [dev::dvth_body $tab nfet 0.5 $vx]}]
        expr {[model::gm_limited $tab nfet $Wn $vgn $i1] + [model::gm_limited $tab pfet $Wp $vthp $i1]} }]
    # to a difference of VDD/2; the outputs' falling common mode, which helps the winner, is not
    # modelled (docs/sizer-derivation.md#edge: with the DT's rule it overshoots)
    set tl [model::tlatch $cout $gm_latch $dv0 [expr {0.5 * $vdd}]]
    set buf [model::cached [list st_buf {*}$cxk $Wtail $Ltail] {
        model::clkbuf $ctx [sizes::clkbuf_widths [expr {$Wtail + 4.0 + [model::wire_gw clki]}] [model::wire_gw clkb]] \
            [model::wire clkb] [expr {[dev::cgg_on $tab nfet $Ltail $Wtail $vdd] + [dev::cgg_on $tab pfet 0.5 4.0 $vdd] + [model::wire clki]}] }]
    set tstart [model::cached [list t_start {*}$tailk] { model::t_start $ctx $in $Win $Lin $Wtail $Ltail $buf }]
    # t0: from CLKI's 50 % to the latch's turn-on
    set t0 [expr {$tstart - [dict get $buf delay] + $ta + $tb}]
    set delay [expr {$tstart + $ta + $tb + $tl}]
    # noise: the pair integrates Vthn on Cx, then |Vthp| on Cx+Cout; reset kT/C; latch referred by a1
    set gamma [dev::gamma $tab nfet $Lin [dict get $in vgs]]
    set kt [model::kT $temp]
    set var_a [model::integ_noise_var $temp $gamma $gm_id $cx $va]
    set var_b [model::integ_noise_var $temp $gamma $gm_id [expr {$cx + $cout}] $vthp]
    # the first phase's noise reaches the output scaled like its signal, Cx/(Cx+Cout)
    set w [expr {$cx / ($cx + $cout)}]
    set n2 [expr {(($w * $w * $var_a * ($gm_id * $va)**2) + $var_b * ($gm_id * $vthp)**2) / ($a1 * $a1) \
        + 2.0 * $kt / ($cx + $cout) / ($a1 * $a1) + 2.0 * $gamma * $kt / $cout / ($a1 * $a1)}]
    # offset: input pair; M3/M4 turn on early by their dVth, i.e. Cx*dVth/I1 sooner, which puts
    # dVth*Cx/(Cx+Cout) on the output: referred by a1 with that weight; M5/M6 referred by a1
    set avn [dict get $tab nfet avt]; set avp [dict get $tab pfet avt]
    set s_in [model::pair_sigma $avn $Win $Lin 1]
    set s_n [expr {[model::pair_sigma $avn $Wn 0.5 1] * $w / $a1}]
    set s_p [expr {[model::pair_sigma $avp $Wp 0.5 1] / $a1}]
    set offset [expr {sqrt($s_in**2 + $s_n**2 + $s_p**2)}]
    # energy: both X nodes and the losing... all four nodes fall (X fully, the winner output fully,
    # the loser output by |Vthp|) and are restored in reset; clock; output stage
    set q_in [model::cached [list q_in {*}$tailk] { model::q_input_reset $ctx $in $Win $Lin $Wtail $Ltail }]
    set q [expr {2.0 * $cx * $vdd + $q_in + $cout * $vdd + $cout * $vthp + [dict get $buf charge] + [dict get $out charge]}]
    set kick [model::cached [list kick {*}$tailk] { model::kickback $ctx $in $Win $Lin $vthn }]
    set treset [expr {5.0 * [dev::ron $tab pfet 0.5 1.0] * ($cx + $cout)}]
    dict create t0 $t0 tlatch $tl delay $delay noise [model::noise_cal ST [expr {sqrt($n2)}]] offset $offset \
        energy [expr {$q * $vdd}] {*}$kick \
        fclk [expr {1.0 / (2.0 * max($delay, $treset))}] dv0 $dv0 cfn $cx clout $cout i1 $i1 gm_id $gm_id \
        vtail [dict get $in vtail] tbuf [dict get $buf delay] ta $ta tb $tb tstart $tstart
}
