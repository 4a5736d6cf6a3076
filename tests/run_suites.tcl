#!/usr/bin/env tclsh
# Run tcltest suites, each in its own tclsh, and append "suite passed failed" lines to a results file.
#   tclsh tests/run_suites.tcl RESULTS suite.test ...
# A suite that dies before tcltest prints its total counts as one failure.
lassign $argv results
set fh [open $results a]
set bad 0
foreach suite [lrange $argv 1 end] {
    set name [file rootname [file tail $suite]]
    catch {exec tclsh $suite 2>@1} out
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out -> t p s f]} {
        if {$f > 0} { puts $out }
    } else {
        puts $out
        lassign {1 0 0 1} t p s f
    }
    puts [format "  %-20s %3d passed %3d failed %3d skipped" $name $p $f $s]
    puts $fh "$name $p $f"
    if {$f} { set bad 1 }
}
close $fh
exit $bad
