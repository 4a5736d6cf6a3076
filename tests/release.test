# tcltest suite: make release is refused while the unmet list (spec/unmet.txt) holds a row.
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

proc release {args} {
    global root
    set rc 0
    if {[catch {exec bash [file join $root scripts release.sh] {*}$args 2>@1} out opts]} {
        set rc [lindex [dict get $opts -errorcode] 2]
    }
    list $rc $out
}

test release-1 {one row on the list: refused, the row named} -body {
    lassign [release --unmet [file join $here cases release unmet_one_row.txt] --dry-run] rc out
    list $rc [string match {*refused*1 figure(s) not yet met*DTC energy schematic tt 27*} $out]
} -result {1 1}

test release-2 {an empty list (comments only) opens the gate} -body {
    lassign [release --unmet [file join $here cases release unmet_empty.txt] --dry-run 1.0] rc out
    list $rc [string match {*would tag v1.0*} $out]
} -result {0 1}

test release-3 {the project's own list, through make release: refused while it holds a row, open when empty} -body {
    set fh [open [file join $root spec unmet.txt]]; set rows 0
    foreach l [split [read $fh] \n] { if {[regexp {^\s*[^#\s]} $l]} { incr rows } }
    close $fh
    set rc 0
    if {[catch {exec make -s -C $root release RELEASE_FLAGS=--dry-run 2>@1} out opts]} { set rc [lindex [dict get $opts -errorcode] 2] }
    expr {$rows > 0 ? $rc != 0 && [string match *refused* $out] : $rc == 0}
} -result 1

test release-4 {no list: refused as a usage error, not released} -body {
    lassign [release --unmet /nonexistent/unmet.txt --dry-run] rc out
    list $rc [string match {*cannot read*} $out]
} -result {2 1}

cleanupTests
