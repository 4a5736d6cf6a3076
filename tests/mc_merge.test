# tcltest suite: merging Monte Carlo offset chunks (scripts/mc_merge.tcl).
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts mc_merge.tcl]

proc case {name} {
    global here
    set fh [open [file join $here cases mc_merge $name]]; set t [read $fh]; close $fh
    mcmerge::parse $t $name
}
# Run the script itself: {exit-code output}.
proc run_merge {args} {
    global root here
    set rc 0
    set files [lmap f $args {expr {[string match *.txt $f] ? [file join $here cases mc_merge $f] : $f}}]
    if {[catch {exec tclsh [file join $root scripts mc_merge.tcl] {*}$files 2>@1} out opts]} {
        set rc [lindex [dict get $opts -errorcode] 2]
        regsub {\nchild process exited abnormally$} $out "" out
    }
    list $rc $out
}

test parse-1 {a chunk reads as seed/offset pairs, comments skipped} -body {
    case chunk_a.txt
} -result {{1 0.001} {2 -0.002} {3 0.003}}

test parse-2 {a line with a third field is refused with file and line} -body {
    case malformed.txt
} -returnCodes error -result {malformed.txt:1: expected 'seed offset_V', got: 7 0.001 extra}

test join-1 {chunks given in any order come out sorted by seed} -body {
    lmap p [mcmerge::join_chunks [list [case chunk_b.txt] [case chunk_a.txt]]] {lindex $p 0}
} -result {1 2 3 4 5 6}

test join-2 {a seed in two chunks is an error} -body {
    mcmerge::join_chunks [list [case chunk_a.txt] [case dup.txt]]
} -returnCodes error -result {seed 3 appears more than once}

test join-3 {a missing chunk (gap in the seeds) is an error, not a smaller n} -body {
    mcmerge::join_chunks [list [case chunk_a.txt] [case gap.txt]]
} -returnCodes error -result {seeds not contiguous: 4-7 missing}

test join-4 {no runs at all is an error} -body {
    mcmerge::join_chunks [list [case empty.txt]]
} -returnCodes error -result {no runs in the chunks}

test stats-1 {mean and sample (n-1) sigma} -body {
    lassign [mcmerge::stats {0.001 -0.002 0.003 -0.004 0.005 0.0}] m s
    format "%.6g %.6g" $m $s
} -result {0.0005 0.00327109}

test stats-2 {one NaN run makes the figure NaN} -body {
    mcmerge::stats {0.001 NaN 0.002}
} -result {NaN NaN}

test stats-3 {a single run has no sample sigma} -body {
    mcmerge::stats {0.001}
} -returnCodes error -result {need at least 2 runs for a sample sigma, got 1}

test line-1 {two chunks give the one line of the whole seed range} -body {
    mcmerge::results_line DT tt_mm 27 [mcmerge::join_chunks [list [case chunk_a.txt] [case chunk_b.txt]]]
} -result {DT tt_mm 27 schematic offset 0.00327109 mean=0.0005 n=6 seeds=1-6}

test line-2 {merging is independent of how the seeds were split} -body {
    set whole [mcmerge::parse "1 0.001\n2 -0.002\n3 0.003\n4 -0.004\n5 0.005\n6 0.0\n"]
    string equal [mcmerge::results_line ST tt_mm 27 [mcmerge::join_chunks [list $whole]]] \
        [mcmerge::results_line ST tt_mm 27 [mcmerge::join_chunks [list [case chunk_b.txt] [case chunk_a.txt]]]]
} -result 1

test line-3 {a NaN run gives a NaN figure the checker fails} -body {
    mcmerge::results_line DT tt_mm 27 [mcmerge::join_chunks [list [case chunk_a.txt] [case chunk_b.txt] [case nan.txt]]]
} -result {DT tt_mm 27 schematic offset NaN mean=NaN n=7 seeds=1-7}

test cli-1 {the script prints the merged line and writes the merged data} -setup {
    set tmp [makeFile {} merged.txt]
} -body {
    lassign [run_merge -data $tmp DTC tt_mm 27 chunk_b.txt chunk_a.txt] rc out
    set fh [open $tmp]; set d [read $fh]; close $fh
    list $rc $out [lrange [split [string trim $d] \n] 1 end]
} -cleanup {
    removeFile merged.txt
} -result {0 {DTC tt_mm 27 schematic offset 0.00327109 mean=0.0005 n=6 seeds=1-6} {{1 0.001} {2 -0.002} {3 0.003} {4 -0.004} {5 0.005} {6 0.0}}}

test cli-2 {bad input exits 2 with a message} -body {
    run_merge DT tt_mm 27 chunk_a.txt dup.txt
} -result {2 {mc_merge: seed 3 appears more than once}}

test cli-3 {the merged line passes the checker's parser} -body {
    global root
    lassign [run_merge DT tt_mm 27 chunk_a.txt chunk_b.txt] rc out
    source [file join $root spec spec.tcl]
    set line [lindex [split $out \n] 0]
    list $rc [llength $line] [lindex $line 4] [string is double -strict [lindex $line 5]]
} -result {0 9 offset 1}

cleanupTests
