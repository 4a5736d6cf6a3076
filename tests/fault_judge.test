# tcltest suite: a planted fault is caught only where the sound cell meets the row
# (scripts/fault_judge.tcl, called by scripts/sim_faults.sh).
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
proc judge {fault args} {
    global root here
    set d [file join $here cases fault_judge]
    set rc 0
    if {[catch {exec tclsh [file join $root scripts fault_judge.tcl] [file join $d $fault] [file join $d sound.txt] {*}$args 2>@1} out opts]} {
        set rc [lindex [dict get $opts -errorcode] 2]
    }
    list $rc [lindex [split $out \n] 0]
}
test fj-1 {wrong decisions at the mid CM, where the sound cell meets the row: caught} -body {
    lassign [judge fault_wrong_mid.txt delay@d_mid] rc out
    list $rc [string match {caught delay (d_mid): faulted NaN (wrong decisions), sound 1.17884e-09*} $out]
} -result {0 1}
test fj-2 {the same fault judged at the low CM, which the sound cell misses too: not a catch} -body {
    lassign [judge fault_wrong_mid.txt delay@d_low] rc out
    list $rc [string match {missed delay (d_low): the sound cell misses the row there too*} $out]
} -result {1 1}
test fj-3 {judged on the row's own figure (the worst CM, 0.8 V): the sound cell misses it, not a catch} -body {
    lassign [judge fault_wrong_mid.txt delay] rc out
    list $rc [string match {missed delay: the sound cell misses*} $out]
} -result {1 1}
test fj-4 {the mid CM's delay 1e-3 over its limit: caught; exactly at it: missed} -body {
    list [lindex [judge fault_mid_over.txt delay@d_mid] 0] [lindex [judge fault_mid_at.txt delay@d_mid] 0]
} -result {0 1}
test fj-5 {an offset sigma of 40 runs 1e-3 over its limit: over it by less than its own sampling error, not a catch} -body {
    lassign [judge fault_offset_over.txt offset] rc out
    list $rc [string match {missed offset: the faulted figure is over the limit by less than its own sampling error*n=40*} $out]
} -result {1 1}
test fj-6 {a missing faulted figure is not a catch} -body {
    lassign [judge fault_no_delay.txt delay@d_mid] rc out
    list $rc [string match {missed delay (d_mid): no faulted figure*} $out]
} -result {1 1}
test fj-7 {two rows, one caught and one not: the fault is not caught} -body {
    lindex [judge fault_mid_over.txt delay@d_mid offset] 0
} -result 1
test fj-8 {an unknown row is a usage error} -body {
    lindex [judge fault_mid_over.txt speed] 0
} -result 2
test fj-9 {an offset sigma whose record gives no number of runs, however far over: not a catch} -body {
    lassign [judge fault_offset_no_n.txt offset] rc out
    list $rc [string match {missed offset: faulted figure: the record gives no n=*} $out]
} -result {1 1}

# ---- sampled figures: a verdict holds beyond the estimate's own error (one-sided, 95 %) ----
# Independent of the judge's own quantiles: the chi-square table's 5 % and 95 % points at 39
# degrees of freedom, and Wilson-Hilferty's approximation for other n (within 1e-4 here).
set chi2_39 {0.95 54.572 0.05 25.695}
proc wh {df z} { expr {$df * (1.0 - 2.0 / (9.0 * $df) + $z * sqrt(2.0 / (9.0 * $df))) ** 3} }
# a results file written for one test: {name text} -> path
proc rec {name text} { makeFile $text $name [temporaryDirectory] }
# judge a faulted and a sound text on EXPECT, with optional extra arguments before the files
proc judge_text {ftext stext expect args} {
    global root
    set f [rec fj_fault.txt $ftext]; set s [rec fj_sound.txt $stext]
    set rc 0
    if {[catch {exec tclsh [file join $root scripts fault_judge.tcl] {*}$args $f $s {*}$expect 2>@1} out opts]} {
        set rc [lindex [dict get $opts -errorcode] 2]
    }
    list $rc $out
}
set sound_off "DTC tt_mm 27 schematic offset 2.19721e-3 mean=0 n=40 seeds=1-40"
set lim 4e-3
# the faulted sigma of 40 runs at which its lower bound reaches the limit, and the sound sigma at
# which its upper bound does
set f40 [expr {$lim * sqrt([dict get $chi2_39 0.95] / 39.0)}]
set s40 [expr {$lim * sqrt([dict get $chi2_39 0.05] / 39.0)}]
test fj-10 {faulted offset of 40 runs 1e-3 past the point where its lower bound clears 4 mV: caught; 1e-3 short of it: missed} -body {
    set over [judge_text "fault_x tt_mm 27 schematic offset [expr {$f40 * 1.001}] n=40" $sound_off offset]
    set under [judge_text "fault_x tt_mm 27 schematic offset [expr {$f40 * 0.999}] n=40" $sound_off offset]
    list [lindex $over 0] [string match {caught offset:*} [lindex $over 1]] [lindex $under 0] \
        [string match {missed offset: the faulted figure is over the limit by less than its own sampling error*} [lindex $under 1]]
} -result {0 1 1 1}
test fj-11 {the same edge at 240 runs (its bound closer to the figure): just past caught, just short missed} -body {
    set f240 [expr {$lim * sqrt([wh 239 1.6448536] / 239.0)}]
    list [lindex [judge_text "fault_x tt_mm 27 schematic offset [expr {$f240 * 1.001}] n=240" $sound_off offset] 0] \
         [lindex [judge_text "fault_x tt_mm 27 schematic offset [expr {$f240 * 0.999}] n=240" $sound_off offset] 0]
} -result {0 1}
test fj-12 {the sound cell's offset of 40 runs: its upper bound 1e-3 under 4 mV, the fault caught; 1e-3 over, the fault proves nothing} -body {
    set fault "fault_x tt_mm 27 schematic offset 9e-3 n=40"
    set ok [judge_text $fault "DTC tt_mm 27 schematic offset [expr {$s40 * 0.999}] n=40" offset]
    set no [judge_text $fault "DTC tt_mm 27 schematic offset [expr {$s40 * 1.001}] n=40" offset]
    list [lindex $ok 0] [lindex $no 0] \
        [string match {missed offset: the sound cell meets the row there by less than its own sampling error*} [lindex $no 1]]
} -result {0 1 1}
test fj-13 {noise: the faulted fit's lower bound (sigma - 1.645 se) 1e-3 past 200 uV caught, short of it missed; the sound fit's upper bound just over: nothing proved} -body {
    set se 20e-6
    set edge [expr {200e-6 + 1.6448536 * $se}]
    set snd "DTC fnsp 85 schematic noise 1.64e-4 cm=2.5 se_sigma=1e-05"
    set sedge [expr {200e-6 - 1.6448536 * 1e-5}]
    list [lindex [judge_text "fault_x fnsp 85 schematic noise [expr {$edge * 1.001}] cm=2.5 se_sigma=$se" $snd noise] 0] \
         [lindex [judge_text "fault_x fnsp 85 schematic noise [expr {$edge * 0.999}] cm=2.5 se_sigma=$se" $snd noise] 0] \
         [lindex [judge_text "fault_x fnsp 85 schematic noise 4e-4 cm=2.5 se_sigma=$se" "DTC fnsp 85 schematic noise [expr {$sedge * 0.999}] se_sigma=1e-05" noise] 0] \
         [lindex [judge_text "fault_x fnsp 85 schematic noise 4e-4 cm=2.5 se_sigma=$se" "DTC fnsp 85 schematic noise [expr {$sedge * 1.001}] se_sigma=1e-05" noise] 0] \
         [lindex [judge_text "fault_x fnsp 85 schematic noise 4e-4 cm=2.5" $snd noise] 0]
} -result {0 1 0 1 1}

# ---- the quarter-width pair's offsets over 240 seeds (tests/fixtures/quarter_pair_offsets) ----
set qdata [file join $here fixtures quarter_pair_offsets offsets_seed1-240.txt]
proc merged {data {scale 1.0} {last 240}} {
    global root
    set fh [open $data]; set text [read $fh]; close $fh
    set out ""
    foreach line [split $text \n] {
        if {[regexp {^\s*(\d+)\s+(\S+)} $line -> seed v] && $seed <= $last} { append out "$seed [expr {$v * $scale}]\n" }
    }
    set f [makeFile $out fj_chunk.txt [temporaryDirectory]]
    regsub {^DTC} [exec tclsh [file join $root scripts mc_merge.tcl] DTC tt_mm 27 $f] fault_q
}
test fj-14 {the quarter pair, seeds 1-240 (3.76 mV): the offset row is not exceeded, not a catch} -body {
    set r [merged $qdata]
    lassign [judge_text $r $sound_off offset] rc out
    list [format %.3g [lindex $r 5]] [lindex $r 7] $rc [string match {missed offset: faulted 0.00376329 (n=240, 95 % bounds *} $out] \
        [regexp {caught|exceed} $out]
} -result {0.00376 n=240 1 1 0}
test fj-15 {the quarter pair, CI's seeds 1-40 alone (4.47 mV): over the limit by less than its own sampling error, not a catch} -body {
    set r [merged $qdata 1.0 40]
    lassign [judge_text $r $sound_off offset] rc out
    list [format %.4g [lindex $r 5]] $rc [string match {missed offset: the faulted figure is over the limit by less than its own sampling error*} $out]
} -result {0.004466 1 1}
test fj-16 {the same 240 offsets 1.2 times as large (4.52 mV, lower bound 4.2 mV): caught} -body {
    lassign [judge_text [merged $qdata 1.2] $sound_off offset] rc out
    list $rc [string match {caught offset:*} $out]
} -result {0 1}

# ---- a row not caught on the unmet list (fault rows) ----
proc listed {row} { rec fj_list.txt "# a case list\n$row\n" }
set f_miss "fault_x tt_mm 27 schematic offset 4.466e-3 n=40"
test fj-17 {a row not caught, listed with its point and figure: unmet, the fault passes; without the list it fails} -body {
    set l [listed "fault fx offset tt_mm 27 4.466 mV 2026-12-17 none"]
    lassign [judge_text $f_miss $sound_off offset --unmet $l --fault fx] rc out
    list $rc [string match {unmet offset (listed, issue none, 2026-12-17): the faulted figure is over*} $out] \
        [lindex [judge_text $f_miss $sound_off offset] 0]
} -result {0 1 1}
test fj-18 {a listed row that is now caught fails (stale), as does one whose figure moved over 10 % or whose point changed} -body {
    set l [listed "fault fx offset tt_mm 27 4.466 mV 2026-12-17 none"]
    set caught [judge_text "fault_x tt_mm 27 schematic offset 9e-3 n=40" $sound_off offset --unmet $l --fault fx]
    set moved [judge_text "fault_x tt_mm 27 schematic offset 3.9e-3 n=40" $sound_off offset --unmet $l --fault fx]
    set l2 [listed "fault fx offset ss_mm 27 4.466 mV 2026-12-17 none"]
    set point [judge_text $f_miss $sound_off offset --unmet $l2 --fault fx]
    list [lindex $caught 0] [string match {*now caught: take it off the list*} [lindex $caught 1]] \
        [lindex $moved 0] [string match {*listed as 4.466 mV, measured 3.9: update the list*} [lindex $moved 1]] \
        [lindex $point 0] [string match {*listed at ss_mm/27C, judged at tt_mm/27C*} [lindex $point 1]]
} -result {1 1 1 1 1 1}
test fj-19 {a listed row the fault does not expect fails (stale); a row listed for another fault does not excuse this one} -body {
    set l [listed "fault fx offset tt_mm 27 4.466 mV 2026-12-17 none\nfault fx noise fnsp 85 250 uV 2026-12-17 none"]
    set stale [judge_text $f_miss $sound_off offset --unmet $l --fault fx]
    set other [judge_text $f_miss $sound_off offset --unmet [listed "fault fy offset tt_mm 27 4.466 mV 2026-12-17 none"] --fault fx]
    list [lindex $stale 0] [string match {*stale noise: listed for fault fx but not among its expected rows*} [lindex $stale 1]] [lindex $other 0]
} -result {1 1 1}
test fj-20 {a malformed fault row (a field missing, a unit not the row's) is a usage error naming the line} -body {
    set a [judge_text $f_miss $sound_off offset --unmet [listed "fault fx offset tt_mm 27 4.466 mV 2026-12-17"] --fault fx]
    set b [judge_text $f_miss $sound_off offset --unmet [listed "fault fx offset tt_mm 27 4.466 uV 2026-12-17 none"] --fault fx]
    list [lindex $a 0] [string match {*fj_list.txt:2: expected 'fault NAME EXPECT*} [lindex $a 1]] [lindex $b 0] [string match {*unit 'uV' is not the row's unit 'mV'*} [lindex $b 1]]
} -result {2 1 2 1}

# ---- the judge's own chi-square quantile against the table ----
test fj-21 {the chi-square quantiles of the offset bounds: the table's 54.572 and 25.695 at 39 degrees of freedom, Wilson-Hilferty's at 239} -body {
    interp create q
    q eval [list set argv0 other]
    q eval [list source [file join $root scripts fault_judge.tcl]]
    set r [list [format %.3f [q eval fj::chi2_quantile 39 0.95]] [format %.3f [q eval fj::chi2_quantile 39 0.05]] \
        [expr {abs([q eval fj::chi2_quantile 239 0.95] / [wh 239 1.6448536] - 1) < 1e-4}]]
    interp delete q
    set r
} -result {54.572 25.695 1}
cleanupTests
