# tcltest suite: the netlists' gates before any bench runs: scripts/check_models.sh (the kit's
# models accept every device at every corner) and scripts/wire_netlist.tcl (the DTC's target
# wiring on its nodes).
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
proc check_models {name} {
    global root here
    set rc [catch {exec bash [file join $root scripts check_models.sh] [file join $here cases models $name.spice] $name 2>@1} msg]
    list $rc $msg
}

test models-1 {nfet 20/0.5 in 4 fingers: refused at every corner, the device named} -body {
    lassign [check_models fingers_bad] rc msg
    list $rc [regexp -all {refuses Xmsw1 \(Fatal: Pclm} $msg]
} -result {1 5}

test models-2 {the same width in 2 fingers passes at every corner} -body {
    check_models fingers_good
} -result {0 {}}

proc wire {wfile out} {
    global root here
    catch {exec tclsh [file join $root scripts wire_netlist.tcl] [file join $here cases wire_netlist cell.spice] $wfile $out 2>@1} msg
    return $msg
}
test wire-1 {each net of a role gets the role's figure to VSS, before .ends; VDD/VSS none} -body {
    set out [file join [tcltest::temporaryDirectory] wired.spice]
    file delete $out
    wire [file join $here cases wire_netlist wiring_ok.txt] $out
    set f [open $out]; set t [read $f]; close $f
    list [regexp {\nCwire_FP FP VSS 1f\n} $t] [regexp {\nCwire_SP SP VSS 2f\n} $t] [regexp {\nCwire_TAIL TAIL VSS 4f\n} $t] \
        [regexp {\nCwire_TL TL VSS 7f\n} $t] [regexp {\nCwire_SRX2 SRX2 VSS 10f\n\.ends} $t] [regexp -all {\nCwire_} $t] [string match *Cwire_VDD* $t]
} -result {1 1 1 1 1 19 0}
test wire-2 {a wiring file without a role is refused, nothing written} -body {
    set out [file join [tcltest::temporaryDirectory] wired2.spice]
    file delete $out
    set bad [file join [tcltest::temporaryDirectory] wiring_no_tl.txt]
    set f [open $bad w]; puts $f "fn 1\nsn 2\nout 3\ntail 4\nclki 5\nclkb 6\nin 8\nclk 9\nlogic 10"; close $f
    list [string match "*role 'tl' missing*" [wire $bad $out]] [file exists $out]
} -result {1 0}

file delete [file join [tcltest::temporaryDirectory] wired.spice] [file join [tcltest::temporaryDirectory] wiring_no_tl.txt]
cleanupTests
