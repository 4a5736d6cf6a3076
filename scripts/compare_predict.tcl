#!/usr/bin/env tclsh
# The sizer against ngspice: predicted delay (over the overdrive sweep and CMs) and noise beside
# the benches' figures for one cell, corner and temperature, with the error in %.
#   tclsh scripts/compare_predict.tcl CELL CORNER TEMP [--band-delay 15] [--band-noise 20] [--delay-only|--noise-only] [--tag TAG]
# Reads build/sim/CELL/{delay,noise}/CORNER_TEMP[_TAG]/ (scripts/run_bench.sh) and runs
# `sizer.tcl predict` on the sizes in the cell's schematic, with the cell's target wiring
# (sizer/wiring_<cell less comparator_>_target.txt, the DTC's) where its schematic view carries
# one: scripts/netlist.sh puts that wiring on the nodes the benches simulate. Prints one line per point:
#   compare TOPO CORNER TEMP QUANTITY CM DVIN predicted simulated error% IN|OUT
# Exit 1 if any point falls outside its band, or a bench figure is missing; 2 on usage.
set root [file dirname [file dirname [file normalize [info script]]]]
lassign $argv cell corner temp
if {$temp eq ""} { puts stderr "usage: compare_predict.tcl CELL CORNER TEMP \[--band-delay %\] \[--band-noise %\]"; exit 2 }
set band [dict create delay 15.0 noise 20.0]
set delay_only 0
set noise_only 0
set tag ""
set opts [lrange $argv 3 end]
for {set i 0} {$i < [llength $opts]} {incr i} {
    switch -- [lindex $opts $i] {
        --delay-only { set delay_only 1 }
        --noise-only { set noise_only 1 }
        --tag { set tag _[lindex $opts [incr i]] }
        --band-delay { dict set band delay [lindex $opts [incr i]] }
        --band-noise { dict set band noise [lindex $opts [incr i]] }
        default { puts stderr "unknown option [lindex $opts $i]"; exit 2 }
    }
}
set topo [dict get {comparator_st ST comparator_dt DT comparator_dtc DTC} $cell]
proc slurp {f} { set h [open $f]; set s [read $h]; close $h; return $s }
# the wiring the cell's simulated view carries (scripts/netlist.sh, sim mode), if any
set wfile [file join $root sizer wiring_[string map {comparator_ ""} $cell]_target.txt]
set wiring [expr {[file exists $wfile] ? [list --wiring $wfile] : {}}]
proc predict {topo corner temp vcms dvins} {
    global root wiring
    set out [exec tclsh [file join $root sizer sizer.tcl] predict --topology $topo --corner $corner \
        --temp $temp --vcm [join $vcms ,] --overdrive [join $dvins ,] {*}$wiring]
    set p {}
    foreach line [split [string trim $out] \n] {
        set f [split $line " "]
        set kv {}
        foreach t [lrange $f 6 end] { lassign [split $t =] k v; dict set kv $k $v }
        dict set p [format %.4g [lindex $f 4]] [format %.4g [lindex $f 5]] $kv
    }
    return $p
}
set bad 0
set rows {}
# delay: bench data "cm dvin polarity delay correct"; the model is symmetric: mean of both polarities
if {!$noise_only} {
    set df [file join $root build sim $cell delay ${corner}_$temp$tag data.txt]
    if {![file exists $df]} { puts stderr "compare: no delay data $df"; exit 1 }
    set pts {}
    foreach line [split [string trim [slurp $df]] \n] {
        lassign $line cm dv pol d ok
        set key [list [format %.4g $cm] [format %.4g [expr {abs($dv)}]]]
        if {!$ok || ![string is double -strict $d]} { dict lappend pts $key NaN; continue }
        dict lappend pts $key $d
    }
    set cms [lsort -unique -real [lmap k [dict keys $pts] {lindex $k 0}]]
    set dvs [lsort -unique -real [lmap k [dict keys $pts] {lindex $k 1}]]
    set pred [predict $topo $corner $temp $cms $dvs]
    dict for {key ds} $pts {
        lassign $key cm dv
        set p [dict get $pred $cm $dv delay]
        if {"NaN" in $ds} { set sim NaN } else { set sim [expr {([tcl::mathop::+ {*}$ds]) / [llength $ds]}] }
        lappend rows [list delay $cm $dv $p $sim]
    }
}
# noise: the bench's row (at its CM) against the prediction at that CM, 1 mV
set nf [file join $root build sim $cell noise ${corner}_$temp$tag results.txt]
if {$delay_only} {
} elseif {[file exists $nf]} {
    foreach line [split [string trim [slurp $nf]] \n] {
        if {[lindex $line 4] ne "noise"} continue
        set cm 1.65
        # the fitted CM (cm=), or the CM a NaN figure failed at (fit_cm=: no decision to fit there)
        foreach kv [lrange $line 6 end] { if {[regexp {^(?:fit_)?cm=(.*)$} $kv -> v]} { set cm $v } }
        set cm [format %.4g $cm]
        set p [dict get [predict $topo $corner $temp [list $cm] {1e-3}] $cm 0.001 noise]
        lappend rows [list noise $cm 1e-3 $p [lindex $line 5]]
    }
} else { puts stderr "compare: no noise results $nf"; set bad 1 }
foreach r $rows {
    lassign $r q cm dv p sim
    if {![string is double -strict $sim] || [string match -nocase *nan* $sim]} {
        set err NaN; set in OUT
    } else {
        set err [expr {($p - $sim) / $sim * 100.0}]
        set in [expr {abs($err) <= [dict get $band $q] ? "IN" : "OUT"}]
        set err [format %+.1f $err]
    }
    if {$in eq "OUT"} { set bad 1 }
    puts [format "compare %-3s %-4s %3s %-5s %-5s %-7s %-11.4g %-11s %7s %s" $topo $corner $temp $q $cm $dv $p $sim $err $in]
}
exit $bad
