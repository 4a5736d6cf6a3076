# tcltest suite: a planted fault is caught only where the sound cell meets the row
# (scripts/fault_judge.tcl, called by scripts/sim_faults.sh).
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
proc judge {fault args} {
    global root here
    set d [file join $here cases fault_judge]
    set rc 0
    if {[catch {exec tclsh [file join $root scripts fault_judge.tcl] [file join $d $fault] [file join $d sound.txt] {*}$args 2>@1} out opts]} {
        set rc [lindex [dict get $opts -errorcode] 2]
    }
    list $rc [lindex [split $out \n] 0]
}
test fj-1 {wrong decisions at the mid CM, where the sound cell meets the row: caught} -body {
    lassign [judge fault_wrong_mid.txt delay@d_mid] rc out
    list $rc [string match {caught delay (d_mid): faulted NaN (wrong decisions), sound 1.17884e-09*} $out]
} -result {0 1}
test fj-2 {the same fault judged at the low CM, which the sound cell misses too: not a catch} -body {
    lassign [judge fault_wrong_mid.txt delay@d_low] rc out
    list $rc [string match {missed delay (d_low): the sound cell misses the row there too*} $out]
} -result {1 1}
test fj-3 {judged on the row's own figure (the worst CM, 0.8 V): the sound cell misses it, not a catch} -body {
    lassign [judge fault_wrong_mid.txt delay] rc out
    list $rc [string match {missed delay: the sound cell misses*} $out]
} -result {1 1}
test fj-4 {the mid CM's delay 1e-3 over its limit: caught; exactly at it: missed} -body {
    list [lindex [judge fault_mid_over.txt delay@d_mid] 0] [lindex [judge fault_mid_at.txt delay@d_mid] 0]
} -result {0 1}
test fj-5 {offset 1e-3 over its limit where the sound cell meets it: caught} -body {
    lindex [judge fault_offset_over.txt offset] 0
} -result 0
test fj-6 {a missing faulted figure is not a catch} -body {
    lassign [judge fault_no_delay.txt delay@d_mid] rc out
    list $rc [string match {missed delay (d_mid): no faulted figure*} $out]
} -result {1 1}
test fj-7 {two rows, one caught and one not: the fault is not caught} -body {
    lindex [judge fault_mid_over.txt delay@d_mid offset] 0
} -result 1
test fj-8 {an unknown row is a usage error} -body {
    lindex [judge fault_mid_over.txt speed] 0
} -result 2
cleanupTests
