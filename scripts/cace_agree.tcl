#!/usr/bin/env tclsh
# CACE's datasheet against CI's judged set: each figure a CACE run of a cell's typical datasheet
# reports (its summary.md, tt/27 C, schematic) must be the figure CI judged for the same cell, row
# and point (a record of build/results/short.txt). Both run the same bench deck; the cell's netlist
# is CACE's own capture of the schematic, so a view that differs from the judged one (wiring that
# only the project's netlist carries) shows here, as does a figure shown in another unit.
#
# usage: tclsh scripts/cace_agree.tcl TOPO SUMMARY.md RESULTS PARAMETER...
#   TOPO          the cell's topology as the records name it (ST, DT, DTC)
#   PARAMETER ... the CACE parameters the run measured (delay, energy, ...): every row of each (its
#                 Parameter cell names the bench, "(bench/tb_PARAMETER.sp)", as gen_cace.tcl writes
#                 it) must be in the summary with a figure
# The point is each row's typical one, as the typical datasheet runs it: its first corner (tt;
# tt_mm for the offset) at 27 C.
# A figure agrees when CACE's, read in the unit it is shown in, is within 0.1 % of the judged one
# plus half the last of CACE's three decimals: the two runs are one deck on electrically one
# netlist (measured: equal to six digits), and a factor of 2, a unit slip or the missing wiring
# (delay 31 % off) is far outside it.
# Prints AGREE / DISAGREE / MISSING per row; exit 0 all agree, 1 any other, 2 usage or bad input.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts check_spec.tcl]

namespace eval agree {
    variable rel 1e-3
    variable temp 27
    # figures CACE shows that are a note of a row's record: name -> {row note}
    variable notes {offset_mean {offset mean}}
}

# The summary's figures: row -> list of {value unit} (every value column that holds one), the
# parameter of each row (row -> bench name), and the netlist source it names. CACE marks an empty
# cell with a zero-width space.
proc agree::summary {text} {
    set source ""; set cols {}; set figs [dict create]; set params [dict create]
    foreach line [split $text \n] {
        regexp {\*\*netlist source\*\*:\s*(\S+)} $line -> source
        if {![string match |* [string trim $line]]} continue
        set cells [lmap c [lrange [split [string trim $line] |] 1 end-1] {string trim [string map [list \u200b ""] $c]}]
        if {"Result" in $cells} { set cols $cells; continue }
        if {![llength $cols] || [regexp {^:?-+:?$} [lindex $cells 0]]} continue
        if {[llength $cells] != [llength $cols]} { error "summary: a row of [llength $cells] cells under [llength $cols] columns: $line" }
        set row [lindex $cells [lsearch -exact $cols Result]]
        if {![regexp {\(bench/tb_(\S+)\.sp\)} [lindex $cells [lsearch -exact $cols Parameter]] -> param]} {
            error "summary: $row: no bench named in its Parameter cell"
        }
        dict set params $row $param
        set vals {}
        foreach c {{Min Value} {Typ Value} {Max Value}} {
            set i [lsearch -exact $cols $c]
            if {$i < 0} { error "summary: no column '$c'" }
            set v [lindex $cells $i]
            if {$v eq ""} continue
            if {![regexp {^(\S+)\s*(\S*)$} $v -> num unit] || ![string is double -strict $num]} {
                error "summary: $row: '$v' is not a figure with a unit"
            }
            lappend vals [list $num $unit]
        }
        dict set figs $row $vals
    }
    if {![llength $cols]} { error "summary: no table with a Result column" }
    if {"Parameter" ni $cols} { error "summary: no Parameter column" }
    list $source $figs $params
}

# One row: {verdict text}.
proc agree::row {spec topo figs judged row} {
    variable rel; variable temp; variable notes
    if {[dict exists $notes $row]} { lassign [dict get $notes $row] of note } else { set of $row; set note "" }
    set r [dict get $spec $of]
    set corner [lindex [dict get $r corners] 0]
    set unit [dict get $r unit]; set scale [dict get $r scale]
    set key [list $topo $corner $temp schematic $of]
    if {![dict exists $judged $key]} { return [list MISSING "$topo $row $corner/$temp: no judged record"] }
    lassign [dict get $judged $key] j extras
    if {$note ne ""} {
        set n [check::notes $extras]
        if {![dict exists $n $note]} { return [list MISSING "$topo $row $corner/$temp: the judged $of record has no $note="] }
        set j [dict get $n $note]
    }
    # (if, not expr: an expr whose result is NaN raises an error)
    if {[spec::isnan $j]} { set shown NaN } else { set shown [format %.6g [expr {$j / $scale}]] }
    if {![dict exists $figs $row] || ![llength [dict get $figs $row]]} {
        return [list MISSING "$topo $row $corner/$temp: CACE reports no figure (judged $shown $unit)"]
    }
    foreach f [dict get $figs $row] {
        lassign $f v u
        if {$u ne $unit} {
            return [list DISAGREE "$topo $row $corner/$temp: CACE shows $v $u, the table's unit is $unit (judged $shown $unit)"]
        }
        if {[spec::isnan $j]} {
            return [list DISAGREE "$topo $row $corner/$temp: CACE $v $unit, judged NaN"]
        }
        set ju [expr {$j / $scale}]
        set tol [expr {$rel * abs($ju) + 0.0005}]
        set d [expr {$v - $ju}]
        # (if, not expr: expr would read "+0.00" back as the number 0.0)
        if {$j == 0} { set pct - } else { set pct [format %+.2f [expr {100.0 * $d / $ju}]] }
        if {abs($d) > $tol} {
            return [list DISAGREE "$topo $row $corner/$temp: CACE $v $unit, judged $shown $unit ($pct %)"]
        }
    }
    list AGREE "$topo $row $corner/$temp: CACE $v $unit, judged $shown $unit ($pct %)"
}

proc agree::main {argv} {
    if {[llength $argv] < 4} {
        puts stderr "usage: tclsh scripts/cace_agree.tcl TOPO SUMMARY.md RESULTS PARAMETER..."; return 2
    }
    set want [lassign $argv topo sfile rfile]
    set spec [spec::read]
    if {[catch {
        foreach f [list $sfile $rfile] { if {![file readable $f]} { error "cannot read $f" } }
        set fh [open $sfile]; set stext [read $fh]; close $fh
        set fh [open $rfile]; set rtext [read $fh]; close $fh
        lassign [summary $stext] source figs params
        set judged [dict get [check::parse $rtext $spec [file tail $rfile]] figures]
    } err]} {
        puts "cace_agree: $err"; return 2
    }
    set bad 0
    if {$source ne "schematic"} {
        puts "DISAGREE $topo: CACE ran the '$source' netlist, the judged figures are the schematic's"; incr bad
    }
    set rows {}
    foreach p $want {
        set of [dict keys [dict filter $params value $p]]
        if {![llength $of]} { puts "MISSING $topo: CACE's summary has no parameter $p"; incr bad }
        foreach row $of {
            if {![dict exists $spec $row] && ![dict exists $agree::notes $row]} {
                puts "DISAGREE $topo: CACE shows '$row', not a row of the table"; incr bad; continue
            }
            lappend rows $row
        }
    }
    foreach row $rows {
        lassign [row $spec $topo $figs $judged $row] verdict text
        puts "$verdict $text"
        if {$verdict ne "AGREE"} { incr bad }
    }
    expr {$bad ? 1 : 0}
}

exit [agree::main $argv]
