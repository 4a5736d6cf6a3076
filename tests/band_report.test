# tcltest suite: the full band run's committed report (scripts/band_report.tcl, docs/band-full.txt;
# make band-report, make check-band-report). Taken case: tests/fixtures/band_full/ (README.md there).
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set fx [file join $root tests fixtures band_full]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] band_report.[pid]]
file mkdir $tmp
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc spit {f t} { set fh [open $f w]; puts -nonewline $fh $t; close $fh; return $f }
proc br {args} {
    set rc [catch {exec tclsh [file join $::root scripts band_report.tcl] {*}$args 2>@1} out opts]
    if {$rc} { set rc [lindex [dict get $opts -errorcode] 2] }
    list $rc $out
}
proc counts {file} {
    lassign [br counts $file] rc out
    if {$rc} { error $out }
    set d {}; foreach l [split $out \n] { dict set d [lindex $l 0] [lindex $l 1] }; return $d
}
# the taken run written as a report
set report [file join $tmp report.txt]
br write [file join $fx band-full.txt] $report
# CI's band run, as band-ci writes it: the report's 1 mV points at CI's corners (tt/27, ss/85,
# snfp/85, snfp/0), and a noise line, which is not the report's
proc ci_lines {{map {}}} {
    set out {}
    foreach l [split [slurp $::report] \n] {
        if {[lindex $l 0] ne "compare" || [lindex $l 6] != 0.001} continue
        if {"[lindex $l 2]/[lindex $l 3]" ni {tt/27 ss/85 snfp/85 snfp/0}} continue
        lappend out [string map $map $l]
    }
    lappend out "compare DTC tt    27 noise 1.65  0.001   1.2e-04   1.1e-04  +9.1 IN"
    join $out \n
}

test report-1 {the committed report holds the whole grid once and its closing line counts its verdicts} -body {
    lassign [br check [file join $root docs band-full.txt]] rc out
    list $rc [regexp {945 points, \d+ in, \d+ out} $out]
} -result {0 1}

test report-2 {the taken run: 945 points, 247 out, 32 at 1 mV, every one at CM 0.8 V (ST 13, DT 9, DTC 10)} -body {
    set c [counts $report]
    lmap k {points in out out_1mv out_1mv_cm.0.8 out_1mv.ST out_1mv.DT out_1mv.DTC out_cm.0.8} { dict get $c $k }
} -result {945 698 247 32 32 13 9 10 238}

test report-3 {CI's points read as the report's: it holds} -body {
    lassign [br check $report --ci [spit $tmp/ci.txt [ci_lines]]] rc out
    list $rc [regexp {(\d+) of CI's points read as the report's, 0 differ} $out -> n] $n
} -result {0 1 36}

# one of CI's points otherwise, the rest as the report: stale, named
foreach {n what map} {
    4 {ngspice's delay 1.3 % longer} {"3.85053e-9 " "3.9e-9 "}
    5 {the sizer's delay doubled}     {"5.006e-09 " "1.0012e-08 "}
    6 {the verdict turned}            {"+30.0 OUT" "+30.0 IN"}
} {
    test report-$n "a point where CI measures otherwise ($what): the report is stale, that point named" -body {
        lassign [br check $report --ci [spit $tmp/ci$n.txt [ci_lines $map]]] rc out
        list $rc [llength [regexp -all -inline {FAIL stale report} $out]] [string match "*stale report at DTC tt/27, CM 0.8 V, 1 mV: CI measures *" $out]
    } -result {1 1 1}
}

test report-7 {a CI run that shares no point of a cell with the report cannot check it, and fails} -body {
    set ci [join [lmap l [split [ci_lines] \n] { if {[lindex $l 1] eq "DT"} continue; set l }] \n]
    lassign [br check $report --ci [spit $tmp/ci7.txt $ci]] rc out
    list $rc [string match "*cannot check: CI's band run shares no point of DT*" $out]
} -result {1 1}

# a report that is not the whole run fails its own check
foreach {n what edit} {
    8  {a corner/temperature of one cell missing} {regsub -all -line {^compare DT  ff    85 .*\n} $t {}}
    9  {one point twice}                          {regsub -line {^(compare ST  tt     0 delay 0.8   0.001 .*)$} $t "\\1\n\\1"}
    10 {the closing count not its lines'}         {string map {"698 points in, 247 out" "932 points in, 13 out"} $t}
    11 {one point dropped}                        {regsub -line {^compare DTC snfp  85 delay 2.5   0.1 .*\n} $t {}}
} {
    test report-$n "a report with $what fails its check" -body {
        set t [slurp $report]
        set t2 [eval $edit]
        if {$t2 eq $t} { error "the edit changed nothing" }
        lindex [br check [spit $tmp/r$n.txt $t2]] 0
    } -result 1
}

test report-12 {usage and unreadable input} -body {
    list [lindex [br check] 0] [lindex [br check $tmp/none.txt] 0] [lindex [br nonsense] 0] [lindex [br check $report --ci $tmp/none.txt] 0]
} -result {2 1 2 1}

# the documents state the report's counts (scripts/doc_figures.tcl, source bandfull)
test report-13 {a document still stating the earlier run's "13 out" against the report fails, naming both} -body {
    set c [counts [file join $root docs band-full.txt]]
    set f [spit $tmp/old.md "# Band\n\n<!--fig:bandfull.out-->13 of <!--fig:bandfull.points-->945 out.\n"]
    set rc [catch {exec tclsh [file join $root scripts doc_figures.tcl] check $f 2>@1} out]
    list $rc [string match "*bandfull.out: the document says 13, the flow prints [dict get $c out]*" $out] \
        [string match "*PASS * bandfull.points = 945*" $out]
} -result {1 1 1}

file delete -force $tmp
cleanupTests
