#!/usr/bin/env tclsh
# Fill the README's status table from what the flow measured.
#   tclsh scripts/status.tcl [README]
# Each flow stage writes one line into build/status/<cell>.<view> (for example "PASS 0 errors",
# "FAIL 2 rows", "match"); a view with no such file reads "not built". Nothing here is typed by hand.
set root [file dirname [file dirname [file normalize [info script]]]]
set readme [expr {[llength $argv] ? [lindex $argv 0] : [file join $root README.md]}]
set cells {comparator_st comparator_dt comparator_dtc}
set views {spec sch sim lay drc lvs pex}

proc cell_status {root cell view} {
    set f [file join $root build status $cell.$view]
    if {![file readable $f]} { return "not built" }
    set fh [open $f]; set s [string trim [gets $fh]]; close $fh
    expr {$s eq "" ? "?" : $s}
}

set table "| cell | [join $views { | }] |\n|[string repeat { --- |} [expr {[llength $views] + 1}]]\n"
foreach cell $cells {
    set row [lmap v $views {cell_status $root $cell $v}]
    append table "| $cell | [join $row { | }] |\n"
}
set fh [open $readme]; set text [read $fh]; close $fh
set begin "<!-- status:begin (scripts/status.tcl writes this table) -->"
set end "<!-- status:end -->"
set a [string first $begin $text]
set b [string first $end $text]
if {$a < 0 || $b < $a} { puts stderr "status: $readme has no status markers"; exit 1 }
set new "[string range $text 0 [expr {$a + [string length $begin] - 1}]]\n$table[string range $text $b end]"
if {$new ne $text} {
    set tmp $readme.tmp
    set fh [open $tmp w]; puts -nonewline $fh $new; close $fh
    file rename -force $tmp $readme
}
puts -nonewline $table
