# tcltest suite: the unmet list's rows for parts not built yet, and measured misses marked out of reach
# (scripts/check_spec.tcl --unmet, scripts/unmet_report.sh, scripts/unmet_each_row.sh). Cases in
# tests/cases/unmet/; tests/cases/unmet/tree/ is a planted project root (--root): the file a probe
# finds, the out-of-reach records, the schematics their attempts name.
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases unmet]
set tree [file join $cases tree]
source [file join $root scripts check_spec.tcl]

# The checker on a results case and a list case, with the planted root: {exit-code output}.
proc checker {results list args} {
    global root cases tree
    set rc 0
    if {[catch {exec tclsh [file join $root scripts check_spec.tcl] [file join $cases $results] --partial \
            --root $tree --unmet [file join $cases $list] {*}$args 2>@1} out opts]} {
        set rc [lindex [dict get $opts -errorcode] 2]
    }
    list $rc $out
}
proc sh {args} {
    set rc 0
    if {[catch {exec bash {*}$args 2>@1} out opts]} { set rc [lindex [dict get $opts -errorcode] 2] }
    list $rc $out
}
# the result column of a not-built item in the checker's output
proc nb_result {out item} {
    if {[regexp -line "^  $item\\s+\\S+\\s+(NOT BUILT \\(issue \[^)\]*\\)|FAIL \\(built, still listed\\))" $out -> r]} { return $r }
    return "(not printed)"
}

# ---- not-built rows: listed and printed while their probes find nothing ----
test notbuilt-1 {parts whose probes find nothing: the set passes, each part printed NOT BUILT with its issue beside the listed miss} -body {
    lassign [checker results.txt list_notbuilt.txt] rc out
    list $rc [nb_result $out flash6] [nb_result $out flash4-ladder] [nb_result $out dtc-rcx] \
        [regexp -line {^DTC\s+schematic\s+tt/27C\s+energy\s.*UNMET \(listed, issue 26} $out] \
        [regexp -inline {check_spec: \d+ parts not built \(listed\), \d+ FAIL \(built, still listed\)} $out] \
        [regexp -inline {check_spec: \d+ of \d+ figures PASS, \d+ UNMET \(listed\), \d+ FAIL} $out]
} -result {0 {NOT BUILT (issue none)} {NOT BUILT (issue 17)} {NOT BUILT (issue 14)} 1 {{check_spec: 3 parts not built (listed), 0 FAIL (built, still listed)}} {{check_spec: 9 of 10 figures PASS, 1 UNMET (listed), 0 FAIL}}}

test notbuilt-2 {a file probe that now finds its part fails, naming the item and the line; the other parts stay NOT BUILT} -body {
    lassign [checker results.txt list_file_built.txt] rc out
    list $rc [nb_result $out flash4-table] [nb_result $out flash4-ladder] [nb_result $out dtc-rcx] \
        [regexp {not-built item flash4-table \(issue 17\) is built, still listed: take it off the list \([^)]*list_file_built.txt:3\): file:spec/flash4.spec: spec/flash4.spec exists} $out] \
        [regexp -all {is built, still listed} $out] \
        [regexp -inline {\d+ of \d+ figures PASS, \d+ UNMET \(listed\), \d+ FAIL} $out]
} -result {1 {FAIL (built, still listed)} {NOT BUILT (issue 17)} {NOT BUILT (issue 14)} 1 1 {{9 of 10 figures PASS, 1 UNMET (listed), 1 FAIL}}}

test notbuilt-3 {a record probe: the set with DTC rcx records fails on record:DTC/rcx, naming the item; the same list on the set without them passes (notbuilt-1)} -body {
    lassign [checker results_rcx.txt list_notbuilt.txt] rc out
    list $rc [nb_result $out dtc-rcx] [nb_result $out flash6] [nb_result $out flash4-ladder] \
        [regexp {not-built item dtc-rcx \(issue 14\) is built, still listed: take it off the list \([^)]*list_notbuilt.txt:5\): record:DTC/rcx: the results set holds DTC rcx records \(tt/27C\)} $out] \
        [regexp -all {is built, still listed} $out]
} -result {1 {FAIL (built, still listed)} {NOT BUILT (issue none)} {NOT BUILT (issue 17)} 1 1}

test notbuilt-4 {a record probe matches its topology exactly: record:DT/rcx finds nothing in a set of DTC rcx records} -body {
    lassign [checker results_rcx.txt list_record_other_topo.txt] rc out
    list $rc [nb_result $out dt-rcx]
} -result {0 {NOT BUILT (issue 14)}}

test notbuilt-5 {a glob probe: spec/flash*.spec finds spec/flash4.spec and fails; spec/flash6*.spec finds nothing and passes} -body {
    lassign [checker results.txt list_glob_built.txt] rc1 out1
    lassign [checker results.txt list_glob_absent.txt] rc2 out2
    list $rc1 [regexp {not-built item flash-any .*spec/flash4.spec exists} $out1] $rc2 [nb_result $out2 flash6-any]
} -result {1 1 0 {NOT BUILT (issue none)}}

test notbuilt-6 {the probe resolves under --root: the list that fails in the planted root passes in the project's (no spec/flash4.spec there)} -setup {
    if {[file exists [file join $root spec flash4.spec]]} { error "spec/flash4.spec exists: the flash's table is built" }
} -body {
    set rc 0
    if {[catch {exec tclsh [file join $root scripts check_spec.tcl] [file join $cases results.txt] --partial \
            --unmet [file join $cases list_file_built.txt] 2>@1} out opts]} { set rc [lindex [dict get $opts -errorcode] 2] }
    list $rc [nb_result $out flash4-table]
} -result {0 {NOT BUILT (issue 17)}}

# ---- malformed not-built rows: refused (exit 2), naming file and line ----
foreach {name file msg} {
    short    nb_malformed_short.txt    {nb_malformed_short.txt:3: expected 'notbuilt ITEM PROBE ISSUE WHAT'}
    probe    nb_malformed_probe.txt    {nb_malformed_probe.txt:3: probe 'url:spec/flash6.spec' is not file:PATH or record:TOPO/SOURCE}
    outside  nb_malformed_outside.txt  {nb_malformed_outside.txt:3: probe 'file:../spec/flash6.spec' is not a path inside the project}
    absolute nb_malformed_absolute.txt {nb_malformed_absolute.txt:3: probe 'file:/spec/flash6.spec' is not a path inside the project}
    source   nb_malformed_source.txt   {nb_malformed_source.txt:3: probe 'record:DTC/gds': source 'gds' is not one of}
    issue    nb_malformed_issue.txt    {nb_malformed_issue.txt:3: issue 'later' is not a number or 'none'}
    item     nb_malformed_item.txt     {nb_malformed_item.txt:3: item 'Flash6!' is not a short id}
    twice    nb_malformed_twice.txt    {nb_malformed_twice.txt:4: item 'flash6' is listed twice}
} {
    test malformed-$name "a malformed not-built row ($name) is refused naming file and line; the well-formed list passes (notbuilt-1)" -body {
        lassign [checker results.txt $file] rc out
        list $rc [string match "*malformed unmet list:*$msg*" $out]
    } -result {2 1}
}

# ---- measured misses marked out of reach ----
test reach-1 {a miss marked out of reach with a complete record: listed, printed UNMET with the best figure of its attempts} -body {
    lassign [checker results.txt reach_ok.txt] rc out
    list $rc [regexp -line {^DTC\s+schematic\s+tt/27C\s+energy\s.*3.19\s+<= 1\s+1\s+pJ\s+\S+\s+UNMET \(listed, out of reach, best 1.52 pJ; issue 26, 2026-12-16\)} $out]
} -result {0 1}

test reach-2 {the record's content: best figure and its attempt (least of 6.851, 10.8, 1.52 pJ for a max row)} -body {
    set s [spec::read]
    list [check::reach_record docs/out-of-reach/energy.md $tree energy [dict get $s energy]] \
        [check::reach_record docs/out-of-reach/kickback.md $tree kickback [dict get $s kickback]]
} -result {{1.52 3} {23 3}}

foreach {name file msg} {
    two-attempts      reach_two_attempts.txt      {reach_two_attempts.txt:2: marked out of reach, but its record docs/out-of-reach/energy_two_attempts.md has no '## Attempt 3' section}
    no-analysis       reach_no_analysis.txt       {reach_no_analysis.txt:2: marked out of reach, but its record docs/out-of-reach/energy_no_analysis.md has no '## Analysis' section}
    no-bound          reach_no_bound.txt          {reach_no_bound.txt:2: marked out of reach, but its record docs/out-of-reach/energy_no_bound.md: its Analysis gives no 'Bound:' line with a figure in pJ}
    schematic-missing reach_schematic_missing.txt {reach_schematic_missing.txt:2: * Attempt 2's schematic xschem/attempt_d.sch does not exist in the project}
    same-schematic    reach_same_schematic.txt    {reach_same_schematic.txt:2: * Attempt 3's xschem/attempt_a.sch is the schematic of an earlier attempt}
    not-xschem        reach_not_xschem.txt        {reach_not_xschem.txt:2: * Attempt 3's xschem/not_a_schematic.sch is not an xschem schematic}
    no-best           reach_no_best.txt           {reach_no_best.txt:2: * Attempt 2 gives no 'Best figure:' in pJ}
    missing-record    reach_missing_record.txt    {reach_missing_record.txt:2: marked out of reach, but its record docs/out-of-reach/absent.md does not exist}
    not-docs          reach_not_docs.txt          {reach_not_docs.txt:2: 11th field 'reach=notes/energy.md' is not reach=docs/}
    wrong-row         reach_wrong_row.txt         {reach_wrong_row.txt:2: * its 'Row:' line names 'energy', not 'kickback'}
    bad-field         reach_bad_field.txt         {reach_bad_field.txt:2: 11th field 'out_of_reach' is not reach=docs/}
} {
    test reach-refused-$name "a miss marked out of reach whose record is incomplete ($name) is refused naming the line; the complete record passes (reach-1)" -body {
        lassign [checker results.txt $file] rc out
        list $rc [string match "*malformed unmet list:*$msg*" $out]
    } -result {2 1}
}

# ---- the project's own list ----
test own-1 {the project's list parses; its not-built rows name the statement's unbuilt parts, each with the issue that builds it} -body {
    set l [check::read_list [file join $root spec unmet.txt] [spec::read]]
    set nb [dict get $l notbuilt]
    list [expr {[dict size [dict get $l measured]] > 0}] [lmap {item issue} {
        dtc-rcx 14 flash4-table 17 flash4-ladder 17 flash4-ladder-mag 17 flash4-ladder-rcx 17 flash4-encoder 17
        flash4-encoder-codes 17 flash4-inl 17 flash4-dnl 17 flash4-array 18 flash4-major-carry 18 dtc-lef 19
        dtc-verilog 19 dtc-liberty 19 flash6 none comparator-5v none
    } { expr {[dict exists $nb $item] && [dict get $nb $item issue] eq $issue} }]
} -result {1 {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}}

test own-2 {every not-built probe of the project's list finds nothing in the project today} -body {
    set l [check::read_list [file join $root spec unmet.txt] [spec::read]]
    set found {}
    dict for {item nb} [dict get $l notbuilt] {
        set f [check::probe $nb $root ""]
        if {$f ne ""} { lappend found "$item: $f" }
    }
    list [expr {[dict size [dict get $l notbuilt]] >= 20}] $found
} -result {1 {}}

test own-3 {the probe sees the project: a probe on a file the project holds finds it (the other side of own-2)} -body {
    check::probe [dict create kind file target spec/comparator.spec] $root ""
} -result {spec/comparator.spec exists}

test own-4 {the sizer's and the status table's view (read_unmet) holds the measured rows only, every key a spec row} -body {
    set s [spec::read]
    set u [check::read_unmet [file join $root spec unmet.txt] $s]
    lsort -unique [lmap k [dict keys $u] { expr {[dict exists $s [lindex $k 1]] ? "row" : [lindex $k 1]} }]
} -result row

# ---- CI's printed list (scripts/unmet_report.sh) and the every-row check (scripts/unmet_each_row.sh) ----
test report-1 {the report prints the listed miss and every not-built part with its issue, and counts them} -setup {
    set tmp [makeFile {} unmet_report.check]
    lassign [checker results.txt list_notbuilt.txt] rc out
    set fh [open $tmp w]; puts $fh $out; close $fh
} -body {
    lassign [sh [file join $root scripts unmet_report.sh] $tmp [file join $cases list_notbuilt.txt]] rc out
    list $rc [regexp {== not met or not built: 1 figures not yet met \(0 of them recorded out of reach\), 0 sizer points outside their band, 0 planted-fault rows not caught, 3 parts not built} $out] \
        [regexp -line {^\s+DTC\s+schematic\s+tt/27C\s+energy\s.*UNMET \(listed} $out] \
        [regexp -all -line {^\s+(flash6|flash4-ladder|dtc-rcx)\s+\S+\s+NOT BUILT \(issue (none|17|14)\)} $out] \
        [regexp {check_spec: 3 parts not built \(listed\)} $out]
} -cleanup { removeFile unmet_report.check } -result {0 1 1 3 1}

test report-2 {the report names a part found built (FAIL (built, still listed)) and the checker's message} -setup {
    set tmp [makeFile {} unmet_report.check]
    lassign [checker results.txt list_file_built.txt] rc out
    set fh [open $tmp w]; puts $fh $out; close $fh
} -body {
    lassign [sh [file join $root scripts unmet_report.sh] $tmp [file join $cases list_file_built.txt]] rc out
    list [regexp -line {^\s+flash4-table\s+\S+\s+FAIL \(built, still listed\)} $out] \
        [regexp {not-built item flash4-table \(issue 17\) is built, still listed} $out] \
        [regexp -all -line {NOT BUILT \(issue} $out]
} -cleanup { removeFile unmet_report.check } -result {1 1 2}

test report-3 {without the checker's output the report still prints every not-built row from the list} -body {
    lassign [sh [file join $root scripts unmet_report.sh] /nonexistent/short.check [file join $root spec unmet.txt]] rc out
    set l [check::read_list [file join $root spec unmet.txt] [spec::read]]
    list $rc [expr {[regexp -all -line {NOT BUILT \(issue (\d+|none)\)} $out] == [dict size [dict get $l notbuilt]]}] \
        [regexp -line {^\s+dtc-rcx\s+record:DTC/rcx\s+NOT BUILT \(issue 14\)} $out] \
        [regexp -line {^\s+flash6\s+file:spec/flash6.spec\s+NOT BUILT \(issue none\)} $out]
} -result {0 1 1 1}

test report-4 {a planted fault's row: counted, printed from sim-faults' verdicts when the run has them, else as listed} -setup {
    set tmp [makeFile {} unmet_report.check]
    lassign [checker results.txt list_fault.txt] rc out
    set fh [open $tmp w]; puts $fh $out; close $fh
} -body {
    lassign [sh [file join $root scripts unmet_report.sh] $tmp [file join $cases list_fault.txt] /nonexistent/band.check [file join $cases faults_missed.txt]] rc1 run
    lassign [sh [file join $root scripts unmet_report.sh] $tmp [file join $cases list_fault.txt] /nonexistent/band.check /nonexistent/faults.txt] rc2 listed
    list $rc1 [regexp {1 figures not yet met \(0 of them recorded out of reach\), 0 sizer points outside their band, 1 planted-fault rows not caught, 0 parts not built} $run] \
        [regexp -line {^\s+UNMET fault dtc_pair_quarter, not caught} $run] [regexp {dtc_no_mc1} $run] \
        $rc2 [regexp -line {^\s+dtc_pair_quarter: offset at tt_mm/27, faulted 4.466 mV, not caught \(issue none\)} $listed]
} -cleanup { removeFile unmet_report.check } -result {0 1 1 0 0 1}

test each-row-1 {every measured row matters, not-built rows are skipped, and the whole list passes} -body {
    lassign [sh [file join $root scripts unmet_each_row.sh] [file join $cases results.txt] [file join $cases list_notbuilt.txt] --partial --root $tree] rc out
    list $rc [regexp -all -line {^PASS without line} $out] [regexp -all -line {^SKIP line \d+ \(not built} $out] \
        [regexp {unmet_each_row: 1 measured rows, 1 matter, 0 do not; 3 not-built rows skipped, 0 of them found built} $out]
} -result {0 1 3 1}

test each-row-2 {a not-built part found built fails the every-row check too, named} -body {
    lassign [sh [file join $root scripts unmet_each_row.sh] [file join $cases results.txt] [file join $cases list_file_built.txt] --partial --root $tree] rc out
    list $rc [regexp -line {^FAIL not-built item flash4-table} $out] [regexp {1 of them found built} $out]
} -result {1 1 1}

test each-row-3 {a fault row matters when its fault's verdict fails without it; one whose fault is caught does not} -body {
    set l [file join $cases list_fault.txt]
    set r [file join $cases results.txt]
    set env(FAULTS) [file join $cases faults_missed]
    lassign [sh [file join $root scripts unmet_each_row.sh] $r $l --partial --root $tree] rc1 out1
    set env(FAULTS) [file join $cases faults_caught]
    lassign [sh [file join $root scripts unmet_each_row.sh] $r $l --partial --root $tree] rc2 out2
    unset env(FAULTS)
    list $rc1 [regexp -line {^PASS without line 3 \(fault dtc_pair_quarter offset tt_mm/27\) the set fails} $out1] \
        $rc2 [regexp -line {^FAIL without line 3 \(fault dtc_pair_quarter offset tt_mm/27\) the checker exits 0} $out2]
} -result {0 1 1 1}

cleanupTests
