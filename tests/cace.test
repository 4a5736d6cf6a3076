# tcltest suite: the CACE datasheets (scripts/gen_cace.tcl; docs/cace.md).
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root spec spec.tcl]

test cace-1 {the committed cace/ equals a fresh generation from spec/ and bench/} -body {
    exec tclsh [file join $root scripts gen_cace.tcl] --check
} -match glob -result {gen_cace: cace/ matches a fresh generation*}

test cace-2 {every limit in the datasheets is the table's (not retyped)} -body {
    set fh [open [file join $root cace comparator_dtc.yaml]]; set y [read $fh]; close $fh
    set s [spec::read]
    set bad {}
    foreach {row unit} {delay ns kickback mV offset mV cm_low V cm_high V fclk MHz} {
        set lim [dict get $s $row limit]; set k [dict get $s $row kind]
        set want "[expr {$k eq "max" ? "maximum" : "minimum"}]: {value: [format %g $lim]}"
        if {![regexp "\n      $row:\n        [string map {\{ \\\{ \} \\\}} $want]\n" $y]} { lappend bad $row }
    }
    set bad
} -result {}

test cace-3 {rows CACE does not drive are named in the datasheet with their fallback} -body {
    set fh [open [file join $root cace comparator_st.yaml]]; set y [read $fh]; close $fh
    list [string match "*#   noise (*bench/tb_noise.sp via scripts/sim_point.sh*" $y] \
         [string match "*#   area (*" $y]
} -result {1 1}

cleanupTests
