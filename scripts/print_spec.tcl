#!/usr/bin/env tclsh
# Print the specification table: limit beside the statement of work's figure and the reason for a
# revision.  --count prints one status line instead ("10 rows, 0 revised").
source [file join [file dirname [file normalize [info script]]] .. spec spec.tcl]
set s [spec::read]
set revised [llength [lmap {id r} $s {if {[dict get $r revised] eq "-"} continue; set id}]]
if {[lindex $argv 0] eq "--count"} { puts "[dict size $s] rows, $revised revised"; exit 0 }
puts [format "%-9s %-58s %-5s %-6s %-6s %-5s %-12s %s" row parameter unit SoW limit kind bench revised]
dict for {id r} $s {
    dict with r {
        puts [format "%-9s %-58s %-5s %-6s %-6s %-5s %-12s %s" $id $param $unit $sow $limit $kind $bench $revised]
    }
}
