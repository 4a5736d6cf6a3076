#!/usr/bin/env tclsh
# Figures a judged set must hold: measurements taken outside the set (an independent deck, a bench
# point run by hand) that the set's own figure at the same point must agree with, so that a set
# which leaves the point out, or reads it better than it measured, fails.
#
#   tclsh scripts/set_holds.tcl RESULTS CHECK EXPECTED...
#
# RESULTS: the set's records (scripts/check_spec.tcl's input, values in SI units); CHECK: the
# checker's output on it. EXPECTED: one figure a line ('#' starts a comment):
#   TOPO CORNER TEMP SOURCE ROW RELATION VALUE      e.g.  DTC ss 85 pex cm_high <= 2.3
# VALUE in the row's display unit (spec/comparator.spec), RELATION one of <= >= < > ==.
# A figure is held when the set has a record of it, its value (scaled to the display unit, a NaN
# never) meets RELATION VALUE, and the checker printed a verdict on it (PASS, UNMET or FAIL).
# Prints one line a figure and "set_holds: N of M held"; exit 0 all held, 1 any not, 2 malformed.
# the checker's own readers: check::records (lines and their file:line), check::parse (a results set)
source [file join [file dirname [file normalize [info script]]] check_spec.tcl]

namespace eval holds {}

# The checker's verdict on one figure, from its printed table ("" when it printed none):
# TOPO SOURCE CORNER/TEMPC ROW ... PASS | UNMET (listed ...) | FAIL ...
proc holds::verdict {check topo corner temp source row} {
    foreach line [split $check \n] {
        if {[lrange $line 0 3] ne [list $topo $source $corner/${temp}C $row]} continue
        if {[regexp {\s(PASS|UNMET \(listed[^)]*\)|FAIL)(\s|$)} $line -> v]} { return $v }
    }
    return ""
}

proc holds::main {argv} {
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh scripts/set_holds.tcl RESULTS CHECK EXPECTED..."; return 2
    }
    set expected [lassign $argv results checkfile]
    foreach f [list $results $checkfile {*}$expected] {
        if {![file readable $f]} { puts stderr "set_holds: cannot read $f"; return 2 }
    }
    if {[catch {spec::read} spec]} { puts stderr "set_holds: $spec"; return 2 }
    set fh [open $results]; set text [read $fh]; close $fh
    if {[catch {check::parse $text $spec $results} parsed]} { puts stderr "set_holds: malformed: $parsed"; return 2 }
    set figures [dict get $parsed figures]
    set fh [open $checkfile]; set check [read $fh]; close $fh
    set n 0; set held 0
    foreach f $expected {
        set fh [open $f]; set text [read $fh]; close $fh
        foreach {where line} [check::records $text $f] {
            if {[catch {llength $line} len] || $len != 7} {
                puts stderr "set_holds: $where: expected 'TOPO CORNER TEMP SOURCE ROW RELATION VALUE', got: $line"; return 2
            }
            lassign $line topo corner temp source row rel value
            if {![dict exists $spec $row]} { puts stderr "set_holds: $where: unknown row '$row'"; return 2 }
            if {$rel ni {<= >= < > ==}} { puts stderr "set_holds: $where: relation '$rel' is not one of <= >= < > =="; return 2 }
            if {![string is double -strict $value] || [spec::isnan $value]} {
                puts stderr "set_holds: $where: value '$value' is not a number"; return 2
            }
            incr n
            set key [list $topo $corner $temp $source $row]
            set what "$topo $source $corner/${temp}C $row $rel $value [dict get $spec $row unit] ($where)"
            if {![dict exists $figures $key]} {
                puts "NOT HELD $what: the set has no figure there"; continue
            }
            set si [lindex [dict get $figures $key] 0]
            # (a NaN cannot pass through expr: it is named, never compared)
            if {[spec::isnan $si]} { puts "NOT HELD $what: the set reads NaN"; continue }
            set shown [format %.4g [expr {$si / [dict get $spec $row scale]}]]
            if {![expr "$shown $rel $value"]} {
                puts "NOT HELD $what: the set reads $shown"; continue
            }
            set v [verdict $check $topo $corner $temp $source $row]
            if {$v eq ""} { puts "NOT HELD $what: the set reads $shown, but the checker printed no verdict on it"; continue }
            puts "HELD $what: the set reads $shown, judged $v"
            incr held
        }
    }
    if {$n == 0} { puts stderr "set_holds: no figure expected (empty files)"; return 2 }
    puts "set_holds: $held of $n held"
    expr {$held == $n ? 0 : 1}
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [holds::main $argv]
}
