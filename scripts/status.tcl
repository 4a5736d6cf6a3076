#!/usr/bin/env tclsh
# The README's status: the per-cell view table and the rows block, from what the flow measured.
#   tclsh scripts/status.tcl                    print both from this build (make status; make's last step)
#   tclsh scripts/status.tcl --write [README]   write them into the README's marked blocks (make
#                                               status-readme, after a build that holds every view)
#   tclsh scripts/status.tcl --check [README]   hold the README's blocks against this build (make
#                                               check-status, part of make test): exit 1, naming each
#                                               line that differs
# Each flow stage writes one line into build/status/<cell>.<view> (for example "0 errors", "match
# uniquely"); a view with no such file reads "not built". The rows block comes from CI's checker
# table (build/results/short.check). Nothing here is typed by hand, and only --write changes a
# committed file: a partial build (make's typical run) prints its status and leaves the README's,
# which CI holds against its own whole build, as committed.
set root [file dirname [file dirname [file normalize [info script]]]]
set mode print
set readme [file join $root README.md]
if {[llength $argv]} {
    set mode [lindex $argv 0]
    if {$mode ni {--write --check} || [llength $argv] > 2} {
        puts stderr "usage: tclsh scripts/status.tcl \[--write|--check \[README\]\]"; exit 2
    }
    set mode [string range $mode 2 end]
    if {[llength $argv] == 2} { set readme [file normalize [lindex $argv 1]] }
}
set cells {comparator_st comparator_dt comparator_dtc}
set views {spec sch sim lay drc lvs pex}
source [file join $root scripts check_spec.tcl]

proc cell_status {root cell view} {
    set f [file join $root build status $cell.$view]
    if {![file readable $f]} { return "not built" }
    set fh [open $f]; set s [string trim [gets $fh]]; close $fh
    expr {$s eq "" ? "?" : $s}
}

proc status_block {root} {
    global cells views
    set table "| cell | [join $views { | }] |\n|[string repeat { --- |} [expr {[llength $views] + 1}]]\n"
    foreach cell $cells {
        set row [lmap v $views {cell_status $root $cell $v}]
        append table "| $cell | [join $row { | }] |\n"
    }
    return $table
}

# Which rows are met and which stand on the unmet list, per cell and source, from CI's last checker
# table (build/results/short.check: every CI point, judged with spec/unmet.txt). A row is met when
# every figure of it PASSes; listed when any figure of it is UNMET (listed).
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

# the README's marked blocks: name -> {begin-marker end-marker block}
set blocks [list \
    rows   [list "<!-- rows:begin (scripts/status.tcl writes this from build/results/short.check) -->" "<!-- rows:end -->" [rows_block $root]] \
    status [list "<!-- status:begin (scripts/status.tcl writes this table) -->" "<!-- status:end -->" [status_block $root]]]

if {$mode eq "print"} {
    dict for {name b} $blocks { puts -nonewline [lindex $b 2]; puts "" }
    exit 0
}
if {![file readable $readme]} { puts stderr "status: cannot read $readme"; exit 2 }
set fh [open $readme]; set text [read $fh]; close $fh
set differ 0
dict for {name b} $blocks {
    lassign $b begin end block
    set a [string first $begin $text]
    set z [string first $end $text]
    if {$a < 0 || $z < $a} { puts stderr "status: $readme has no $name markers"; exit 2 }
    set from [expr {$a + [string length $begin]}]
    set have [string range $text $from [expr {$z - 1}]]
    if {$mode eq "write"} {
        set text "[string range $text 0 [expr {$from - 1}]]\n$block[string range $text $z end]"
        continue
    }
    # check: line by line, the README's against this build's
    set hl [split [string trim $have \n] \n]; set bl [split [string trim $block \n] \n]
    for {set i 0} {$i < max([llength $hl], [llength $bl])} {incr i} {
        set h [lindex $hl $i]; set w [lindex $bl $i]
        if {$h ne $w} {
            incr differ
            puts "status: README's $name block, line [expr {$i + 1}]:\n  README: $h\n  build:  $w"
        }
    }
}
if {$mode eq "write"} {
    set fh [open $readme.tmp w]; puts -nonewline $fh $text; close $fh
    file rename -force $readme.tmp $readme
    puts "status: wrote the rows and status blocks of $readme"
    exit 0
}
if {$differ} {
    puts "status: FAIL: $differ line(s) of $readme's status differ from this build (make status-readme after a whole build writes them)"
    exit 1
}
puts "status: PASS: $readme's status is this build's"
exit 0
