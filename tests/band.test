# tcltest suite: the sizer's agreement band with ngspice, judged with the unmet list's band rows
# (scripts/band_check.tcl; make band-ci). Each planted case fails naming its point; each has a
# sibling just on the other side that passes.
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

proc band {set list} {
    global root here
    set rc 0
    if {[catch {exec tclsh [file join $root scripts band_check.tcl] [file join $here cases band $set] \
            --unmet [file join $here cases band $list] 2>@1} out opts]} {
        set rc [lindex [dict get $opts -errorcode] 2]
    }
    list $rc $out
}
proc summary {out} { lindex [regexp -inline -line {^band_check: [0-9]+ IN.*$} $out] 0 }

test band-1 {every point inside its band, no band rows: passes} -body {
    lassign [band base.txt unmet_empty.txt] rc out
    list $rc [summary $out]
} -result {0 {band_check: 3 IN, 0 UNMET (listed), 0 FAIL}}

test band-2 {one point out of its band, not listed: fails naming it, the rest pass} -body {
    lassign [band one_out.txt unmet_empty.txt] rc out
    list $rc [summary $out] [string match "*FAIL delay of DTC at ss/85C, CM 0.8 V: the prediction is +25.9 %*" $out]
} -result {1 {band_check: 2 IN, 0 UNMET (listed), 2 FAIL} 1}

test band-3 {the same points listed (one of them NaN: no decision): listed, passes} -body {
    lassign [band one_out.txt unmet_listed.txt] rc out
    list $rc [summary $out] [llength [regexp -all -inline {UNMET \(listed, issue 2[45]} $out]]
} -result {0 {band_check: 2 IN, 2 UNMET (listed), 0 FAIL} 2}

test band-4 {a listed error that moved 10.7 % of itself fails (update the list), naming the point} -body {
    lassign [band one_out.txt unmet_moved.txt] rc out
    list $rc [summary $out] [string match "*FAIL delay of DTC at ss/85C, CM 0.8 V: listed at +23.4 %, now +25.9 %*" $out]
} -result {1 {band_check: 2 IN, 1 UNMET (listed), 1 FAIL} 1}

test band-5 {moved 9.7 % of itself: still as listed} -body {
    lassign [band one_out.txt unmet_moved_inside.txt] rc out
    list $rc [summary $out]
} -result {0 {band_check: 2 IN, 2 UNMET (listed), 0 FAIL}}

test band-6 {listed as a number, measured NaN: fails} -body {
    lassign [band one_out.txt unmet_nan_now_number.txt] rc out
    list $rc [string match "*FAIL noise of DTC at snfp/0C, CM 0.8 V: listed at +40.0 %, now NaN %*" $out]
} -result {1 1}

test band-7 {a listed point now inside its band fails (stale), naming it} -body {
    lassign [band base.txt unmet_stale.txt] rc out
    list $rc [summary $out] [string match "*delay of DTC at ss/85C, CM 1.65 V is now inside its band*" $out]
} -result {1 {band_check: 2 IN, 0 UNMET (listed), 1 FAIL} 1}

test band-8 {a listed point the set did not compare fails, naming it} -body {
    lassign [band one_out.txt unmet_unmeasured.txt] rc out
    list $rc [summary $out] [string match "*listed band point delay of ST at snfp/0C, CM 0.8 V was not compared*" $out]
} -result {1 {band_check: 2 IN, 2 UNMET (listed), 1 FAIL} 1}

test band-9 {a figure compare_predict could not find fails} -body {
    lassign [band missing.txt unmet_empty.txt] rc out
    list $rc [summary $out]
} -result {1 {band_check: 1 IN, 0 UNMET (listed), 1 FAIL}}

test band-10 {a malformed band row is refused (exit 2), naming the line} -body {
    lassign [band base.txt unmet_malformed.txt] rc out
    list $rc [string match "*unmet_malformed.txt:2: expected 'band TOPO QUANTITY CORNER TEMP CM ERROR DATE ISSUE'*" $out]
} -result {2 1}

test band-11 {band rows block a release (the gate names them)} -body {
    set rc 0
    if {[catch {exec tclsh [file join $root scripts check_spec.tcl] --gate --unmet [file join $here cases band unmet_listed.txt] 2>@1} out opts]} {
        set rc [lindex [dict get $opts -errorcode] 2]
    }
    list $rc [regexp {gate: blocks: band: the sizer's delay of DTC at ss/85C, CM 0.8 V} $out] [regexp {2 row\(s\) block a release} $out]
} -result {1 1 1}

cleanupTests
