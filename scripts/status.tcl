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

# Which rows are met and which stand on the unmet list, per cell and source, from CI's last checker
# table (build/results/short.check: every CI point, judged with spec/unmet.txt). A row is met when
# every figure of it PASSes; listed when any figure of it is UNMET (listed).
source [file join $root scripts check_spec.tcl]
proc rows_block {root} {
    set f [file join $root build results short.check]
    set l [check::read_list [file join $root spec unmet.txt] [spec::read]]
    set n [dict size [dict get $l measured]]
    set nb [dict size [dict get $l band]]
    set nn [dict size [dict get $l notbuilt]]
    set nf [dict size [dict get $l fault]]
    set ns [dict size [dict get $l second]]
    set out "The one list of what is not met or not built is \[`spec/unmet.txt`\](spec/unmet.txt): $n figures\
        not yet met at CI's points, $nb points where the sizer misses its band with ngspice, $nf row(s) of the\
        statement's planted faults not caught, $ns reported figure(s) their second measure does not bear out, and $nn parts of the statement not built yet. CI prints it,\
        measured beside limit and statement figure; no release is cut while it holds a row other than a miss\
        recorded out of reach.\n"
    if {![file readable $f]} { return "$out\n(no CI checker table in build/results/: run `make check-ci`)\n" }
    set fh [open $f]; set text [read $fh]; close $fh
    set st [dict create]
    foreach line [split $text \n] {
        if {![regexp {^(\S+)\s+(schematic|pex|rcx)\s+\S+\s+(\S+)\s} $line -> cell src row]} continue
        set k [list $cell $src]
        set v [expr {[regexp {  PASS( |$)} $line] ? "met" : ([regexp {  UNMET \(listed} $line] ? "listed" : "FAIL")}]
        if {![dict exists $st $k $row] || $v ne "met"} {
            if {!([dict exists $st $k $row] && [dict get $st $k $row] eq "FAIL")} { dict set st $k $row $v }
        }
    }
    append out "\n| cell | source | met at every CI point | on the unmet list | failing, not listed |\n| --- | --- | --- | --- | --- |\n"
    dict for {k rows} $st {
        set by [dict create met {} listed {} FAIL {}]
        dict for {row v} $rows { dict lappend by $v $row }
        append out "| [lindex $k 0] | [lindex $k 1] | [join [dict get $by met] {, }] | [join [dict get $by listed] {, }] | [join [dict get $by FAIL] {, }] |\n"
    }
    return $out
}
set begin "<!-- rows:begin (scripts/status.tcl writes this from build/results/short.check) -->"
set end "<!-- rows:end -->"
set fh [open $readme]; set text [read $fh]; close $fh
set a [string first $begin $text]
set b [string first $end $text]
if {$a >= 0 && $b > $a} {
    set block [rows_block $root]
    set new "[string range $text 0 [expr {$a + [string length $begin] - 1}]]\n$block[string range $text $b end]"
    if {$new ne $text} {
        set fh [open $readme.tmp w]; puts -nonewline $fh $new; close $fh
        file rename -force $readme.tmp $readme
    }
    puts -nonewline $block
}
