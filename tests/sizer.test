# tcltest suite: the sizing tool (sizer/). Needs the device tables (make devtables).
package require tcltest
namespace import ::tcltest::*
set tdir [file dirname [file normalize [info script]]]
set root [file dirname $tdir]
set argv0 sizer-test   ;# load the tool without running its main
source [file join $root sizer sizer.tcl]
set tdir [file dirname [file normalize [info script]]]
# the made-up statement that the test tables relaxed.spec and unmeetable.spec are held against
set made_up [file join $tdir cases sizer made_up.statement]
set tabdir [file join $root build devtables]
set scratch [file join $root build tests sizer]
file mkdir $scratch

# Run the tool as CI would: returns {exit-code output}.
proc run_sizer {args} {
    global root
    if {[catch {exec tclsh [file join $root sizer sizer.tcl] {*}$args 2>@1} out opts]} {
        return [list [lindex [dict get $opts -errorcode] 2] [regsub {\nchild process exited abnormally$} $out ""]]
    }
    list 0 $out
}
proc close_to {a b tol} {
    if {$tol == 0} { return [expr {$a == $b}] }
    expr {abs($a - $b) <= $tol * abs($b)}
}
# A context at one corner/temperature/CM from the real tables.
proc ctx {corner temp vcm dvin {cload 0.0}} {
    global tabdir
    set tab [devtable::slice [devtable::load [file join $tabdir $corner.tcl]] $temp]
    dict create corner $corner tab $tab temp $temp vdd 3.3 vcm $vcm dvin $dvin cload $cload
}
set designs {
    st  {Win 16 Lin 0.5 Wtail 1 Ltail 0.5 Wn 2 Wp 4 Wcap 0.42}
    dt  {Win 16 Lin 0.5 Wtail1 1 Ltail 0.5 WR 2 Wn 2 Wp 4 Wtail2 8 Wcap 0.42}
    dtc {Win 16 Lin 0.5 Wtail1 1 Ltail 0.5 WR 2 Wn 2 Wp 4 Wtail2 8 Wcap 0.42 Wc 1 Wsw 8 Wck 1}
}

# ---- the equations against hand-computed cases (tests/cases/sizer/equations.txt)
set fh [open [file join $tdir cases sizer equations.txt]]; set lines [split [read $fh] \n]; close $fh
set n 0
foreach line $lines {
    if {[string trim $line] eq "" || [string match #* $line]} continue
    lassign [lmap p [split $line |] {string trim $p}] cmd expected tol
    test eq-[incr n] "hand case: $cmd" -body {
        set got [eval $cmd]
        expr {[close_to $got $expected $tol] ? "ok" : "got $got, expected $expected"}
    } -result ok
}

test tables-1 {the five corners' tables load, skew corners named by what they measure} -body {
    lmap c {tt ff ss fnsp snfp} {dict get [devtable::load [file join $tabdir $c.tcl]] kit_section}
} -result {tt ff ss sf fs}

test tables-2 {fnsp really is fast n / slow p against tt} -body {
    set tt [devtable::slice [devtable::load [file join $tabdir tt.tcl]] 27]
    set sk [devtable::slice [devtable::load [file join $tabdir fnsp.tcl]] 27]
    list [expr {[dev::vth $sk nfet 0.5] < [dev::vth $tt nfet 0.5]}] [expr {[dev::vth $sk pfet 0.5] > [dev::vth $tt pfet 0.5]}]
} -result {1 1}

# ---- limiting cases of the models
foreach {topo d} $designs {
    test limit-od-$topo "$topo: delay grows without bound, logarithmically, as the overdrive goes to 0" -body {
        set t [lmap dv {1e-1 1e-15 1e-18 1e-21} {dict get [${topo}::evaluate [ctx tt 27 1.65 $dv] $d] tlatch}]
        # each factor 1000 less overdrive adds the same regeneration time (ln 1000 * tau), once the
        # regeneration outlasts the outputs' common-mode rise (DT/DTC, model::tlatch_rising)
        set s1 [expr {[lindex $t 2] - [lindex $t 1]}]; set s2 [expr {[lindex $t 3] - [lindex $t 2]}]
        list [expr {[lindex $t 3] > [lindex $t 2] && [lindex $t 2] > [lindex $t 1]}] [close_to $s2 $s1 0.02]
    } -result {1 1}
    test limit-cl-$topo "$topo: load capacitance to 0 leaves t0 and tlatch finite and smaller than with load" -body {
        set a [${topo}::evaluate [ctx tt 27 1.65 1e-3 0.0] $d]
        set b [${topo}::evaluate [ctx tt 27 1.65 1e-3 50e-15] $d]
        expr {[dict get $a delay] < [dict get $b delay] && [dict get $a tlatch] <= [dict get $b tlatch]}
    } -result 1
    test limit-cm-$topo "$topo: an nMOS pair at 0.8 V common mode, ss/0 C, is slower than at 1.65 V" -body {
        expr {[dict get [${topo}::evaluate [ctx ss 0 0.8 1e-3] $d] delay] > 2 * [dict get [${topo}::evaluate [ctx ss 0 1.65 1e-3] $d] delay]}
    } -result 1
    test offset-$topo "$topo: offset is at least the input pair's Pelgrom term and shrinks with its area" -body {
        set c [ctx tt 27 1.65 1e-3]
        set o1 [dict get [${topo}::evaluate $c $d] offset]
        set o4 [dict get [${topo}::evaluate $c [dict replace $d Win 64]] offset]
        list [expr {$o1 >= [model::pair_sigma 0.0082 16 0.5 1]}] [expr {$o4 < $o1}]
    } -result {1 1}
}

test dtc-1 {the control pair's feedback raises the hand-over and shortens the delay} -body {
    set c [ctx tt 27 1.65 1e-3]
    set d [dict get $designs dtc]
    set x [dtc::extra $c $d]
    set with [dt::evaluate $c $d $x]
    # the same cell and loads with the control pair's gain taken away
    set without [dt::evaluate $c $d [dict remove $x gm_c vthp_c avt_c]]
    list [expr {[dict get $with dv0] > [dict get $without dv0]}] [expr {[dict get $with delay] < [dict get $without delay]}]
} -result {1 1}

# ---- the command line
test cli-1 {--help prints the usage} -body { lindex [run_sizer --help] 0 } -result 0
test cli-2 {an unknown topology is refused, naming it} -body { run_sizer size --topology XY } \
    -result {1 {sizer: unknown topology 'XY' (ST, DT, DTC or all)}}
test cli-3 {an unknown option is refused} -body { lindex [run_sizer size --topology ST --bogus] 0 } -result 2
test cli-4 {a malformed spec is refused, naming the row and key} -body {
    run_sizer size --topology ST --spec [file join $tdir cases spec missing_key.spec]
} -match glob -result {1 {*row delay: missing key 'bench'*}}
test cli-4b {a table of another statement, read without it, is refused: held against the statement of work, naming the row} -body {
    run_sizer size --topology ST --spec [file join $tdir cases sizer relaxed.spec] --dry-run
} -match glob -result {1 {*relaxed.spec: row supply: corners {tt} leave out corner ff, where the statement holds this figure*}}
test cli-5 {a missing table is refused, naming the file} -body {
    run_sizer size --topology ST --tables [file join $scratch none]
} -match glob -result {1 {*none/tt.tcl is missing (run: make devtables)}}
test cli-6 {a non-numeric overdrive is refused} -body { lindex [run_sizer predict --topology ST --overdrive x] 0 } -result 2

testConstraint xschem [expr {[auto_execok xschem] ne "" && [info exists env(PDK_ROOT)]}]

# write-back: size into copies of the schematics, then predict reads them back
proc fresh_copies {} {
    global root scratch
    set dir [file join $scratch xschem]
    file delete -force $dir; file mkdir $dir
    foreach f [glob [file join $root xschem comparator_*.sch]] { file copy $f $dir }
    return $dir
}
test write-1 {an unmeetable table: exit 3 (not 1, an input error), names the rows, no schematic touched, each topology reported at its closest design} -body {
    set dir [fresh_copies]
    set before [lmap f [lsort [glob $dir/*.sch]] {file mtime $f}]
    lassign [run_sizer size --topology all --spec [file join $tdir cases sizer unmeetable.spec] --statement $made_up --xschem $dir] rc out
    list $rc [string match {*cannot meet the table*noise*} $out] [expr {[lmap f [lsort [glob $dir/*.sch]] {file mtime $f}] eq $before}] \
        [llength [glob -nocomplain $dir/*.tmp]] \
        [llength [regexp -all -inline {== (?:ST|DT|DTC): knobs [^\n]*\(not written: the table is not held with the margins\)} $out]]
} -result {3 1 1 0 3}
test write-2 {size writes every topology's instances; predict reads back the same knobs} -body {
    set dir [fresh_copies]
    lassign [run_sizer size --topology all --spec [file join $tdir cases sizer relaxed.spec] --statement $made_up --xschem $dir --corner tt] rc out
    set ok $rc
    foreach topo {ST DT DTC} {
        regexp "== $topo: knobs (\[^\n\]*)" $out -> knobs
        set o [dict create xschem $dir]
        set back [sizer::knobs_of $topo $o]
        dict for {k v} $knobs { if {$v != [dict get $back $k]} { append ok " $topo.$k:$v!=[dict get $back $k]" } }
    }
    set ok
} -result 0
test write-3 {only the device attributes change: the written schematic still netlists with the new W} -constraints xschem -body {
    set dir [file join $scratch xschem]
    set w [dict get [xschem_writer::read_sizes $dir/comparator_dtc.sch M1] M1 W]
    # xschem's start-up lines can reach stderr when another xschem runs at the same time: the exit
    # code and the netlist's W are the test
    exec -ignorestderr env SCH_DIR=$dir bash [file join $root scripts netlist.sh] comparator_dtc $scratch sim
    set fh [open $scratch/comparator_dtc.spice]; set net [read $fh]; close $fh
    regexp -line "^XM1 .* W=$w " $net
} -result 1

# ---- margins per topology (opt::row_margin; docs/sizer-derivation.md#margins)
test margin-1 {a row's margin is the topology's measured optimistic error where larger than 10 %, else 10 %} -body {
    list [opt::row_margin st delay] [opt::row_margin dt delay] [opt::row_margin dt noise] \
        [opt::row_margin dtc energy] [opt::row_margin dtc noise] [opt::row_margin dtc delay] [opt::row_margin st fclk] [opt::row_margin xx delay]
} -result {0.1 0.13 0.17 0.25 0.15 0.1 0.1 0.1}
test margin-2 {the targets carry them: the DT's delay target is 1.5 ns less 13 %, its energy 1 pJ less 20 %} -body {
    set t [opt::targets [spec::read] dt]
    set out {}
    foreach {row kind lim} $t { if {$row in {delay energy}} { lappend out $row [format %.4g $lim] } }
    set out
} -result {delay 1.305e-09 energy 8e-13}

test predict-1 {predict prints one stable line per point with every figure} -body {
    lassign [run_sizer predict --topology DTC --corner tt --temp 27 --vcm 1.65 --overdrive 1e-3,1e-2] rc out
    set lines [split [string trim $out] \n]
    list $rc [llength $lines] [regexp {^predict DTC tt 27 1.65 1e-3 t0=\S+ tlatch=\S+ delay=\S+ noise=\S+ offset=\S+ energy=\S+ kickback=\S+ fclk=\S+ area=\S+$} [lindex $lines 0]]
} -result {0 2 1}

# ---- the search's shortcuts change nothing (speed: make bench-sizer)
test speed-1 {cost_below with no bound is the full cost of the worst figures} -body {
    set cx [list [ctx ss 85 1.3 1e-3] [ctx tt 27 1.9 1e-3] [ctx ff 0 2.5 1e-3]]
    set spec [spec::read]
    set tg [opt::targets $spec]
    set lim [expr {[spec::limit_si [dict get $spec area]] * 0.9}]
    set d [dict get $designs dtc]
    list [expr {[opt::cost_below dtc $d $cx $tg $lim Inf] == [opt::cost [opt::worst_over dtc $d $cx] $tg [opt::area dtc $d] $lim]}]
} -result 1
test speed-2 {cost_below stops at the bound with a partial cost that is not below it, and at most the full cost} -body {
    set full [opt::cost [opt::worst_over dtc $d $cx] $tg [opt::area dtc $d] $lim]
    set part [opt::cost_below dtc $d $cx $tg $lim [expr {0.5 * $full}]]
    list [expr {$part >= 0.5 * $full}] [expr {$part <= $full}]
} -result {1 1}
test speed-3 {a remembered part is the part: the latch of dt at one context, cold and warm} -body {
    set c [ctx tt 27 1.65 1e-3]
    array unset model::memo
    set cold [dt::evaluate $c [dict get $designs dt]]
    set warm [dt::evaluate $c [dict get $designs dt]]
    expr {$cold eq $warm}
} -result 1

# ---- wiring from a layout's extraction (--wiring, sizer/wiring.tcl)
set wcase [file join $tdir cases sizer]
test wiring-1 {a wiring file reads into F per role} -body {
    dict map {k v} [wiring::read [file join $wcase wiring_ok.txt]] { format %.3g $v }
} -result {fn 1e-14 sn 2e-14 out 5e-15 tail 4e-14 clki 2e-14 clkb 1e-14 tl 1.2e-14 in 8e-15 clk 3e-15 logic 2e-15}
test wiring-1b {the wiring files in the tree read: the old layout's extraction and the DTC's target} -body {
    lmap f {wiring_dtc.txt wiring_dtc_target.txt} { llength [dict keys [wiring::read [file join $root sizer $f]]] }
} -result {10 10}
test wiring-1c {scripts/wiring_from_pex.tcl: one line per role of wiring::nets, each the mean of its nets} -body {
    set out [file join $scratch wiring_from_pex.txt]
    exec tclsh [file join $root scripts wiring_from_pex.tcl] [file join $wcase pex_caps_ok.txt] $out
    dict map {k v} [wiring::read $out] { format %.3g $v }
} -result {fn 1.1e-14 sn 2e-14 out 5e-15 tail 4e-14 clki 2e-14 clkb 1e-14 tl 1.2e-14 in 8e-15 clk 3e-15 logic 2e-15}
test wiring-2 {a missing role, a bad value, an unknown role and a missing file are errors naming the cause} -body {
    lmap f {wiring_missing_role.txt wiring_bad_value.txt wiring_unknown_role.txt no_such_file.txt} {
        catch {wiring::read [file join $wcase $f]} m; set m }
} -match glob -result {*role 'clkb' missing* *:2: expected 'ROLE fF'* *:7: unknown role 'TL'* *missing (run: make wiring)*}
test wiring-3 {the wiring lands on its nodes: fn (and, in the DTC, the pair's drain) and the outputs, exactly} -body {
    set c [ctx tt 27 1.65 1e-3]
    set d [dict get $designs dtc]
    model::set_wiring {}
    set c0 [dt::caps $c $d]; set e0 [dict get [dtc::extra $c $d] cfn_add]
    model::set_wiring [wiring::read [file join $wcase wiring_ok.txt]]
    set c1 [dt::caps $c $d]; set e1 [dict get [dtc::extra $c $d] cfn_add]
    model::set_wiring {}
    list [format %.3g [expr {[dict get $c1 cfn] - [dict get $c0 cfn]}]] [format %.3g [expr {$e1 - $e0}]] \
        [format %.3g [expr {[dict get $c1 clout] - [dict get $c0 clout]}]]
} -result {9e-15 2e-14 4e-15}
test wiring-4 {with wiring the DTC is slower and the DT's clock buffer wider (the DTC's second stage is its knob Wck); without, the figures are back to the last digit} -body {
    set c [ctx ss 85 1.3 1e-3]
    set d [dict get $designs dtc]
    model::set_wiring {}
    set f0 [dtc::evaluate $c $d]; set b0 [dict get [dt::instances [dict get $designs dt]] MCKN2]; set k0 [dict get [dtc::instances $d] MCKN2]
    model::set_wiring [wiring::read [file join $wcase wiring_ok.txt]]
    set f1 [dtc::evaluate $c $d]; set b1 [dict get [dt::instances [dict get $designs dt]] MCKN2]; set k1 [dict get [dtc::instances $d] MCKN2]
    model::set_wiring {}
    list [expr {[dict get $f1 delay] > [dict get $f0 delay]}] [expr {[lindex $b1 0] > [lindex $b0 0]}] \
        [expr {[lindex $k0 0] == [dict get $d Wck] && [lindex $k1 0] == [dict get $d Wck]}] [expr {[dtc::evaluate $c $d] eq $f0}]
} -result {1 1 1 1}
test wiring-6 {the new roles reach the model: the input pins' wiring lowers the kickback as C_src grows; the clock pin, output stage and TL wiring raise the DTC's energy by their charge} -body {
    set c [ctx tt 27 1.9 1e-3]
    set d [dict get $designs dtc]
    set base {fn 1e-15 sn 0.0 out 1e-15 tail 0.0 clki 0.0 clkb 0.0 tl 0.0 in 0.0 clk 0.0 logic 0.0}
    model::set_wiring $base; set f0 [dtc::evaluate $c $d]
    model::set_wiring [dict replace $base in 20e-15]; set fi [dtc::evaluate $c $d]
    model::set_wiring [dict replace $base clk 10e-15 logic 5e-15 tl 12e-15]; set fe [dtc::evaluate $c $d]
    model::set_wiring {}
    list [close_to [dict get $fi kickback] [expr {[dict get $f0 kickback] * (200e-15 + [dict get [model::tail_op $c 16 0.5 1 0.5] cgg_in]) / (220e-15 + [dict get [model::tail_op $c 16 0.5 1 0.5] cgg_in])}] 1e-9] \
        [close_to [expr {[dict get $fe energy] - [dict get $f0 energy]}] [expr {(10e-15 + 2 * 5e-15) * 3.3 * 3.3 + 12e-15 * (3.3 - [dtc::tl_reset [dict get $c tab] 3.3]) * 3.3}] 1e-6]
} -result {1 1}
test wiring-5 {predict with a bad wiring file: exit 1, the cause named} -body {
    run_sizer predict --topology DT --wiring [file join $wcase wiring_bad_value.txt]
} -match glob -result {1 *wiring_bad_value.txt:2: expected 'ROLE fF'*}

# ---- energy: the input stage's reset charge (docs/sizer-derivation.md section 8)
test energy-1 {q_input_reset: none below Vth, then linear in Vcm - Vth with Cch + Cs as slope} -body {
    model::set_wiring {}
    set c [ctx tt 27 0.5 1e-3]
    set tab [dict get $c tab]
    set vth [dev::vth $tab nfet 0.5]
    set in [model::tail_op $c 48 0.5 2 0.5]
    set q0 [model::q_input_reset $c $in 48 0.5 2 0.5]
    set c1 [dict replace $c vcm [expr {$vth + 1.0}]]
    set q1 [model::q_input_reset $c1 $in 48 0.5 2 0.5]
    set cch [expr {2.0 * (48 * [devtable::sat $tab nfet 0.5 cgg_w 3.3] - 2.0 * [dev::cgd nfet 48])}]
    set cs [expr {2.0 * [dev::cdb $tab nfet 0.5 48 [sizes::fingers 48 1] s] + [dev::cdb $tab nfet 0.5 2]}]
    list $q0 [close_to $q1 [expr {$cch + $cs}] 1e-12]
} -result {0.0 1}

# ---- the clock edge, the input stage's start and the latch's finish (docs/sizer-derivation.md#edge)
test edge-1 {the tail's bias with body effect and triode: the DT probe at CM 1.9 V, tt/27 (ngspice 496 uA, tail node 0.83 V)} -body {
    set in [model::tail_op [ctx tt 27 1.9 1e-3] 48 0.5 2 0.5]
    list [close_to [dict get $in itail] 496e-6 0.10] [expr {abs([dict get $in vtail] - 0.83) < 0.05}]
} -result {1 1}
set fh [open [file join $tdir cases sizer probe_tt27.txt]]; set probe [split [read $fh] \n]; close $fh
set n 0
foreach line $probe {
    if {[string trim $line] eq "" || [string match #* $line]} continue
    lassign [lmap p [split $line |] {string trim $p}] topo knobs cm meas
    test edge-probe-[incr n] "$topo at CM $cm V, tt/27, 1 mV: the model's delay within the band (15 %) of ngspice's $meas s" -body {
        model::set_wiring {}
        set f [[string tolower $topo]::evaluate [ctx tt 27 $cm 1e-3] $knobs]
        set err [expr {([dict get $f delay] - $meas) / $meas}]
        expr {abs($err) <= 0.15 ? "in" : "out by [format %+.1f [expr {$err * 100}]] %"}
    } -result in
}
# the ST's first phase ends where M3/M4 turn on with their sources on X: Vthn plus its body
# effect below VDD; measured X where the output has left VDD by 0.1 V, a little below that point
set fh [open [file join $tdir cases sizer probe_st_turn_on.txt]]; set stprobe [split [read $fh] \n]; close $fh
set n 0
set st_probed {Win 48 Lin 0.5 Wtail 4 Ltail 0.5 Wn 4 Wp 4 Wcap 8}
foreach line $stprobe {
    if {[string trim $line] eq "" || [string match #* $line]} continue
    lassign [lmap p [split $line |] {string trim $p}] corner temp cm xmeas meas
    incr n
    test st-turn-on-$n "ST at $corner/$temp, CM $cm V: M3/M4 turn on 0...0.25 V above the measured X ($xmeas V) where the output starts to fall" -body {
        set tab [dict get [ctx $corner $temp $cm 1e-3] tab]
        set vx [expr {3.3 - [st::x_turn_on $tab 3.3]}]
        expr {$vx >= $xmeas && $vx <= $xmeas + 0.25 ? "in" : "X at turn-on [format %.3f $vx] V"}
    } -result in
    test st-probe-$n "ST at $corner/$temp, CM $cm V, 1 mV: the model's delay within the band (15 %) of ngspice's $meas s" -body {
        model::set_wiring {}
        set f [st::evaluate [ctx $corner $temp $cm 1e-3] $st_probed]
        set err [expr {([dict get $f delay] - $meas) / $meas}]
        expr {abs($err) <= 0.15 ? "in" : "out by [format %+.1f [expr {$err * 100}]] %"}
    } -result in
}
set fh [open [file join $tdir cases sizer probe_corners.txt]]; set cprobe [split [read $fh] \n]; close $fh
set n 0
foreach line $cprobe {
    if {[string trim $line] eq "" || [string match #* $line]} continue
    lassign [lmap p [split $line |] {string trim $p}] topo knobs corner temp cm meas
    test corner-probe-[incr n] "$topo at $corner/$temp, CM $cm V, 1 mV: the model's delay within the band (15 %) of ngspice's $meas s" -body {
        model::set_wiring {}
        set f [[string tolower $topo]::evaluate [ctx $corner $temp $cm 1e-3] $knobs]
        set err [expr {([dict get $f delay] - $meas) / $meas}]
        expr {abs($err) <= 0.15 ? "in" : "out by [format %+.1f [expr {$err * 100}]] %"}
    } -result in
}
set fh [open [file join $tdir cases sizer probe_dtc_redesign.txt]]; set rprobe [split [read $fh] \n]; close $fh
set n 0
foreach line $rprobe {
    if {[string trim $line] eq "" || [string match #* $line]} continue
    lassign [lmap p [split $line |] {string trim $p}] knobs wfile corner temp cm q meas label
    set band [dict get {delay 0.15 noise 0.20} $q]
    test redesign-probe-[incr n] "the redesigned DTC ($label) at $corner/$temp, CM $cm V, with $wfile: the model's $q within the band ([expr {int($band * 100)}] %) of ngspice's $meas" -body {
        model::set_wiring [wiring::read [file join $root sizer $wfile]]
        set f [dtc::evaluate [ctx $corner $temp $cm 1e-3] $knobs]
        model::set_wiring {}
        set err [expr {([dict get $f $q] - $meas) / $meas}]
        expr {abs($err) <= $band ? "in" : "out by [format %+.1f [expr {$err * 100}]] %"}
    } -result in
}
# the DT's latch tail is not saturated when the regeneration starts: measured (DT, Wtail2 4,
# Wp 6, the outputs at 0.7 V) 270 uA with TL at 2.57 V at fnsp/85, 299 uA at tt/27 (outputs at 0.8 V)
test latch-tail-1 {the latch tail in series with the latch pMOS: within 10 % of the measured current, well below its saturation} -body {
    set out {}
    foreach {corner temp vout meas} {fnsp 85 0.7 270e-6 tt 27 0.8 299e-6} {
        set tab [dict get [ctx $corner $temp 2.5 1e-3] tab]
        lassign [dt::latch_tail $tab 3.3 {{4 3.3}} 6 $vout] i2 vgp
        lappend out [close_to $i2 $meas 0.10] [expr {$i2 < 0.8 * [dev::id $tab pfet 0.5 4 3.3]}]
    }
    return $out
} -result {1 1 1 1}
test latch-tail-2 {the crowbar: while MR holds the outputs low the latch tail carries more than at the regeneration start, as measured (DT tt/27: 411 uA)} -body {
    set c [ctx tt 27 2.5 1e-3]
    set d {Win 48 Lin 0.5 Wtail1 4 Ltail 1.0 WR 3 Wn 1 Wp 6 Wtail2 4 Wcap 2}
    lassign [dt::latch $c $d [dev::vth [dict get $c tab] nfet 0.5]] i2 v_rel gmr gm_latch v_top i2_cb
    list [close_to $i2_cb 411e-6 0.10] [expr {$i2_cb > $i2}]
} -result {1 1}
test edge-2 {the body effect: 0 at Vsb 0, the measured steps at 1 and 2 V, linear between and beyond} -body {
    set tab [dict get [ctx tt 27 1.65 1e-3] tab]
    set v0 [dev::vth $tab nfet 0.5]
    set d1 [expr {[devtable::sscalar $tab nfet 0.5 vth_sb1] - $v0}]
    set d2 [expr {[devtable::sscalar $tab nfet 0.5 vth_sb2] - $v0}]
    list [dev::dvth_body $tab nfet 0.5 0.0] [close_to [dev::dvth_body $tab nfet 0.5 0.5] [expr {$d1 / 2}] 1e-9] \
        [close_to [dev::dvth_body $tab nfet 0.5 2.0] $d2 1e-9] [close_to [dev::dvth_body $tab nfet 0.5 3.0] [expr {2 * $d2 - $d1}] 1e-9] \
        [expr {$d1 > 0.1 && $d2 > $d1}]
} -result {0.0 1 1 1 1}
test edge-3 {the tail from triode to saturation: slope 1/Ron at small Vds, Isat at large} -body {
    set tab [dict get [ctx tt 27 1.65 1e-3] tab]
    set isat [dev::id $tab nfet 0.5 2 3.3]
    set ron [dev::ron $tab nfet 0.5 2]
    list [close_to [dev::id_vds $tab nfet 0.5 2 3.3 0.01] [expr {0.01 / $ron}] 0.01] \
         [close_to [dev::id_vds $tab nfet 0.5 2 3.3 3.3] $isat 0.01]
} -result {1 1}
test edge-4 {the latch's finish: without a common-mode rise it is the plain regeneration to VDD - 2*v_start; a rise only shortens it} -body {
    set plain [model::tlatch_rising 20e-15 200e-6 0.01 0.8 0.8 0.0 3.3]
    set ref [model::tlatch 20e-15 200e-6 0.01 [expr {3.3 - 2 * 0.8}]]
    set rise [model::tlatch_rising 20e-15 200e-6 0.01 0.8 1.3 300e-6 3.3]
    list [close_to $plain $ref 1e-3] [expr {$rise < $plain}]
} -result {1 1}

# ---- the DTC redesign (docs/sizer-derivation.md sections 4 and 6a): isolated-well Msw, the latch
# tail Mtail2 on CLKB as in the DT (the self-timed Mtail2/Mtail3 variant was dropped), the reset's
# memory in the noise row, the kit's finger splits
set dtc_redesign {Win 112 Lin 0.5 Wtail1 10 Ltail 0.5 WR 2 Wn 1 Wp 4 Wtail2 5 Wcap 3 Wc 2 Wsw 20 Wck 2}
test redesign-tail-1 {the DTC's latch stage is the DT's, its tail Mtail2 on CLKB: the same tail current, release level and t_b as dt::latch gives for the same Wtail2 / Wp / WR / Wn} -body {
    model::set_wiring [wiring::read [file join $root sizer wiring_dtc_target.txt]]
    set out {}
    foreach {corner temp cm} {tt 27 1.3 ss 85 2.5} {
        set c [ctx $corner $temp $cm 1e-3]
        set vthn [dev::vth [dict get $c tab] nfet 0.5]
        lassign [dt::latch $c $dtc_redesign $vthn] i2 v_rel
        set f [dtc::evaluate $c $dtc_redesign]
        lappend out [close_to [dict get $f tb] [expr {[dict get $f clout] * $vthn / (0.5 * $i2)}] 1e-9] \
            [expr {$v_rel > 1.3 && $v_rel < 2.0}]
    }
    model::set_wiring {}
    return $out
} -result {1 1 1 1}
test redesign-tail-2 {no Mtail3; Mtail2 in two fingers where the kit takes them (5 um: 2; 4 um: 1, since pfet 4/0.5 in 2 fingers is refused); CLKB loads Mtail2 again: the buffer's first stage follows Wtail2 by fan-out 4, in the model and in the instances} -body {
    set s5 [dtc::instances $dtc_redesign]
    set s4 [dtc::instances [dict replace $dtc_redesign Wtail2 4]]
    set s8 [dtc::instances [dict replace $dtc_redesign Wtail2 8]]
    set w5 [dtc::clkbuf_widths $dtc_redesign]; set w8 [dtc::clkbuf_widths [dict replace $dtc_redesign Wtail2 8]]
    list [dict exists $s5 Mtail3] [dict get $s5 Mtail2] [dict get $s4 Mtail2] [dict get $s8 Mtail2] \
        [expr {[lindex $w8 0] > [lindex $w5 0]}] [close_to [lindex $w8 0] [expr {(8 + 3.0 * 2) / 12.0}] 0.01] \
        [expr {[lindex [dict get $s8 MCKN1] 0] == [lindex $w8 0]}] [expr {[lindex [dict get $s8 MCKP1] 0] == [lindex $w8 1]}] [lindex [dict get $s5 MCKN2] 0]
} -result {0 {5 0.5 2 1} {4 0.5 1 1} {8 0.5 2 1} 1 1 1 1 2}
test redesign-tail-3 {Mtail2's gate loads CLKB in the buffer model: without it CLKB's edge comes earlier; with the target wiring the DTC's delay is within the band of ngspice at ss/85, CM 1.3 V (W0: 1.365 ns)} -body {
    model::set_wiring [wiring::read [file join $root sizer wiring_dtc_target.txt]]
    set c [ctx ss 85 1.3 1e-3]
    set tab [dict get $c tab]
    set w [dtc::clkbuf_widths $dtc_redesign]
    set ci [expr {[dev::cgg_on $tab nfet 0.5 10 3.3] + [dev::cgg_on $tab pfet 0.5 2.0 3.3] + [model::wire clki]}]
    set with [model::clkbuf $c $w [expr {[dev::cgg_on $tab pfet 0.5 5 3.3] + [model::wire clkb]}] $ci]
    set without [model::clkbuf $c $w [model::wire clkb] $ci]
    set d [dict get [dtc::evaluate $c $dtc_redesign] delay]
    model::set_wiring {}
    list [expr {[dict get $with t_clkb] > [dict get $without t_clkb] + 5e-12}] [close_to $d 1.36455e-9 0.15]
} -result {1 1}
# the bench's energy of the CLKB-tailed redesign with its target wiring at CM 2.5 V (the study's
# tb_energy): the model is low by 14-17 %, inside the DTC's energy margin (25 %)
test redesign-energy-1 {the DTC's energy with the latch tail on CLKB: 14-20 % under ngspice at ss/85 and fnsp/85, CM 2.5 V (7.38 / 7.23 / 7.59 / 7.43 pJ)} -body {
    model::set_wiring [wiring::read [file join $root sizer wiring_dtc_target.txt]]
    set out {}
    foreach {corner wt wc meas} {ss 12 3 7.3821e-12 ss 12 1.5 7.2293e-12 fnsp 12 3 7.59395e-12 fnsp 12 1.5 7.4347e-12} {
        set e [dict get [dtc::evaluate [ctx $corner 85 2.5 1e-3] [dict replace $dtc_redesign Wtail1 $wt Wcap $wc]] energy]
        set err [expr {($e - $meas) / $meas}]
        lappend out [expr {$err < -0.10 && $err > -0.20 ? "in" : [format %+.1f%% [expr {100 * $err}]]}]
    }
    model::set_wiring {}
    return $out
} -result {in in in in}
# the bench's memory_v (the threshold's shift with the previous decision) on the study's designs
# at ss/85, CM 2.5 V, target wiring: pair 112 / 96 um -137 / -43 uV, Mtail1 12 um -145 uV, MCAP 1.5 um
# (and MCKN2 3) -168 uV
test redesign-memory-1 {the reset's memory: within 20 uV of the bench's memory_v on four designs at ss/85, CM 2.5 V; larger with a wider pair, more tail current and less MCAP, as measured} -body {
    model::set_wiring [wiring::read [file join $root sizer wiring_dtc_target.txt]]
    set c [ctx ss 85 2.5 1e-3]
    set out {}
    foreach {k v meas} {Win 112 -137e-6 Win 96 -43e-6 Wtail1 12 -145e-6 Wcap 1.5 -168e-6} {
        set d [dict replace $dtc_redesign $k $v]
        if {$k eq "Wcap"} { dict set d Wck 3 }
        set m [dict get [dtc::evaluate $c $d] memory]
        lappend out [expr {abs($m - $meas) <= 20e-6 ? "in" : [format %.0f [expr {$m * 1e6}]]}]
        lappend ms $m
    }
    model::set_wiring {}
    lassign $ms m112 m96 mt12 mc15
    list {*}$out [expr {$m112 < $m96 && $mt12 < $m112 && $mc15 < $m112}]
} -result {in in in in 1}
test redesign-memory-2 {the memory is the slow reset's: none at tt/27 CM 1.65 V or ss/85 CM 1.3 V (the bench: -12 / -20 uV on the pair-112 cells), and it does not turn positive for a narrow pair} -body {
    model::set_wiring [wiring::read [file join $root sizer wiring_dtc_target.txt]]
    set out [list [dict get [dtc::evaluate [ctx tt 27 1.65 1e-3] $dtc_redesign] memory] \
        [dict get [dtc::evaluate [ctx ss 85 1.3 1e-3] $dtc_redesign] memory] \
        [dict get [dtc::evaluate [ctx ss 85 2.5 1e-3] [dict replace $dtc_redesign Win 64]] memory]]
    model::set_wiring {}
    return $out
} -result {0.0 0.0 0.0}
test redesign-noise-1 {the noise row at ss/85, CM 2.5 V follows the measured trend over the pair: 64 / 96 / 112 um 203.7 / 160.3 / 217.1 uV: narrowest and widest noisier than 96 um, 112 um the noisiest; more tail current at 112 um noisier (229.5 uV)} -body {
    model::set_wiring [wiring::read [file join $root sizer wiring_dtc_target.txt]]
    set c [ctx ss 85 2.5 1e-3]
    foreach w {64 96 112} { dict set nz $w [dict get [dtc::evaluate $c [dict replace $dtc_redesign Win $w]] noise] }
    set nt [dict get [dtc::evaluate $c [dict replace $dtc_redesign Wtail1 12]] noise]
    model::set_wiring {}
    list [expr {[dict get $nz 64] > [dict get $nz 96]}] [expr {[dict get $nz 112] > [dict get $nz 96] * 1.15}] \
        [expr {[dict get $nz 112] > [dict get $nz 64]}] [expr {$nt > [dict get $nz 112]}]
} -result {1 1 1 1}
# measured: Mtail2 8 / MR 2 um (the sizer's design before the condition) gave the noise bench a
# window of 40 ps (the outputs' common mode had moved VDD/10 before the input stage integrated),
# the final DTC (Mtail2 5 / MR 2) 270 ps, Mtail2 6 / MR 2 with M9/M10 2 um 225 ps
test redesign-held-1 {MR holds the outputs below VDD/10 while the latch tail is on in the final DTC, not with Mtail2 8 / MR 2 um (as the bench's window showed); MR 3 holds them again; the DTC's targets carry the condition, the DT's do not} -body {
    model::set_wiring [wiring::read [file join $root sizer wiring_dtc_target.txt]]
    set c [ctx ss 85 2.5 1e-3]
    set out [lmap ch {{} {Wtail2 8} {Wtail2 8 WR 3}} { expr {[dict get [dtc::evaluate $c [dict merge $dtc_redesign {Win 96 Wtail1 11} $ch]] held_ratio] <= 1.0} }]
    model::set_wiring {}
    set spec [spec::read [file join $root spec comparator.spec]]
    list {*}$out [expr {"held_ratio" in [opt::targets $spec dtc]}] [expr {"held_ratio" in [opt::targets $spec dt]}]
} -result {1 0 1 1 0}
test bench-sigma-1 {the bench's fitted sigma with a memory: sig at none, about 1.5 sig at mem = sig (more than the root sum of squares), rising in mem, the same at +-mem} -body {
    list [format %.4f [model::bench_sigma 1.0 0.0]] [expr {[model::bench_sigma 1.0 1.0] > sqrt(2.0) * 1.05}] \
        [expr {[model::bench_sigma 1.0 0.3] < [model::bench_sigma 1.0 0.6]}] [expr {[model::bench_sigma 2e-4 -1e-4] == [model::bench_sigma 2e-4 1e-4]}] \
        [close_to [model::bench_sigma 153.7e-6 137e-6] 217.1e-6 0.02]
} -result {1.0000 1 1 1 1}
test redesign-msw-1 {Msw's body effect is gone: the pair's saturation limit lies one body-free Msw threshold above the pair's edge, 0.2 V and more below where a body-affected Msw would put it at CM 2.5 V} -body {
    model::set_wiring [wiring::read [file join $root sizer wiring_dtc_target.txt]]
    set out {}
    foreach {corner temp} {tt 27 fnsp 85} {
        set c [ctx $corner $temp 2.5 1e-3]
        set tab [dict get $c tab]
        set f [dtc::evaluate $c $dtc_redesign]
        set in [model::tail_op $c 112 0.5 10 0.5]
        set edge [expr {2.5 - [dev::vth $tab nfet 0.5] - [dev::dvth_body $tab nfet 0.5 [dict get $in vtail]]}]
        lappend out [close_to [dict get $f v_sat] [expr {$edge + [dev::vth $tab nfet 0.5]}] 1e-9] [expr {[dev::dvth_body $tab nfet 0.5 $edge] > 0.2}]
    }
    model::set_wiring {}
    return $out
} -result {1 1 1 1}
test fingers-1 {no finger split the kit's model refuses: the redesign's Msw 20/0.5 takes 2 fingers, not 4; outside the refused windows the split is as before} -body {
    set bad {}
    foreach type {nfet pfet} { foreach L {0.5 1.0 2.0} { foreach even {0 1} {
        for {set k 2} {$k <= 520} {incr k} {
            set w [expr {$k <= 160 ? $k * 0.25 : $k - 120}]
            set nf [sizes::fingers $w $even $type $L]
            if {[sizes::bad_split $type $L $w $nf]} { lappend bad "$type $L $w $nf" }
        }
    }}}
    list $bad [sizes::fingers 20 0 nfet 0.5] [sizes::fingers 16 1 nfet 0.5] [sizes::fingers 6 1 nfet 1.0] \
        [sizes::fingers 112 1 nfet 0.5] [sizes::fingers 24 0 nfet 0.5] [sizes::fingers 5 0 pfet 0.5] [lindex [dtc::instances $dtc_redesign] [expr {[lsearch [dtc::instances $dtc_redesign] Msw1] + 1}]]
} -result {{} 2 2 1 24 5 1 {20 0.5 2 1}}
test fingers-2 {the refused windows as measured: nfet L 0.5 W 16-20 from 3 fingers, nfet L 1.0 W 6-7 from 2, pfet L 0.5 W 4-6 from 3 and W 3.25-4 at 2; W 15 and 20.5 pass, pfet 3.5 in 2 is refused, 4.5 in 2 taken} -body {
    lmap c {{nfet 0.5 16 3} {nfet 0.5 20 4} {nfet 0.5 15 3} {nfet 0.5 20.5 5} {nfet 0.5 18 2} {nfet 1.0 6 2} {nfet 1.0 7.5 2} {pfet 0.5 4 2} {pfet 0.5 5 2} {pfet 0.5 6 3}
            {pfet 0.5 3.5 2} {pfet 0.5 4.5 2} {pfet 0.5 6.5 4}} {
        sizes::bad_split {*}$c }
} -result {1 1 0 0 0 1 0 1 0 1 1 0 1}
# every split measured (2026-12-17, one op per device at the kit's tt ss ff sf fs): refused at any
# section, or taken at all five (tests/cases/sizer/refused_splits.txt)
test fingers-3 {sizes::bad_split refuses every split the kit's model refused and none that it took at all five sections} -body {
    set fh [open [file join $tdir cases sizer refused_splits.txt]]; set lines [split [read $fh] \n]; close $fh
    set wrong {}; set n 0
    foreach l $lines {
        if {[string trim $l] eq "" || [string match #* $l]} continue
        lassign $l verdict type L W nf
        incr n
        if {[sizes::bad_split $type $L $W $nf] != ($verdict eq "refused")} { lappend wrong $l }
    }
    list [expr {$n > 500}] $wrong
} -result {1 {}}

# ---- --unmet: the rows an unmet list names for a topology's schematic do not bind it
test unmet-1 {not binding: exactly the rows listed for that topology and the schematic source (not pex, not another topology's)} -body {
    set l [sizer::read_unmet [dict create unmet [file join $wcase unmet_rows.txt]] [spec::read]]
    list [opt::relaxed_rows $l DTC] [opt::relaxed_rows $l DT] [opt::relaxed_rows $l ST]
} -result {{energy kickback} noise {}}
test unmet-2 {the targets leave out the listed rows only; every other row keeps its margin} -body {
    set spec [spec::read]
    set all [opt::targets $spec dtc]
    set rel [opt::targets $spec dtc {energy kickback}]
    set kept {}
    foreach {row kind lim} $all { if {$row ni {energy kickback}} { lappend kept $row $kind $lim } }
    list [expr {$rel eq $kept}] [lmap {row kind lim} $rel {set row}]
} -result {1 {noise offset delay fclk held_ratio}}
test unmet-3 {a row not listed still binds: the unmeetable noise row fails the ST with its energy row listed; listed, the noise row lets it size, reported as not held} -body {
    set spec [file join $tdir cases sizer unmeetable.spec]
    lassign [run_sizer size --topology ST --spec $spec --statement $made_up --corner tt --dry-run --unmet [file join $wcase unmet_st_energy.txt]] rc1 out1
    lassign [run_sizer size --topology ST --spec $spec --statement $made_up --corner tt --dry-run --unmet [file join $wcase unmet_st_noise.txt]] rc2 out2
    list $rc1 [regexp {failing rows: noise} $out1] [regexp {not held, listed unmet: energy} $out1] \
        $rc2 [regexp {not held \(listed unmet for ST's schematic in unmet_st_noise.txt\): noise [0-9.]+ uV \(FAIL} $out2]
} -result {3 1 1 0 1}
test unmet-4 {the list is read as the checker reads it: a row the spec does not know is refused, naming file and line} -body {
    run_sizer size --topology ST --dry-run --corner tt --unmet [file join $wcase unmet_bad.txt]
} -match glob -result {1 *unmet_bad.txt:2: unknown row 'speed'*}

test offset-cm-1 {the offset row is judged at the mid-range CM only (its condition in the table): the other CMs' contexts carry no_offset and their offset does not count} -body {
    set spec [spec::read]
    set tabs [dict create tt [devtable::load [file join $tabdir tt.tcl]]]
    set cx [opt::contexts $tabs $spec 1e-3]
    set d [dict get $designs dtc]
    set flags [lsort -unique [lmap c $cx {list [dict get $c vcm] [dict get $c no_offset]}]]
    set at_mid [lmap c $cx {expr {[dict get $c no_offset] ? [continue] : [dict get [opt::figures dtc $c $d] offset]}}]
    set off [lmap c $cx {expr {[dict get $c no_offset] ? [dict get [opt::figures dtc $c $d] offset] : [continue]}}]
    list $flags [expr {[llength $at_mid] == 3 && [lindex [lsort -real $at_mid] 0] > 0}] [lsort -unique $off]
} -result {{{0.8 1} {1.65 0} {2.5 1}} 1 0.0}

cleanupTests
