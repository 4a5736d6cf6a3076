# tcltest suite: the specification checker (scripts/check_spec.tcl) and the table reader (spec/spec.tcl).
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root spec spec.tcl]

# Run the checker on a case file: returns {exit-code stdout+stderr}.
proc run_checker {case args} {
    global root here
    set rc 0
    if {[catch {exec tclsh [file join $root scripts check_spec.tcl] \
            [file join $here cases checker $case] {*}$args 2>@1} out opts]} {
        set rc [lindex [dict get $opts -errorcode] 2]
    }
    list $rc $out
}

test table-1 {the project table reads and keeps every row of the statement} -body {
    dict keys [spec::read]
} -result {supply fclk noise offset delay cm_low cm_high energy kickback area}

test table-2 {the statement's figures are the ones of statement-of-work.txt requirement 2} -body {
    set s [spec::read]
    lmap id {supply fclk noise offset delay cm_low cm_high energy kickback area} {dict get $s $id sow}
} -result {3.3 20 200 4 1.5 0.8 2.5 1 5 1500}

test table-3 {a row without a required key is refused, naming row and key} -body {
    spec::read [file join $here cases spec missing_key.spec]
} -returnCodes error -match glob -result {*row delay: missing key 'bench'*}

test table-4 {a limit changed without a written reason is refused} -body {
    spec::read [file join $here cases spec revised_silently.spec]
} -returnCodes error -match glob -result {*without a written reason*}

test table-5 {a revised row with its reason is accepted} -body {
    dict get [spec::read [file join $here cases spec revised_with_reason.spec]] delay limit
} -result 2.0

test table-6 {the table is data: no command but row runs} -body {
    spec::read [file join $here cases spec unsafe.spec]
} -returnCodes error -match glob -result {*invalid command name "exec"*}

# The project's rule: a limit relaxes its statement figure once, by a factor of 2 at most.
test relax-1 {the project table holds every limit within x2 of the statement's figure} -body {
    set s [spec::read]
    lmap id [dict keys $s] {
        set r [dict get $s $id]
        expr {[spec::relaxation [dict get $r kind] [dict get $r sow] [dict get $r limit]] <= 2.0}
    }
} -result {1 1 1 1 1 1 1 1 1 1}

test relax-2 {energy and kickback stand at twice the statement (2 pJ, 10 mV), cm_low at 1.3 V} -body {
    set s [spec::read]
    lmap id {energy kickback cm_low} {dict get $s $id limit}
} -result {2 10 1.3}

test relax-3 {a limit three times its statement figure is refused, naming the row} -body {
    spec::read [file join $here cases spec relaxed_x3.spec]
} -returnCodes error -match glob -result {*row energy: limit 3 relaxes the statement's 1 by more than the factor 2*(x3)*}

test relax-4 {exactly twice the statement figure is accepted (the edge of the rule)} -body {
    set s [spec::read [file join $here cases spec relaxed_x2.spec]]
    lmap id {energy kickback} {dict get $s $id limit}
} -result {2 10}

test relax-5 {just past twice (10.01 mV against 5 mV) is refused} -body {
    spec::read [file join $here cases spec relaxed_x2_just_past.spec]
} -returnCodes error -match glob -result {*row kickback: limit 10.01 relaxes*(x2.002)*}

test relax-6 {a min row relaxed past x2 (fclk 20 -> 9 MHz) is refused} -body {
    spec::read [file join $here cases spec relaxed_min.spec]
} -returnCodes error -match glob -result {*row fclk: limit 9 relaxes the statement's 20*(x2.222)*}

test relax-7 {a range narrowed past x2 in width is refused even when each end is within x2} -body {
    spec::read [file join $here cases spec range_narrowed.spec]
} -returnCodes error -match glob -result {*rows cm_low..cm_high: the range 1.5..2.3 narrows the statement's 0.8..2.5*(x2.125 in width)*}

test relax-8 {the project's CM range 1.3..2.5 V (x1.42 in width) is accepted} -body {
    dict keys [spec::read [file join $here cases spec range_ok.spec]]
} -result {cm_low cm_high}

test judge-1 {max row: margin in percent of the limit} -body {
    lassign [spec::judge [dict get [spec::read] delay] 1.2e-9] st m
    list $st [format %.1f $m]
} -result {PASS 20.0}

test judge-2 {min row below its limit fails} -body {
    lindex [spec::judge [dict get [spec::read] fclk] 19e6] 0
} -result FAIL

test judge-3 {NaN, empty and text never pass} -body {
    set r [dict get [spec::read] noise]
    lmap v {NaN nan -nan {} x} {lindex [spec::judge $r $v] 0}
} -result {FAIL FAIL FAIL FAIL FAIL}

test judge-4 {a figure exactly at its limit passes with zero margin} -body {
    spec::judge [dict get [spec::read] offset] 4e-3
} -match glob -result {PASS 0*}

test check-1 {a passing set exits 0 and counts every applicable figure} -body {
    lassign [run_checker pass.txt] rc out
    list $rc [regexp -inline {\d+ of \d+ figures PASS, \d+ UNMET \(listed\), \d+ FAIL} $out]
} -result {0 {{18 of 18 figures PASS, 0 UNMET (listed), 0 FAIL}}}

test check-2 {the statement's figure is printed beside the limit} -body {
    lassign [run_checker pass.txt] rc out
    regexp -line {^DTC\s+schematic\s+tt/27C\s+noise\s.*150\s+<= 200\s+200\s+uV\s+\+25.0%\s+PASS} $out
} -result 1

test check-3 {one figure over its limit: non-zero exit naming the row} -body {
    lassign [run_checker fail_noise.txt] rc out
    list $rc [regexp {FAIL row noise \(DTC schematic ss/85C\): measured 230 uV} $out]
} -result {1 1}

test check-4 {a missing figure at a declared point fails, naming the row} -body {
    lassign [run_checker missing_kickback.txt] rc out
    list $rc [regexp {FAIL row kickback \(DTC schematic ss/85C\): measured missing} $out]
} -result {1 1}

test check-5 {a NaN figure fails} -body {
    lassign [run_checker nan_delay.txt] rc out
    list $rc [regexp {FAIL row delay \(DTC schematic tt/27C\): measured NaN} $out]
} -result {1 1}

test check-6 {MC offset sigma over its limit fails} -body {
    lassign [run_checker fail_offset.txt] rc out
    list $rc [regexp {FAIL row offset \(DTC schematic tt_mm/27C\)} $out]
} -result {1 1}

foreach {case line what} {
    malformed_short.txt 5 {expected 'topology corner temp source row value'}
    malformed_unit.txt 6 {value '1.1ns' is not a number}
    malformed_row.txt 7 {unknown row 'jitter'}
    malformed_source.txt 8 {source 'sch' is not one of}
    malformed_duplicate.txt 3 {second figure for}
} {
    test malformed-$case "a malformed file is rejected naming line $line" -body {
        lassign [run_checker $case] rc out
        list $rc [string match "*$case:$line: $what*" $out]
    } -result {2 1}
}

test malformed-empty {a file with no records is rejected} -body {
    lassign [run_checker empty.txt] rc out
    list $rc [string match {*no records*} $out]
} -result {2 1}

test usage-1 {no argument: usage, exit 2} -body {
    set rc 0
    catch {exec tclsh [file join $root scripts check_spec.tcl] 2>@1} out opts
    list [lindex [dict get $opts -errorcode] 2] [string match *usage* $out]
} -result {2 1}


# ---- what cannot be a measurement is refused (exit 2, naming file and line) ----
foreach {case line what} {
    unnamed_corner.txt 2 {row 'delay' is not specified at xx/27}
    unnamed_temp.txt 2 {row 'delay' is not specified at tt/50}
    row_not_at_corner.txt 2 {row 'delay' is not specified at tt_mm/27}
    negative_delay.txt 2 {delay -1.1e-9 is below 0}
    negative_energy.txt 2 {energy -0.6e-12 is below 0}
    negative_kickback.txt 2 {kickback -3.1e-3 is below 0}
    negative_noise.txt 2 {noise -150e-6 is below 0}
} {
    test refuse-$case "refused: $what" -body {
        lassign [run_checker $case] rc out
        list $rc [string match "*$case:$line: $what*" $out]
    } -result {2 1}
}

test refuse-spec-novalue {--spec without a value is a usage error} -body {
    lassign [run_checker pass.txt --spec] rc out
    list $rc [string match {*--spec needs a file*} $out]
} -result {2 1}

test refuse-unmet-novalue {--unmet without a value is a usage error} -body {
    lassign [run_checker pass.txt --unmet] rc out
    list $rc [string match {*--unmet needs a file*} $out]
} -result {2 1}

test refuse-none-judged {a set with figures but none judged is refused (the guard behind the record checks)} -body {
    set parsed [dict create points {{DTC tt 27 schematic}} figures {} expected {}]
    source [file join $root scripts check_spec.tcl]
    llength [lindex [check::judge_all [spec::read] $parsed 1] 0]
} -result 0

# ---- the unmet list (spec/unmet.txt): listed misses pass as UNMET, everything else about them fails ----
proc unmet_case {list args} {
    global here
    run_checker unmet_results.txt --partial --unmet [file join $here cases checker $list] {*}$args
}

test unmet-1 {every miss listed: exit 0, each printed as UNMET (listed) beside its limit and the statement's figure} -body {
    lassign [unmet_case unmet_list.txt] rc out
    list $rc [regexp -inline {\d+ of \d+ figures PASS, \d+ UNMET \(listed\), \d+ FAIL} $out] \
        [regexp -line {^DTC\s+schematic\s+fnsp/85C\s+noise\s.*307.4\s+<= 200\s+200\s+uV\s+-53.7%\s+UNMET \(listed, issue 13} $out] \
        [regexp -line {^DTC\s+schematic\s+tt/27C\s+energy\s.*3.19\s+<= 2\s+1\s+pJ\s+-59.5%\s+UNMET} $out]
} -result {0 {{8 of 10 figures PASS, 2 UNMET (listed), 0 FAIL}} 1 1}

test unmet-2 {a row deleted from the list: its miss fails} -body {
    lassign [unmet_case unmet_list_one_deleted.txt] rc out
    list $rc [regexp {FAIL row noise \(DTC schematic fnsp/85C\): measured 307.4 uV} $out]
} -result {1 1}

test unmet-3 {a listed row that now passes fails as stale} -body {
    lassign [unmet_case unmet_list_stale.txt] rc out
    list $rc [regexp {listed row delay \(DTC schematic tt/27C\) now PASSes \(stale\)} $out]
} -result {1 1}

test unmet-4 {a listed row that the set did not measure fails} -body {
    lassign [unmet_case unmet_list_unmeasured.txt] rc out
    list $rc [regexp {listed row energy \(DTC schematic ff/85C\) was not measured} $out]
} -result {1 1}

test unmet-5 {--subset (the typical datasheet, part of CI's points): an unmeasured listed row is noted, not failed} -body {
    lassign [unmet_case unmet_list_unmeasured.txt --subset] rc out
    list $rc [regexp {note: 1 listed rows are not part of this set: energy \(DTC schematic ff/85C\)} $out]
} -result {0 1}

test unmet-6 {a miss measured at another condition (CM) than listed fails} -body {
    lassign [unmet_case unmet_list_wrong_cm.txt] rc out
    list $rc [regexp {listed at cm=1.65, but measured at cm=2.5} $out]
} -result {1 1}

test unmet-7 {a listed figure that moved more than 10 % fails until the list is updated} -body {
    lassign [unmet_case unmet_list_drifted.txt] rc out
    list $rc [regexp {listed as 250 uV, measured 307.4: moved more than 10 %} $out]
} -result {1 1}

test unmet-8 {a malformed list is refused naming file and line} -body {
    lassign [unmet_case unmet_list_malformed.txt] rc out
    list $rc [string match {*unmet_list_malformed.txt:2: expected 'cell row source*} $out]
} -result {2 1}

test unmet-9 {the project's own list reads, and every row names cell, row, source, point, condition, figure, date, issue} -body {
    source [file join $root scripts check_spec.tcl]
    set u [check::read_unmet [file join $root spec unmet.txt] [spec::read]]
    expr {[dict size $u] > 0}
} -result 1

test partial-1 {--partial: an undeclared extreme point is judged on its own rows only, and a figure over its limit still fails} -body {
    lassign [run_checker partial_extreme.txt --partial] rc out
    list $rc [regexp -inline {\d+ of \d+ figures PASS, \d+ UNMET \(listed\), \d+ FAIL} $out] \
        [regexp {FAIL row delay \(DTC schematic ss/85C\): measured 1.6 ns} $out] [regexp {kickback \(DTC schematic ss/85C\)} $out]
} -result {1 {{10 of 11 figures PASS, 0 UNMET (listed), 1 FAIL}} 1 0}

test partial-2 {without --partial the same file fails every row missing at ss/85} -body {
    lassign [run_checker partial_extreme.txt] rc out
    list $rc [regexp {FAIL row kickback \(DTC schematic ss/85C\): measured missing} $out]
} -result {1 1}

test partial-3 {--partial keeps a declared point whole: a missing row still fails} -body {
    lassign [run_checker missing_kickback.txt --partial] rc out
    list $rc [regexp {FAIL row kickback \(DTC schematic ss/85C\): measured missing} $out]
} -result {1 1}

cleanupTests
