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

# The checker's count line: "N UNMET (listed), M FAIL".
proc counts {out} { regexp -inline {\d+ UNMET \(listed\), \d+ FAIL} $out }

test table-1 {the project table reads and keeps every row of the statement} -body {
    dict keys [spec::read]
} -result {supply fclk noise offset delay cm_low cm_high energy kickback area}

test table-2 {the statement's figures (the statement of work, requirement 2) are the table's sow} -body {
    set s [spec::read]
    lmap id {supply fclk noise offset delay cm_low cm_high energy kickback area} {dict get $s $id sow}
} -result {3.3 20 200 4 1.5 0.8 2.5 1 5 1500}

test table-limits-are-the-statement {every limit of the project table equals its statement figure, and the limits are the statement's} -body {
    set s [spec::read]
    list [lmap id [dict keys $s] { expr {[dict get $s $id limit] == [dict get $s $id sow]} }] \
        [lmap id {supply fclk noise offset delay cm_low cm_high energy kickback area} {dict get $s $id limit}]
} -result {{1 1 1 1 1 1 1 1 1 1} {3.3 20 200 4 1.5 0.8 2.5 1 5 1500}}

test table-3 {a row without a required key is refused, naming row and key} -body {
    spec::read [file join $here cases spec missing_key.spec]
} -returnCodes error -match glob -result {*row delay: missing key 'bench'*}

test table-6 {the table is data: no command but row runs} -body {
    spec::read [file join $here cases spec unsafe.spec]
} -returnCodes error -match glob -result {*invalid command name "exec"*}

# ---- the table holds the statement's figures: copies of the project's table with one row changed ----
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] checker_test.[pid]]
file mkdir $tmp

# A copy of spec/comparator.spec in which only row $id is changed: `dict set` on its body for each
# key/value of $changes. The file is split into its commands, so every other row and comment stays
# as written; the changed row is written again as one list. Returns the copy's path.
proc table_copy {name id changes} {
    global root tmp
    set fh [open [file join $root spec comparator.spec]]; set text [read $fh]; close $fh
    set out {}
    set cmd ""
    set found 0
    foreach line [split $text \n] {
        append cmd $line \n
        if {![info complete $cmd]} continue
        if {[string index [string trimleft $cmd] 0] ne "#" && [lindex $cmd 0] eq "row" && [lindex $cmd 1] eq $id} {
            set body [lindex $cmd 2]
            dict for {k v} $changes { dict set body $k $v }
            set cmd "[list row $id $body]\n"
            set found 1
        }
        append out $cmd
        set cmd ""
    }
    if {!$found} { error "table_copy: no row $id in spec/comparator.spec" }
    set path [file join $tmp $name.spec]
    set fh [open $path w]; puts -nonewline $fh $out; close $fh
    return $path
}

test table-revised-key {a table with a 'revised' key is refused naming the row} -body {
    spec::read [table_copy revised_delay delay {revised docs/spec-review.md#delay}]
} -returnCodes error -match glob -result {*row delay: key 'revised'*}

# Generated from the project's table, so that a new row gets them: each row's limit eased by 1e-3
# relative (a max row above its figure, a min row below, an equal row either way) is refused naming
# the row; the figure itself is accepted.
dict for {id row} [spec::read] {
    set sow [dict get $row sow]
    set kind [dict get $row kind]
    set sides [dict get {max {above} min {below} equal {above below}} $kind]
    foreach side $sides {
        set eased [format %.6g [expr {$side eq "above" ? $sow * (1 + 1e-3) : $sow * (1 - 1e-3)}]]
        test table-eased-$id-$side "the $id row ($kind) with its limit 1e-3 $side the statement's $sow ($eased) is refused naming the row" -body {
            spec::read [table_copy eased_${id}_$side $id [list limit $eased]]
        } -returnCodes error -match glob \
            -result "*row $id: limit $eased is easier than the statement's figure $sow*"
    }
    test table-at-figure-$id "the $id row with its limit written as the statement's figure $sow is accepted" -body {
        set s [spec::read [table_copy at_figure_$id $id [list limit $sow]]]
        expr {[dict get $s $id limit] == $sow && [dict size $s] == [dict size [spec::read]]}
    } -result 1
}

test table-eased-cm-low-end {the CM range's low end eased to 0.8008 V (statement: 0.8 V) is refused} -body {
    spec::read [table_copy cm_low_08008 cm_low {limit 0.8008}]
} -returnCodes error -match glob -result {*row cm_low: limit 0.8008 is easier than the statement's figure 0.8*}

test table-eased-cm-high-end {the CM range's high end eased to 2.4975 V (statement: 2.5 V) is refused} -body {
    spec::read [table_copy cm_high_24975 cm_high {limit 2.4975}]
} -returnCodes error -match glob -result {*row cm_high: limit 2.4975 is easier than the statement's figure 2.5*}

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

# A figure written as a bench prints the limit (%g digits, e.g. 200e-6 V of noise) is at the limit:
# it passes, whatever the rounding of limit x scale in binary.
dict for {id row} [spec::read] {
    set at [format %.15g [spec::limit_si $row]]
    test judge-at-limit-as-written-$id "a $id figure written as its limit in SI ($at) passes" -body {
        lindex [spec::judge $row $at] 0
    } -result PASS
}

test check-1 {a passing set exits 0 and counts every applicable figure} -body {
    lassign [run_checker pass.txt] rc out
    list $rc [regexp -inline {\d+ of \d+ figures PASS, \d+ UNMET \(listed\), \d+ FAIL} $out]
} -result {0 {{18 of 18 figures PASS, 0 UNMET (listed), 0 FAIL}}}

test check-2 {the statement's figure is printed beside the limit} -body {
    lassign [run_checker pass.txt] rc out
    regexp -line {^DTC\s+schematic\s+tt/27C\s+noise\s.*150\s+<= 200\s+200\s+uV\s+\+25.0%\s+PASS} $out
} -result 1

test check-3 {one figure over its limit (an unlisted miss): non-zero exit naming the row and point, the rest pass} -body {
    lassign [run_checker fail_noise.txt] rc out
    list $rc [counts $out] [regexp {FAIL row noise \(DTC schematic ss/85C\): measured 230 uV} $out]
} -result {1 {{0 UNMET (listed), 1 FAIL}} 1}

test check-4 {a missing figure at a declared point fails, naming the row and point, the rest pass} -body {
    lassign [run_checker missing_kickback.txt] rc out
    list $rc [counts $out] [regexp {FAIL row kickback \(DTC schematic ss/85C\): measured missing} $out]
} -result {1 {{0 UNMET (listed), 1 FAIL}} 1}

test check-5 {a NaN figure fails, naming the row and point, the rest pass} -body {
    lassign [run_checker nan_delay.txt] rc out
    list $rc [counts $out] [regexp {FAIL row delay \(DTC schematic tt/27C\): measured NaN} $out]
} -result {1 {{0 UNMET (listed), 1 FAIL}} 1}

test check-6 {MC offset sigma over its limit fails, naming the point, the rest pass} -body {
    lassign [run_checker fail_offset.txt] rc out
    list $rc [counts $out] [regexp {FAIL row offset \(DTC schematic tt_mm/27C\): measured 4.4 mV} $out]
} -result {1 {{0 UNMET (listed), 1 FAIL}} 1}

test check-nan-listed-1 {a figure listed as a number and measured NaN fails (update the list), naming the point} -body {
    global here
    lassign [run_checker nan_delay.txt --unmet [file join $here cases checker unmet_list_number_now_nan.txt]] rc out
    list $rc [regexp {listed row delay \(DTC schematic tt/27C\) listed as 1.2, measured NaN: update the list} $out]
} -result {1 1}

test check-nan-listed-2 {the same figure listed as NaN: as listed, the set passes} -body {
    global here
    lassign [run_checker nan_delay.txt --unmet [file join $here cases checker unmet_list_nan_as_nan.txt]] rc out
    list $rc [counts $out]
} -result {0 {{1 UNMET (listed), 0 FAIL}}}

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
        [regexp -line {^DTC\s+schematic\s+tt/27C\s+energy\s.*3.19\s+<= 1\s+1\s+pJ\s+-219.0%\s+UNMET} $out]
} -result {0 {{8 of 10 figures PASS, 2 UNMET (listed), 0 FAIL}} 1 1}

test unmet-2 {a row deleted from the list: its miss fails naming the point, the other listed miss stays UNMET} -body {
    lassign [unmet_case unmet_list_one_deleted.txt] rc out
    list $rc [counts $out] [regexp {FAIL row noise \(DTC schematic fnsp/85C\): measured 307.4 uV} $out]
} -result {1 {{1 UNMET (listed), 1 FAIL}} 1}

test unmet-3 {a listed row that now passes fails as stale, naming the point} -body {
    lassign [unmet_case unmet_list_stale.txt] rc out
    list $rc [counts $out] [regexp {listed row delay \(DTC schematic tt/27C\) now PASSes \(stale\)} $out]
} -result {1 {{2 UNMET (listed), 1 FAIL}} 1}

test unmet-4 {a listed row that the set did not measure fails, naming the point} -body {
    lassign [unmet_case unmet_list_unmeasured.txt] rc out
    list $rc [counts $out] [regexp {listed row energy \(DTC schematic ff/85C\) was not measured} $out]
} -result {1 {{2 UNMET (listed), 1 FAIL}} 1}

test unmet-5 {--subset (the typical datasheet, part of CI's points): an unmeasured listed row is noted, not failed} -body {
    lassign [unmet_case unmet_list_unmeasured.txt --subset] rc out
    list $rc [regexp {note: 1 listed rows are not part of this set: energy \(DTC schematic ff/85C\)} $out]
} -result {0 1}

test unmet-6 {a miss measured at another condition (CM) than listed fails} -body {
    lassign [unmet_case unmet_list_wrong_cm.txt] rc out
    list $rc [counts $out] [regexp {listed row noise \(DTC schematic fnsp/85C\) listed at cm=1.65, but measured at cm=2.5} $out]
} -result {1 {{1 UNMET (listed), 1 FAIL}} 1}

test unmet-7 {a listed figure that moved more than 10 % fails until the list is updated, naming the point} -body {
    lassign [unmet_case unmet_list_drifted.txt] rc out
    list $rc [counts $out] [regexp {listed row noise \(DTC schematic fnsp/85C\) listed as 250 uV, measured 307.4: moved more than 10 %} $out]
} -result {1 {{1 UNMET (listed), 1 FAIL}} 1}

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

# ---- planted single-point cases: one figure just past its limit, every other point passing ----
# The base set passes: cells ST, DT and DTC, sources schematic and pex, every corner and temperature
# the table names (each row only where it applies), every point declared by `expect` so that a
# figure left out fails. Each figure is 20 % inside its limit (an equal row on its target). The rows
# measured over the CM range name the CM of their figure (cm=, kickback's peak cm_at=), rotating
# over cm_low, mid and cm_high: the checker takes one figure a point and row, the worst over CM,
# so a miss at one CM is that point's record, measured at that CM.
set spec [spec::read]
set cm_key {noise cm delay cm energy cm kickback cm_at}
set cm_lo [spec::limit_si [dict get $spec cm_low]]
set cm_hi [spec::limit_si [dict get $spec cm_high]]
set cm_values [list $cm_lo [expr {($cm_lo + $cm_hi) / 2}] $cm_hi]

# A figure a fraction f inside (f < 0: outside) the row's limit; an equal row's is on its target.
proc inside {row f} {
    set lim [spec::limit_si $row]
    switch [dict get $row kind] {
        max   { expr {$lim * (1 - $f)} }
        min   { expr {$lim * (1 + $f)} }
        equal { return $lim }
    }
}

# The base set: dict points (list of {cell corner temp source}) and figs ({point row} -> {value extras}).
proc base_set {} {
    global spec cm_key cm_values
    set corners {}; set temps {}
    dict for {id r} $spec {
        foreach c [dict get $r corners] { if {$c ni $corners} { lappend corners $c } }
        foreach t [dict get $r temps] { if {$t ni $temps} { lappend temps $t } }
    }
    set points {}; set figs [dict create]; set i 0
    foreach cell {ST DT DTC} { foreach src {schematic pex} { foreach c $corners { foreach t $temps {
        set pt [list $cell $c $t $src]
        dict for {id r} $spec {
            if {![spec::applies $r $c $t]} continue
            set extras {}
            if {[dict exists $cm_key $id]} {
                set extras [list [dict get $cm_key $id]=[lindex $cm_values [expr {[incr i] % 3}]]]
            }
            dict set figs [list {*}$pt $id] [list [inside $r 0.2] $extras]
            if {$pt ni $points} { lappend points $pt }
        }
    }}}}
    dict create points $points figs $figs
}
set base [base_set]

# Write a results set: its `expect` lines, then one record a figure. Returns the path.
proc write_set {name set} {
    global tmp
    set path [file join $tmp $name.txt]
    set fh [open $path w]
    puts $fh "# planted case $name (generated by tests/checker.test from the table)"
    foreach pt [dict get $set points] { puts $fh "expect $pt" }
    dict for {key fig} [dict get $set figs] {
        lassign $fig value extras
        puts $fh [join [list {*}$key $value {*}$extras]]
    }
    close $fh
    return $path
}

# The base set with one row's figure at one point set to value (and extras, if given).
proc planted {pt id value {extras -}} {
    global base
    set s $base
    set key [list {*}$pt $id]
    if {![dict exists $s figs $key]} { error "planted: no figure $key in the base set" }
    if {$extras eq "-"} { set extras [lindex [dict get $s figs $key] 1] }
    dict set s figs $key [list $value $extras]
    return $s
}

# The point of a row that a case plants its figure at, for one dimension of a point: the row's
# first corner at 27 C (or its first temperature), the DTC's schematic, except in the dimension
# varied: its last corner, its last temperature, the DT cell, the pex source, or a CM at the range's
# low end (same point, its record measured at cm_low). "" where the row has one value of it.
proc plant_point {id dim} {
    global spec
    set r [dict get $spec $id]
    set cs [dict get $r corners]; set ts [dict get $r temps]
    set c0 [lindex $cs 0]; set t0 [expr {27 in $ts ? 27 : [lindex $ts 0]}]
    switch $dim {
        corner { if {[llength $cs] < 2} { return "" }; list DTC [lindex $cs end] $t0 schematic }
        temp   { if {[llength $ts] < 2} { return "" }; list DTC $c0 [lindex [lsearch -all -inline -not $ts $t0] end] schematic }
        cm     { if {![dict exists $::cm_key $id]} { return "" }; list DTC $c0 $t0 schematic }
        cell   { list DT $c0 $t0 schematic }
        source { list DTC $c0 $t0 pex }
    }
}

# The figure 1e-3 relative past the limit on one side (an equal row: past its tolerance band), and
# the figure that must still pass on that side: the limit itself (an equal row: 1e-3 inside the band).
proc past {row side} {
    set lim [spec::limit_si $row]
    set tol [expr {[dict get $row kind] eq "equal" ? [dict get $row tol] : 0}]
    expr {$side eq "above" ? $lim * (1 + $tol) * (1 + 1e-3) : $lim * (1 - $tol) * (1 - 1e-3)}
}
proc at_limit {row side} {
    set lim [spec::limit_si $row]
    if {[dict get $row kind] ne "equal"} { return $lim }
    set tol [dict get $row tol]
    expr {$side eq "above" ? $lim * (1 + $tol) * (1 - 1e-3) : $lim * (1 - $tol) * (1 + 1e-3)}
}

# Does the checker's output name a FAIL at a point: "FAIL row ID (CELL SOURCE CORNER/TEMPC)"?
proc names_fail {out id pt} {
    lassign $pt cell corner temp src
    expr {[string first "FAIL row $id ($cell $src $corner/${temp}C): measured" $out] >= 0}
}

test plant-base {the base set of the planted cases passes: every figure of every point} -body {
    lassign [run_checker [write_set base $base]] rc out
    list $rc [counts $out] [regexp {(\d+) of \1 figures PASS} $out]
} -result {0 {{0 UNMET (listed), 0 FAIL}} 1}

dict for {id row} $spec {
    set sides [dict get {max {above} min {below} equal {above below}} [dict get $row kind]]
    foreach side $sides {
        foreach dim {corner temp cm cell source} {
            set pt [plant_point $id $dim]
            if {$pt eq ""} continue
            lassign $pt cell corner temp src
            set where "$cell $src $corner/${temp}C"
            set extras -
            if {$dim eq "cm"} { set extras [list [dict get $cm_key $id]=$cm_lo] }
            test plant-$id-$side-$dim "one $id figure 1e-3 $side its limit at $where ($dim varied), every other point passing: exit 1 naming that point" -body {
                lassign [run_checker [write_set $id-$side-$dim [planted $pt $id [past $row $side] $extras]]] rc out
                set cm_shown 1
                if {$dim eq "cm"} {
                    # the printed line carries the CM the figure was measured at
                    set cm_shown [regexp -line "^$cell\\s+$src\\s+$corner/${temp}C\\s+$id\\s.*\\sFAIL\\s+[join $extras]\$" $out]
                }
                list $rc [counts $out] [names_fail $out $id $pt] $cm_shown
            } -result {1 {{0 UNMET (listed), 1 FAIL}} 1 1}
            test plant-$id-$side-$dim-at-limit "the same $id figure at its limit ($side side) at $where: exit 0" -body {
                lassign [run_checker [write_set $id-$side-$dim-at [planted $pt $id [at_limit $row $side] $extras]]] rc out
                list $rc [counts $out]
            } -result {0 {{0 UNMET (listed), 0 FAIL}}}
        }
    }
    # the verdicts on a figure that is not there: left out at a declared point, or NaN
    set pt [plant_point $id source]
    lassign $pt cell corner temp src
    test plant-$id-missing "the $id figure left out at $cell $src $corner/${temp}C, every other figure passing: exit 1 naming the point" -body {
        set s $base
        dict unset s figs [list {*}$pt $id]
        lassign [run_checker [write_set $id-missing $s]] rc out
        list $rc [counts $out] [names_fail $out $id $pt] [string match "*FAIL row $id (* measured missing*" $out]
    } -result {1 {{0 UNMET (listed), 1 FAIL}} 1 1}
    test plant-$id-nan "the $id figure NaN at $cell $src $corner/${temp}C, every other figure passing: exit 1 naming the point" -body {
        lassign [run_checker [write_set $id-nan [planted $pt $id NaN]]] rc out
        list $rc [counts $out] [names_fail $out $id $pt] [string match "*FAIL row $id (* measured NaN*" $out]
    } -result {1 {{0 UNMET (listed), 1 FAIL}} 1 1}
}

# ---- the unmet list's verdicts on the base set: one delay miss (20 % over, at the last corner,
# 85 C, pex, measured at cm_high) listed as measured passes as UNMET; each fault fails naming its point ----
set miss_pt [list DTC [lindex [dict get $spec delay corners] end] 85 pex]
set miss_ns [expr {[inside [dict get $spec delay] -0.2] / [dict get $spec delay scale]}]
set miss_set [planted $miss_pt delay [inside [dict get $spec delay] -0.2] [list cm=$cm_hi]]
set miss_name "delay ([lindex $miss_pt 0] pex [lindex $miss_pt 1]/85C)"

# An unmet list: one line a {cell row source corner temp condition measured} (unit, date, issue added).
proc write_list {name lines} {
    global tmp spec
    set path [file join $tmp $name.list]
    set fh [open $path w]
    puts $fh "# cell row source corner temp condition measured unit date issue"
    foreach l $lines {
        puts $fh "[join $l] [dict get $spec [lindex $l 1] unit] 2026-12-17 14"
    }
    close $fh
    return $path
}
proc listed_miss {{measured ""}} {
    global miss_pt miss_ns cm_hi
    lassign $miss_pt cell corner temp src
    list $cell delay $src $corner $temp cm=$cm_hi [format %.6g [expr {$measured eq "" ? $miss_ns : $measured}]]
}
proc run_listed {name lines {set ""}} {
    global miss_set
    if {$set eq ""} { set set $miss_set }
    run_checker [write_set $name $set] --unmet [write_list $name $lines]
}

test verdict-listed {the delay miss listed as measured: exit 0, printed UNMET (listed)} -body {
    lassign [run_listed listed [list [listed_miss]]] rc out
    list $rc [counts $out] [regexp -line "^DTC\\s+pex\\s+[lindex $miss_pt 1]/85C\\s+delay\\s.*UNMET \\(listed, issue 14" $out]
} -result {0 {{1 UNMET (listed), 0 FAIL}} 1}

test verdict-unlisted {the delay miss with the list empty: exit 1 naming the point (an unlisted miss)} -body {
    lassign [run_listed unlisted {}] rc out
    list $rc [counts $out] [names_fail $out delay $miss_pt]
} -result {1 {{0 UNMET (listed), 1 FAIL}} 1}

test verdict-unlisted-beside-listed {a second miss (noise at DT schematic, 1e-3 over) beside the listed one: exit 1 naming the unlisted point} -body {
    set pt [plant_point noise cell]
    set s $miss_set
    dict set s figs [list {*}$pt noise] [list [past [dict get $spec noise] above] {cm=0.8}]
    lassign [run_listed unlisted2 [list [listed_miss]] $s] rc out
    list $rc [counts $out] [names_fail $out noise $pt]
} -result {1 {{1 UNMET (listed), 1 FAIL}} 1}

test verdict-stale {a listed delay figure that passes (at the DTC's schematic, first corner, 27 C): exit 1 naming it as stale} -body {
    lassign [plant_point delay source] cell corner temp
    lassign [run_listed stale [list [listed_miss] [list DTC delay schematic $corner $temp - 1.6]]] rc out
    list $rc [counts $out] [string match "*listed row delay (DTC schematic $corner/${temp}C) now PASSes (stale)*" $out]
} -result {1 {{1 UNMET (listed), 1 FAIL}} 1}

test verdict-unmeasured {a listed delay figure at a point the set did not measure (layout source): exit 1 naming it} -body {
    lassign [run_listed unmeasured [list [listed_miss] {DTC delay layout tt 27 - 1.6}]] rc out
    list $rc [string match "*listed row delay (DTC layout tt/27C) was not measured*" $out] \
        [string match "*FAIL (listed, not measured)*" $out]
} -result {1 1 1}

# the 10 % gate on a listed figure: 10.1 % off fails naming the point, 9.9 % off stays listed
foreach {tag factor} {above 1.101 below 0.899} {
    test verdict-drifted-$tag "the delay miss listed 10.1 % [expr {$tag eq "above" ? "under" : "over"}] its measured figure: exit 1 naming the point" -body {
        lassign [run_listed drifted-$tag [list [listed_miss [expr {$miss_ns / $factor}]]]] rc out
        list $rc [string match "*listed row $miss_name listed as * ns, measured * moved more than 10 %*" $out]
    } -result {1 1}
    set inband [expr {$tag eq "above" ? 1.099 : 0.901}]
    test verdict-drifted-$tag-within "the delay miss listed 9.9 % off its measured figure: exit 0, still UNMET (listed)" -body {
        lassign [run_listed within-$tag [list [listed_miss [expr {$miss_ns / $inband}]]]] rc out
        list $rc [counts $out]
    } -result {0 {{1 UNMET (listed), 0 FAIL}}}
}

test verdict-wrong-cm {the delay miss listed at cm_low but measured at cm_high: exit 1 naming the point and both CMs} -body {
    lassign [listed_miss] cell row src corner temp cond measured
    lassign [run_listed wrong-cm [list [list $cell $row $src $corner $temp cm=$cm_lo $measured]]] rc out
    list $rc [string match "*listed row $miss_name listed at cm=$cm_lo, but measured at cm=$cm_hi*" $out]
} -result {1 1}

# ---- --extremes N: each row held at its typical point and at N extreme corners, for each cell and
# source. The CI-shaped set: the base set's figures at the typical point of each row (its first
# corner, 27 C) and at exactly two extreme corners (its second and third, 85 C), no expect lines. ----
proc cover_row_points {id} {
    global spec
    set r [dict get $spec $id]
    set cs [dict get $r corners]; set t1 [lindex [dict get $r temps] end]
    set pts [list [list [lindex $cs 0] 27]]
    foreach c [lrange $cs 1 2] { lappend pts [list $c $t1] }
    return $pts
}
# DROP: {cell source row corner temp} figures left out; ADD: {cell source row corner temp value}
# figures put in (taken from the base set when value is "-").
proc cover_set {name {drop {}} {add {}}} {
    global base tmp
    set path [file join $tmp cover-$name.txt]
    set fh [open $path w]
    puts $fh "# planted coverage case $name (generated by tests/checker.test)"
    dict for {key fig} [dict get $base figs] {
        lassign $key cell corner temp src id
        if {[list $corner $temp] ni [cover_row_points $id]} continue
        if {[list $cell $src $id $corner $temp] in $drop} continue
        puts $fh [join [list {*}$key {*}$fig]]
    }
    foreach a $add {
        lassign $a cell src id corner temp value
        set fig [dict get $base figs [list $cell $corner $temp $src $id]]
        if {$value ne "-"} { lset fig 0 $value }
        puts $fh [join [list $cell $corner $temp $src $id {*}$fig]]
    }
    close $fh
    return $path
}
proc cover_lines {out} { regexp -all -line {^check_spec: FAIL coverage: } $out }

test cover-base {the CI-shaped set (typical and two extreme corners for every row, cell and source) passes --extremes 2} -body {
    lassign [run_checker [cover_set base] --partial --extremes 2] rc out
    list $rc [counts $out] [cover_lines $out]
} -result {0 {{0 UNMET (listed), 0 FAIL}} 0}

test cover-three {the same set under --extremes 3: every row of more than one corner fails, for every cell and source} -body {
    lassign [run_checker [cover_set base] --partial --extremes 3] rc out
    set multi [llength [lmap id [dict keys $spec] { expr {[llength [dict get $spec $id corners]] > 1 ? $id : [continue]} }]]
    list $rc [expr {[cover_lines $out] == $multi * 6}]
} -result {1 1}

test cover-flag {--extremes without a count of 1 or more is refused (exit 2)} -body {
    lmap a {0 x -1} { lindex [run_checker [cover_set base] --partial --extremes $a] 0 }
} -result {2 2 2}

dict for {id row} $spec {
    set pts [cover_row_points $id]
    if {[llength [dict get $row corners]] < 2} {
        test cover-$id-one-corner "$id, which the table names at one corner, needs no extreme corner" -body {
            lassign [run_checker [cover_set base] --partial --extremes 2] rc out
            string match "*coverage: row $id *" $out
        } -result 0
        continue
    }
    lassign [lindex $pts 1] c1 t1
    lassign [lindex $pts 2] c2 t2
    lassign [lindex $pts 0] c0 t0
    foreach {cell src} {DTC pex ST schematic} {
        test cover-$id-$cell-$src-one-extreme "$id held at one extreme corner at $cell $src, every other row, cell and source at two: exit 1 naming it alone" -body {
            lassign [run_checker [cover_set $id-$cell-$src-one [list [list $cell $src $id $c2 $t2]]] --partial --extremes 2] rc out
            list $rc [cover_lines $out] \
                [string match "*FAIL coverage: row $id of $cell $src is held at 1 extreme corner, the set must hold 2 (held at $c1/$t1, $c0/$t0)*" $out]
        } -result {1 1 1}
        test cover-$id-$cell-$src-no-typical "$id not held at its typical point at $cell $src (both extremes held): exit 1 naming it alone" -body {
            lassign [run_checker [cover_set $id-$cell-$src-notyp [list [list $cell $src $id $c0 $t0]]] --partial --extremes 2] rc out
            list $rc [cover_lines $out] [string match "*FAIL coverage: row $id of $cell $src is not held at its typical point $c0/27C*" $out]
        } -result {1 1 1}
    }
    set t_other [lindex [lsearch -all -inline -not [dict get $row temps] $t1] 0]
    test cover-$id-same-corner "$id at DTC pex held at its second extreme corner's place by a second temperature of the first ($c1/$t_other): one corner, exit 1" -body {
        lassign [run_checker [cover_set $id-same [list [list DTC pex $id $c2 $t2]] [list [list DTC pex $id $c1 $t_other -]]] --partial --extremes 2] rc out
        list $rc [cover_lines $out] [string match "*row $id of DTC pex is held at 1 extreme corner*" $out]
    } -result {1 1 1}
    test cover-$id-nan "$id NaN at one extreme corner of DTC pex: held there (judged FAIL), no coverage fault" -body {
        lassign [run_checker [cover_set $id-nan [list [list DTC pex $id $c2 $t2]] [list [list DTC pex $id $c2 $t2 NaN]]] --partial --extremes 2] rc out
        list $rc [cover_lines $out] [counts $out]
    } -result {1 0 {{0 UNMET (listed), 1 FAIL}}}
}

# ---- scripts/set_holds.tcl: a figure measured outside the set that the judged set must carry ----
proc run_holds {results check args} {
    global root
    set rc 0
    if {[catch {exec tclsh [file join $root scripts set_holds.tcl] $results $check {*}$args 2>@1} out opts]} {
        set rc [lindex [dict get $opts -errorcode] 2]
    }
    list $rc $out
}
proc holds_file {name text} {
    global tmp
    set path [file join $tmp holds-$name]
    set fh [open $path w]; puts $fh $text; close $fh
    return $path
}
# a judged set like CI's: the case's figure (cm_high 2.3 V of the extracted DTC at ss/85), listed
set holds_res [holds_file res.txt "DTC ss 85 pex cm_high 2.3 dvin=1m\nDTC ss 85 pex cm_low 1.4 dvin=1m\nDTC tt 27 pex cm_high 2.7"]
set holds_list [holds_file list.txt "DTC cm_high pex ss 85 - 2.3 V 2026-12-17 none\nDTC cm_low pex ss 85 - 1.4 V 2026-12-17 none"]
set holds_chk [holds_file res.check [lindex [run_checker $holds_res --partial --unmet $holds_list] 1]]

test holds-case {the project's fixture (the extracted DTC's cm_high at ss/85) is held by a set that carries 2.3 V, listed} -body {
    lassign [run_holds $holds_res $holds_chk [file join $here fixtures held cm_corners.txt]] rc out
    list $rc [string match "*HELD DTC pex ss/85C cm_high <= 2.3 V * the set reads 2.3, judged UNMET (listed*" $out] [string match "*1 of 1 held*" $out]
} -result {0 1 1}
foreach {tag line why} {
    absent   "DTC ss 85 schematic cm_high <= 2.3" "the set has no figure there"
    better   "DTC ss 85 pex cm_high <= 2.29"      "the set reads 2.3"
    sense    "DTC ss 85 pex cm_high >= 2.31"      "the set reads 2.3"
    unjudged "DTC ff 85 pex cm_high <= 2.8"       "the set has no figure there"
} {
    test holds-$tag "a figure the set does not hold ($tag: $line): exit 1 naming why, the held one beside it still held" -body {
        lassign [run_holds $holds_res $holds_chk [holds_file $tag.txt "$line\nDTC ss 85 pex cm_low >= 1.4"]] rc out
        list $rc [string match "*NOT HELD * $why*" $out] [string match "*1 of 2 held*" $out]
    } -result {1 1 1}
}
test holds-no-verdict {a figure in the set on which the checker printed no verdict: exit 1} -body {
    lassign [run_holds $holds_res [holds_file empty.check "check_spec: 0 of 0"] [holds_file nv.txt "DTC ss 85 pex cm_high <= 2.3"]] rc out
    list $rc [string match "*printed no verdict*" $out]
} -result {1 1}
test holds-nan {a NaN figure in the set is never held} -body {
    set r [holds_file nan.txt "DTC ss 85 pex cm_high NaN"]
    lassign [run_holds $r $holds_chk [holds_file nan-exp.txt "DTC ss 85 pex cm_high <= 2.3"]] rc out
    list $rc [string match "*NOT HELD * reads NaN*" $out]
} -result {1 1}
foreach {tag line} {
    fields   "DTC ss 85 pex cm_high <= "
    row      "DTC ss 85 pex cm_top <= 2.3"
    relation "DTC ss 85 pex cm_high =< 2.3"
    value    "DTC ss 85 pex cm_high <= two"
    empty    "# nothing"
} {
    test holds-garbled-$tag "a garbled expected file ($tag) is refused: exit 2" -body {
        lindex [run_holds $holds_res $holds_chk [holds_file g-$tag.txt $line]] 0
    } -result 2
}
test holds-unreadable {a results file that is not there: exit 2} -body {
    lindex [run_holds [file join $tmp nothere.txt] $holds_chk [file join $here fixtures held cm_corners.txt]] 0
} -result 2

file delete -force $tmp

cleanupTests
