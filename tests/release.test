# tcltest suite: make release is refused while the unmet list (spec/unmet.txt) holds a row that may not
# stand at a release: a measured miss not marked out of reach, or a part not built. A miss marked out
# of reach passes only with its complete record (analysis, three attempts). Out-of-reach records and
# their schematics: the planted root tests/cases/unmet/tree (--root).
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set tree [file join $here cases unmet tree]

proc release {args} {
    global root
    set rc 0
    if {[catch {exec bash [file join $root scripts release.sh] {*}$args 2>@1} out opts]} {
        set rc [lindex [dict get $opts -errorcode] 2]
    }
    list $rc $out
}
# the gate on a case list of tests/cases/release/, with the planted root
proc gate {list args} {
    global here tree
    release --unmet [file join $here cases release $list] --root $tree --dry-run {*}$args
}

test release-1 {one measured row on the list: refused, the row named} -body {
    lassign [release --unmet [file join $here cases release unmet_one_row.txt] --dry-run] rc out
    list $rc [string match {*refused*holds 1 row(s) that block a release*DTC energy schematic tt 27, measured 3.19 pJ, not met and not recorded out of reach*} $out]
} -result {1 1}

test release-2 {an empty list (comments only) opens the gate} -body {
    lassign [release --unmet [file join $here cases release unmet_empty.txt] --dry-run 1.0] rc out
    list $rc [string match {*would tag v1.0*} $out]
} -result {0 1}

test release-3 {the project's own list, through make release: refused, naming a measured miss and a part not built} -body {
    set rc 0
    if {[catch {exec make -s -C $root release RELEASE_FLAGS=--dry-run 2>@1} out opts]} { set rc [lindex [dict get $opts -errorcode] 2] }
    list [expr {$rc != 0}] [string match *refused* $out] [regexp {not met and not recorded out of reach} $out] \
        [regexp {not built: flash4-table, .*\(issue 17\)} $out]
} -result {1 1 1 1}

test release-4 {no list: refused as a usage error, not released} -body {
    lassign [release --unmet /nonexistent/unmet.txt --dry-run] rc out
    list $rc [string match {*cannot read*} $out]
} -result {2 1}

test release-5 {the project's own list: every row blocks (none is recorded out of reach today), each named} -body {
    source [file join $root scripts check_spec.tcl]
    set l [check::read_list [file join $root spec unmet.txt] [spec::read]]
    set rows [expr {[dict size [dict get $l measured]] + [dict size [dict get $l notbuilt]] + [dict size [dict get $l band]] + [dict size [dict get $l fault]] + [dict size [dict get $l second]]}]
    lassign [release --dry-run] rc out
    list $rc [expr {[regexp -all -line {^  (not built: |band: |fault: |second: |\S+ \S+ \S+ \S+ \S+, measured )} $out] == $rows}] \
        [string match "*holds $rows row(s) that block a release*" $out] [regexp {out of reach: } $out]
} -result {1 1 1 0}

test release-6 {a planted fault's row not caught, alone on the list: refused, the fault and its row named} -body {
    lassign [gate fault_only.txt 1.0] rc out
    list $rc [regexp {refused.*holds 1 row\(s\)} $out] \
        [regexp {fault: the planted fault dtc_pair_quarter is not caught on offset at tt_mm/27C \(faulted 4.466 mV\)} $out]
} -result {1 1 1}

# ---- a miss marked out of reach: the only kind of row a release lets stand ----
test reach-1 {the only row a miss marked out of reach, its record complete: the gate opens, the row printed with its best figure} -body {
    lassign [gate reach_only.txt 1.0] rc out
    list $rc [regexp {may stand, out of reach: DTC energy schematic tt 27 \(measured 3.19 pJ, best 1.52 pJ in attempt 3; record docs/out-of-reach/energy.md\)} $out] \
        [string match {*gate is open*1 recorded out of reach*would tag v1.0*} $out]
} -result {0 1 1}

test reach-2 {the same miss not marked out of reach: refused (the other side of reach-1)} -body {
    lassign [gate reach_unmarked.txt] rc out
    list $rc [string match {*refused*DTC energy schematic tt 27, measured 3.19 pJ, not met and not recorded out of reach*} $out]
} -result {1 1}

foreach {name file msg} {
    two-attempts      reach_two_attempts.txt      {has no '## Attempt 3' section}
    no-analysis       reach_no_analysis.txt       {has no '## Analysis' section}
    schematic-missing reach_schematic_missing.txt {Attempt 2's schematic xschem/attempt_d.sch does not exist}
} {
    test reach-refused-$name "marked out of reach, its record incomplete ($name): refused naming the line and what is missing" -body {
        lassign [gate $file] rc out
        list $rc [string match "*refused*$file:2: marked out of reach, but its record*$msg*" $out] [regexp {would tag} $out]
    } -result {2 1 0}
}

test reach-3 {three misses, each out of reach with its record: the gate opens} -body {
    lassign [gate reach_three_rows.txt] rc out
    list $rc [regexp -all {may stand, out of reach} $out] [string match {*3 recorded out of reach*} $out]
} -result {0 3 1}

test reach-4 {the same three with one not marked: refused, that row alone named} -body {
    lassign [gate reach_three_rows_one_unmarked.txt] rc out
    list $rc [string match {*holds 1 row(s)*} $out] [regexp {DTC kickback schematic tt 27, measured 8 mV, not met and not recorded out of reach} $out] \
        [regexp {DTC energy schematic [^\n]*not recorded} $out]
} -result {1 1 1 0}

# ---- a part not built always refuses, whether or not its probe finds anything ----
test notbuilt-1 {a not-built row alone (its probe finds nothing) refuses the release, naming the part} -body {
    lassign [gate notbuilt_only.txt] rc out
    list $rc [string match {*refused*holds 1 row(s)*not built: flash6, the 6-bit flash ADC (issue none)*} $out]
} -result {1 1}

test notbuilt-2 {a miss out of reach beside a not-built row: the part alone shuts the gate} -body {
    lassign [gate reach_and_notbuilt.txt] rc out
    list $rc [string match {*holds 1 row(s)*not built: flash6*} $out] [regexp {DTC energy schematic tt 27, measured} $out]
} -result {1 1 0}

cleanupTests
