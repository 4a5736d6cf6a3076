#!/usr/bin/env tclsh
# The sizer's agreement band with ngspice (the statement of work, acceptance: "the tool's predicted
# delay and noise agree with ngspice within a stated band for all three topologies"), judged over a
# set of scripts/compare_predict.tcl lines and the unmet list's band rows (spec/unmet.txt):
#   tclsh scripts/band_check.tcl BAND_FILE --unmet LIST
# BAND_FILE: lines "compare TOPO CORNER TEMP QUANTITY CM DVIN predicted simulated error% IN|OUT".
# A point IN passes; a point OUT that the list names (band TOPO QUANTITY CORNER TEMP CM ...) is
# UNMET (listed); a point OUT that it does not name fails; a listed point that is now IN fails
# (stale: take it off); a listed error that moved more than 10 % of itself (or between a number
# and NaN) fails (update the list); a listed point that the set did not compare fails.
# Prints one verdict line a point and a summary "band_check: N IN, M UNMET (listed), K FAIL";
# exit 0 when K is 0, 1 otherwise, 2 on malformed input.
source [file join [file dirname [file normalize [info script]]] check_spec.tcl]

proc band_main {argv} {
    set file ""; set list ""
    for {set i 0} {$i < [llength $argv]} {incr i} {
        switch -- [lindex $argv $i] {
            --unmet { set list [lindex $argv [incr i]] }
            default { set file [lindex $argv $i] }
        }
    }
    if {$file eq "" || $list eq ""} { puts stderr "usage: band_check.tcl BAND_FILE --unmet LIST"; return 2 }
    if {[catch {spec::read} spec]} { puts stderr "band_check: $spec"; return 2 }
    if {[catch {dict get [check::read_list $list $spec] band} listed]} { puts stderr "band_check: malformed unmet list: $listed"; return 2 }
    if {[catch {open $file} fh]} { puts stderr "band_check: cannot read $file"; return 2 }
    set text [read $fh]; close $fh
    set nin 0; set nlisted 0; set nfail 0; set seen [dict create]
    set n 0
    foreach line [split $text \n] {
        incr n
        # compare_predict's own complaints ("compare: no delay data ..."): a figure is missing
        if {[string match "compare: *" $line]} {
            incr nfail; puts "$line  FAIL (missing)"; puts stderr "band_check: FAIL $line"; continue
        }
        if {[lindex $line 0] ne "compare"} continue
        if {[llength $line] != 11} { puts stderr "band_check: $file:$n: not a compare line: $line"; return 2 }
        lassign $line - topo corner temp q cm dv pred sim err verdict
        set key [list $topo $q $corner $temp [format %.4g $cm]]
        if {[dict exists $seen $key]} { puts stderr "band_check: $file:$n: $key compared twice"; return 2 }
        dict set seen $key 1
        set name "$q of $topo at $corner/${temp}C, CM $cm V"
        if {![dict exists $listed $key]} {
            if {$verdict eq "IN"} { incr nin; puts "$line  PASS"; continue }
            incr nfail; puts "$line  FAIL (not listed)"
            puts stderr "band_check: FAIL $name: the prediction is $err % off ngspice, outside its band, and not on $list"
            continue
        }
        set b [dict get $listed $key]
        set was [dict get $b error]
        if {$verdict eq "IN"} {
            incr nfail; puts "$line  FAIL (stale listing)"
            puts stderr "band_check: FAIL $name is now inside its band ($err %): take it off the list ([dict get $b where])"
        } elseif {[check::listed_moved $was $err] ne ""} {
            incr nfail; puts "$line  FAIL (not as listed)"
            puts stderr "band_check: FAIL $name: listed at $was %, now $err %: update the list ([dict get $b where])"
        } else {
            incr nlisted; puts "$line  UNMET (listed, issue [dict get $b issue], [dict get $b date])"
        }
    }
    dict for {key b} $listed {
        if {[dict exists $seen $key]} continue
        incr nfail
        lassign $key topo q corner temp cm
        puts "compare $topo $corner $temp $q $cm - - - - -  FAIL (listed, not measured)"
        puts stderr "band_check: FAIL listed band point $q of $topo at $corner/${temp}C, CM $cm V was not compared in this set ([dict get $b where])"
    }
    puts "band_check: $nin IN, $nlisted UNMET (listed), $nfail FAIL"
    expr {$nfail ? 1 : 0}
}

exit [band_main $argv]
