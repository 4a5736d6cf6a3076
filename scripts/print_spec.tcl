#!/usr/bin/env tclsh
# Print the specification table: each limit beside the statement of work's figure (they are equal:
# spec/spec.tcl refuses an eased limit). --count prints one status line instead ("10 rows").
source [file join [file dirname [file normalize [info script]]] .. spec spec.tcl]
set s [spec::read]
if {[lindex $argv 0] eq "--count"} { puts "[dict size $s] rows, the statement's figures"; exit 0 }
puts [format "%-9s %-58s %-5s %-6s %-6s %-5s %s" row parameter unit SoW limit kind bench]
dict for {id r} $s {
    dict with r {
        puts [format "%-9s %-58s %-5s %-6s %-6s %-5s %s" $id $param $unit $sow $limit $kind $bench]
    }
}
