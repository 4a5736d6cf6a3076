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
    list $rc [regexp -inline {\d+ of \d+ figures PASS, \d+ FAIL} $out]
} -result {0 {{18 of 18 figures PASS, 0 FAIL}}}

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


test partial-1 {--partial: an undeclared extreme point is judged on its own rows only, and a figure over its limit still fails} -body {
    lassign [run_checker partial_extreme.txt --partial] rc out
    list $rc [regexp -inline {\d+ of \d+ figures PASS, \d+ FAIL} $out] \
        [regexp {FAIL row delay \(DTC schematic ss/85C\): measured 1.6 ns} $out] [regexp {kickback \(DTC schematic ss/85C\)} $out]
} -result {1 {{10 of 11 figures PASS, 1 FAIL}} 1 0}

test partial-2 {without --partial the same file fails every row missing at ss/85} -body {
    lassign [run_checker partial_extreme.txt] rc out
    list $rc [regexp {FAIL row kickback \(DTC schematic ss/85C\): measured missing} $out]
} -result {1 1}

test partial-3 {--partial keeps a declared point whole: a missing row still fails} -body {
    lassign [run_checker missing_kickback.txt --partial] rc out
    list $rc [regexp {FAIL row kickback \(DTC schematic ss/85C\): measured missing} $out]
} -result {1 1}

cleanupTests
