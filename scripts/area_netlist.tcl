#!/usr/bin/env tclsh
# A second computation of the schematic's area row: the device-area estimate (the sizer's, in
# docs/sizer-derivation.md: each device's footprint m (W/nf + 1.1) (nf (L + 0.8) + 0.8) um2, the sum
# doubled for routing and wells) recomputed from the netlisted devices, not from the sizer's sizes.
# It holds the sizer's arithmetic and units and that the figure is of the sizes the schematic holds.
#   tclsh scripts/area_netlist.tcl NETLIST TOPO
# Prints "TOPO tt 27 schematic area <m2> method=netlist devices=<n>"; exit 1 when the netlist holds
# no device or a device line lacks W, L or nf (the record then reads NaN).
lassign $argv file topo
if {$topo eq ""} { puts stderr "usage: area_netlist.tcl NETLIST TOPO"; exit 2 }
if {[catch {open $file} fh]} { puts "$topo tt 27 schematic area NaN method=netlist why=unreadable"; exit 1 }
# join continuation lines, then read each device instance (XM...) of a g5v0d10v5 model
set text [string map {"\n+" " "} [read $fh]]; close $fh
set sum 0.0; set n 0; set bad {}
foreach line [split $text \n] {
    if {![regexp -nocase {^XM\S*\s.*sky130_fd_pr__[np]fet_g5v0d10v5} $line]} continue
    set p [dict create m 1]
    foreach {- k v} [regexp -all -inline {\m(W|L|nf|m)=([0-9.eE+-]+)} $line] { dict set p $k $v }
    if {![dict exists $p W] || ![dict exists $p L] || ![dict exists $p nf]} { lappend bad [lindex $line 0]; continue }
    dict with p {
        set wf [expr {double($W) / $nf}]
        set sum [expr {$sum + $m * ($wf + 1.1) * ($nf * ($L + 0.8) + 0.8)}]
    }
    incr n
}
if {$n == 0 || [llength $bad]} {
    puts "$topo tt 27 schematic area NaN method=netlist devices=$n why=[expr {[llength $bad] ? "no_W_L_nf:[join $bad ,]" : "no_devices"}]"
    exit 1
}
puts [format "%s tt 27 schematic area %.6g method=netlist devices=%d" $topo [expr {2.0 * $sum * 1e-12}] $n]
