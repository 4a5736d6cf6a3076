# tcltest suite: every reported figure against its second measure (scripts/second_check.tcl; make
# second-ci), the area's second measures (scripts/area_gds.sh, scripts/area_netlist.tcl) and the
# unmet list's `second` rows. Every band is tried one step past and one step inside each of its ends
# and at a factor of 2 either way, in a set where that one figure fails and the others pass.
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts second_check.tcl]
set cases [file join $here cases second]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] second_test.[pid]]
file mkdir $tmp

proc write {name text} {
    global tmp
    set f [file join $tmp $name]
    set fh [open $f w]; puts -nonewline $fh $text; close $fh
    return $f
}
proc check {args} {
    global root
    set rc 0
    if {[catch {exec tclsh [file join $root scripts second_check.tcl] {*}$args 2>@1} out opts]} {
        set rc [lindex [dict get $opts -errorcode] 2]
    }
    list $rc $out
}
proc summary {out} { lindex [regexp -inline -line {^second_check: .*$} $out] 0 }

# One point per (method, row) of the bands, each with its own corner so that the lines are told
# apart: the second measure is 1.0 (row's unit irrelevant here), the reported figure 1.0 unless set.
set pairs {}
dict for {m rows} $::second::bands { dict for {r b} $rows { lappend pairs [list $m $r $b] } }
# a corner and temperature at which the table names each row (area: tt/27 only; offset: *_mm)
proc point {row} {
    switch -- $row { area { return {tt 27} } offset { return {tt_mm 27} } default { return {tt 27} } }
}
proc sets {plant} {
    # plant: {method row factor} or {}; returns {firstfile secondfile}
    global pairs
    set f ""; set s ""; set i 0
    foreach p $pairs {
        lassign $p m r b
        lassign [point $r] c t
        set topo T$i
        set v 1.0
        if {[llength $plant] && [lindex $plant 0] eq $m && [lindex $plant 1] eq $r} { set v [lindex $plant 2] }
        append f "$topo $c $t schematic $r $v\n"
        append s "$topo $c $t schematic $r 1.0 method=$m\n"
        incr i
    }
    list [write first.txt $f] [write second.txt $s]
}
proc run {plant} {
    global cases
    lassign [sets $plant] f s
    check --unmet [file join $cases unmet_empty.txt] --first $f $s
}

test second-1 {every band: all figures equal to their second measures pass} -body {
    lassign [run {}] rc out
    list $rc [summary $out]
} -result [list 0 "second_check: [llength $pairs] PASS, 0 UNMET (listed), 0 FAIL"]

# each end of each band, one step (0.02 percentage points) past and inside, and a factor of 2 either way
set n 1
foreach p $pairs {
    lassign $p m r b
    lassign $b lo hi
    foreach {label pct want} [list "past the top" [expr {$hi + 0.02}] 1 "inside the top" [expr {$hi - ($hi > $lo ? 0.02 : 0)}] 0 \
            "past the bottom" [expr {$lo - 0.02}] 1 "inside the bottom" [expr {$lo + ($hi > $lo ? 0.02 : 0)}] 0 \
            "twice the second" 100.0 1 "half the second" -50.0 1] {
        incr n
        set f [expr {1.0 + $pct / 100.0}]
        test second-$n "$m on $r, $label ($pct %): [expr {$want ? {fails alone} : {passes}}]" -body {
            lassign [run [list $m $r $f]] rc out
            set s [summary $out]
            set named [regexp -line "^T\\d+ $r schematic \[^\n\]* $m .*FAIL" $out]
            list $rc $s $named
        } -result [list $want "second_check: [expr {[llength $pairs] - $want}] PASS, 0 UNMET (listed), $want FAIL" $want]
    }
}

# The band rule as the document and the script state it (`hi < 100 + 2 lo`, a formula in lo and hi),
# read from their text and held against the bands and against what it claims: the figure doubled or
# halved falls outside the band wherever in it the true error sits.
proc stated_rule {file} {
    set fh [open $file]; set t [read $fh]; close $fh
    if {![regexp {band rule\s+(?:#\s*)?`([^`]+)`} $t -> rule]} { error "$file states no band rule" }
    return $rule
}
proc rule_holds {rule lo hi} {
    set e [string map [list lo "($lo)" hi "($hi)"] [regsub -all {(\d) (\()} [regsub -all {(\d) ([a-z])} $rule {\1 * \2}] {\1 * \2}]]
    expr $e
}
# does a factor of 2 leave the band from every point in it? (ratios 1 + lo/100 .. 1 + hi/100)
proc catches_factor2 {lo hi} {
    set a [expr {1 + $lo / 100.0}]; set z [expr {1 + $hi / 100.0}]
    expr {$a <= $z && 2 * $a > $z && $z / 2 < $a}
}
set doc_rule [stated_rule [file join $root docs second-measures.md]]
set script_rule [stated_rule [file join $root scripts second_check.tcl]]
test second-bands-1 {every band meets the rule the document states} -body {
    set bad {}
    foreach p $pairs { lassign $p m r b; lassign $b lo hi; if {![rule_holds $doc_rule $lo $hi]} { lappend bad "$m/$r $lo..$hi" } }
    list $doc_rule $bad
} -result {{hi < 100 + 2 lo} {}}
test second-bands-1b {the script's comment states the document's rule} -body {
    expr {$script_rule eq $doc_rule}
} -result 1
test second-bands-1c {the stated rule is the factor of 2: it agrees with a direct check on every band and on bands around its edge} -body {
    set bad {}
    set probe {}
    foreach p $pairs { lappend probe [lindex $p 2] }
    foreach lo {-50 -33 -20 -10 -1 0 10} { foreach d {-0.5 0 0.5} { lappend probe [list $lo [expr {100 + 2 * $lo + $d}]] } }
    lappend probe {-10 50} {-10 80} {-33 33} {-34 33} {0 99.9} {0 100}
    foreach b $probe {
        lassign $b lo hi
        if {[rule_holds $doc_rule $lo $hi] != [catches_factor2 $lo $hi]} { lappend bad $b }
    }
    set bad
} -result {}
test second-bands-1d {the noise band (-10 .. +50 %) meets the stated rule; a -33 .. +33 % rule would have refused it} -body {
    list [rule_holds $doc_rule -10 50] [expr {-10 >= -33 && 50 <= 33}]
} -result {1 0}
test second-bands-2 {the bands are the ones docs/second-measures.md states, row by row and method by method} -body {
    set fh [open [file join $root docs second-measures.md]]; set t [read $fh]; close $fh
    set doc {}
    foreach line [split $t \n] {
        # | row | source | second measure | method | band | measured |
        set c [lmap x [split $line |] {string trim $x}]
        if {[llength $c] != 8 || ![regexp {^(gds|netlist|layout|deck|noise_analysis)$} [lindex $c 4]]} continue
        set band [lindex $c 5]
        if {[regexp {^±([0-9.]+) %$} $band -> x]} { set b [list -$x $x]
        } elseif {$band eq "equal"} { set b {0 0}
        } elseif {[regexp {^(-?[0-9.]+) % \.\. \+?([0-9.]+) %$} $band -> a z]} { set b [list $a $z]
        } else { error "unread band '$band'" }
        foreach r [split [string map {" " ""} [lindex $c 1]] ,] { dict set doc [lindex $c 4] $r $b }
    }
    set diff {}
    foreach p $pairs {
        lassign $p m r b
        if {![dict exists $doc $m $r]} { lappend diff "$m/$r not in the doc"; continue }
        if {[lmap x [dict get $doc $m $r] {expr {double($x)}}] ne [lmap x $b {expr {double($x)}}]} { lappend diff "$m/$r: script $b, doc [dict get $doc $m $r]" }
    }
    dict for {m rows} $doc { dict for {r b} $rows { if {[::second::band $m $r] eq ""} { lappend diff "$m/$r only in the doc" } } }
    set diff
} -result {}

test second-nan-1 {both NaN (neither has a figure) agree} -body {
    set f [write f.txt "A tt 27 pex delay NaN cm=0.8\n"]
    set s [write s.txt "A tt 27 pex delay NaN method=deck\n"]
    lassign [check --unmet [file join $cases unmet_empty.txt] --first $f $s] rc out
    list $rc [summary $out]
} -result {0 {second_check: 1 PASS, 0 UNMET (listed), 0 FAIL}}

test second-nan-2 {a reported figure where the second measure finds none fails, and the reverse} -body {
    set f [write f.txt "A tt 27 pex delay NaN cm=0.8\nA ss 85 pex delay 1e-9 cm=0.8\n"]
    set s [write s.txt "A tt 27 pex delay 1e-9 method=deck\nA ss 85 pex delay NaN method=deck\n"]
    lassign [check --unmet [file join $cases unmet_empty.txt] --first $f $s] rc out
    list $rc [summary $out]
} -result {1 {second_check: 0 PASS, 0 UNMET (listed), 2 FAIL}}

test second-none {a reported figure with no second measure fails, naming it; the others pass} -body {
    set f [write f.txt "expect A tt 27 pex\nA tt 27 pex delay 1e-9 cm=0.8\nA tt 27 pex energy 2e-12 cm=0.8\n"]
    set s [write s.txt "A tt 27 pex delay 1e-9 method=deck\n"]
    lassign [check --unmet [file join $cases unmet_empty.txt] --first $f $s] rc out
    list $rc [summary $out] [regexp {A energy pex tt/27C .*FAIL \(no second measure\)} $out]
} -result {1 {second_check: 1 PASS, 0 UNMET (listed), 1 FAIL} 1}

test second-several {two reported figures of one point (the set's and the generator's area): the one off fails alone} -body {
    set f1 [write f1.txt "DTC tt 27 pex area 1.42229e-09 source=bbox\n"]
    set f2 [write f2.txt "DTC tt 27 pex area 7.11144e-10 reported=generator_bbox\n"]
    set s [write s.txt "DTC tt 27 pex area 1.42229e-09 method=gds\n"]
    lassign [check --unmet [file join $cases unmet_empty.txt] --first $f1 --first $f2 $s] rc out
    list $rc [summary $out] [regexp {reported 7.11144e-10 .* gds .*-50.00 % .*FAIL} $out]
} -result {1 {second_check: 1 PASS, 0 UNMET (listed), 1 FAIL} 1}

# the unmet list's second rows
set ff [write lf.txt "A tt 27 pex noise 3e-4 cm=1.65\nA fnsp 85 pex noise 1e-4 cm=2.5\n"]
set ss [write ls.txt "A tt 27 pex noise 1e-4 method=noise_analysis\nA fnsp 85 pex noise 1e-4 method=noise_analysis\n"]
test second-list-1 {a disagreement the list names is UNMET (listed); the rest pass} -body {
    set l [write l.txt "second A noise pex tt 27 noise_analysis +200.0 2026-12-18 none\n"]
    lassign [check --unmet $l --first $ff $ss] rc out
    list $rc [summary $out]
} -result {0 {second_check: 1 PASS, 1 UNMET (listed), 0 FAIL}}
test second-list-2 {a listed error that moved more than 10 % of itself fails} -body {
    set l [write l.txt "second A noise pex tt 27 noise_analysis +180.0 2026-12-18 none\n"]
    lassign [check --unmet $l --first $ff $ss] rc out
    list $rc [summary $out] [regexp {FAIL \(not as listed: listed at \+180.0 %} $out]
} -result {1 {second_check: 1 PASS, 0 UNMET (listed), 1 FAIL} 1}
test second-list-3 {a listed disagreement now inside its band fails (stale)} -body {
    set l [write l.txt "second A noise pex fnsp 85 noise_analysis +200.0 2026-12-18 none\n"]
    lassign [check --unmet $l --first $ff $ss] rc out
    list $rc [summary $out] [regexp {FAIL \(stale listing} $out]
} -result {1 {second_check: 0 PASS, 0 UNMET (listed), 2 FAIL} 1}
test second-list-4 {a listed disagreement that was not compared fails} -body {
    set l [write l.txt "second A noise pex tt 27 noise_analysis +200.0 2026-12-18 none\nsecond B noise pex tt 27 noise_analysis +20.0 2026-12-18 none\n"]
    lassign [check --unmet $l --first $ff $ss] rc out
    list $rc [summary $out] [regexp {B noise pex tt 27 noise_analysis  FAIL \(listed, not compared} $out]
} -result {1 {second_check: 1 PASS, 1 UNMET (listed), 1 FAIL} 1}
test second-list-5 {a malformed second row, an unknown row or a row off its corners is refused (exit 2)} -body {
    set r {}
    foreach row {"second A noise pex tt 27 noise_analysis +200.0 2026-12-18" "second A speed pex tt 27 deck 1 2026-12-18 none"
                 "second A offset pex tt 27 deck 1 2026-12-18 none" "second A noise pex tt 27 Deck 1 2026-12-18 none"} {
        lassign [check --unmet [write l.txt "$row\n"] --first $ff $ss] rc out
        lappend r $rc
    }
    set r
} -result {2 2 2 2}
test second-list-6 {the release gate blocks a second row} -body {
    set l [write l.txt "second A noise pex tt 27 noise_analysis +200.0 2026-12-18 none\n"]
    catch {exec tclsh [file join $root scripts check_spec.tcl] --gate --unmet $l 2>@1} out
    regexp {gate: blocks: second: A noise pex at tt/27C} $out
} -result 1

test second-bad-1 {a second measure without method=, or with a method that has no band, is refused (exit 2)} -body {
    set f [write f.txt "A tt 27 pex delay 1e-9\n"]
    lassign [check --unmet [file join $cases unmet_empty.txt] --first $f [write s.txt "A tt 27 pex delay 1e-9\n"]] rc1 out
    lassign [check --unmet [file join $cases unmet_empty.txt] --first $f [write s.txt "A tt 27 pex delay 1e-9 method=guess\n"]] rc2 out
    lassign [check --unmet [file join $cases unmet_empty.txt] --first $f [write s.txt "A tt 27 pex delay 1e-9 method=gds\n"]] rc3 out
    list $rc1 $rc2 $rc3
} -result {2 2 2}
test second-bad-2 {no reported figure, or a garbled record, is refused (exit 2)} -body {
    lassign [check --unmet [file join $cases unmet_empty.txt] --first [write f.txt "expect A tt 27 pex\n"] [write s.txt "A tt 27 pex delay 1e-9 method=deck\n"]] rc1 out
    lassign [check --unmet [file join $cases unmet_empty.txt] --first [write f.txt "A tt 27 pex delay 1e-9\n"] [write s.txt "A tt 27 pex delay one method=deck\n"]] rc2 out
    list $rc1 $rc2
} -result {2 2}

test second-report {the unmet report counts the second rows and prints them from second-ci's verdicts, else as listed} -body {
    set l [write l.txt "second DTC noise pex tt 27 noise_analysis +182.61 2026-12-18 14\n"]
    set c [write c.check "DTC noise pex tt/27C  reported 0.0002902 second 0.000102685 noise_analysis error +182.61 % band -10..50 %  UNMET (listed, issue 14, 2026-12-18)\nsecond_check: 0 PASS, 1 UNMET (listed), 0 FAIL\n"]
    catch {exec bash [file join $root scripts unmet_report.sh] /nonexistent/short.check $l /nonexistent/band.check /nonexistent/faults.txt $c 2>@1} run
    catch {exec bash [file join $root scripts unmet_report.sh] /nonexistent/short.check $l /nonexistent/band.check /nonexistent/faults.txt /nonexistent/second.check 2>@1} listed
    list [regexp {0 parts not built, 1 reported figures their second measure does not bear out} $run] \
        [regexp -line {^\s+DTC noise pex tt/27C .*UNMET \(listed, issue 14} $run] \
        [regexp -line {^\s+DTC noise pex tt/27 against noise_analysis: error \+182.61 % \(issue 14\)} $listed]
} -result {1 1 1}

# ---- the area's second measures -----------------------------------------------------------------
set dev [file join $root build layout dev]
testConstraint layout [file isdirectory $dev]
proc gds_box {magdir out} {
    global root dev
    set rc 0
    if {[catch {exec bash [file join $root scripts area_gds.sh] $magdir $dev $out 2>@1} o opts]} {
        set rc [lindex [dict get $opts -errorcode] 2]
    }
    list $rc [lindex [regexp -inline -line {^DTC tt 27 pex area .*$} $o] 0]
}
test second-area-1 {the GDS Magic writes from mag/, read by KLayout: the taken figure (24.480 x 58.100 um) within its 1 %} -constraints layout -body {
    lassign [gds_box [file join $root mag] [file join $tmp area]] rc rec
    set fh [open [file join $here fixtures area_second expected.txt]]; set t [read $fh]; close $fh
    regexp -line {^DTC tt 27 pex area (\S+) um2 (\S+)%} $t -> want tol
    regexp {area (\S+) method=gds w_um=(\S+) h_um=(\S+)} $rec -> a w h
    list $rc [expr {abs($a * 1e12 / $want - 1) * 100 <= $tol}] $w $h
} -result {0 1 24.480 58.100}
test second-area-2 {the taken slip (the width at half its scale) fails against the GDS's box} -constraints layout -body {
    lassign [gds_box [file join $root mag] [file join $tmp area]] rc rec
    set s [write gds.txt "$rec\n"]
    lassign [check --unmet [file join $cases unmet_empty.txt] --first [file join $cases area_slip.txt] $s] rc out
    list $rc [summary $out] [regexp {reported 7.11144e-10 .* gds .*-50.00 % .*FAIL} $out]
} -result {1 {second_check: 0 PASS, 0 UNMET (listed), 1 FAIL} 1}
test second-area-3 {a layout Magic reads only in part is refused, never measured} -constraints layout -body {
    set m [file join $tmp mag_garbled]
    file delete -force $m; file copy [file join $root mag] $m
    set f [file join $m comparator_dtc.mag]
    set fh [open $f]; set t [read $fh]; close $fh
    set fh [open $f w]; puts -nonewline $fh [string range $t 0 [expr {[string length $t] / 2}]]; close $fh
    lassign [gds_box $m [file join $tmp area_garbled]] rc rec
    list $rc [regexp {area NaN method=gds why=} $rec]
} -result {1 1}
test second-area-4 {a layout folder without the top cell is refused} -constraints layout -body {
    set m [file join $tmp mag_empty]; file delete -force $m; file mkdir $m
    lassign [gds_box $m [file join $tmp area_empty]] rc rec
    list $rc [regexp {area NaN method=gds why=} $rec]
} -result {1 1}
# ... and a suite that cannot measure fails rather than skips
test second-area-0 {the device cells the GDS needs exist (make pex builds them before the suites)} -body {
    file isdirectory $dev
} -result 1

proc netarea {text topo} {
    global root
    set f [write n.spice $text]
    set rc 0
    if {[catch {exec tclsh [file join $root scripts area_netlist.tcl] $f $topo 2>@1} o opts]} { set rc [lindex [dict get $opts -errorcode] 2] }
    list $rc $o
}
test second-netlist-1 {the estimate recomputed from netlisted devices, continuation lines and m= read} -body {
    # 2 x [ (4 + 1.1) (0.5 + 0.8 + 0.8) + 2 x (3/2 + 1.1) (2 (2 + 0.8) + 0.8) ] = 2 x (10.71 + 33.28) = 87.98 um2
    netarea ".subckt c A B\nXM1 A B A A sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 nf=1\nXM2 A B A A sky130_fd_pr__pfet_g5v0d10v5\n+ L=2 W=3 nf=2 m=2\n.ends\n" X
} -result {0 {X tt 27 schematic area 8.798e-11 method=netlist devices=2}}
test second-netlist-2 {a device line without its W, or a netlist without devices, reads NaN and fails} -body {
    lassign [netarea "XM1 A B A A sky130_fd_pr__nfet_g5v0d10v5 L=0.5 nf=1\n" X] rc1 o1
    lassign [netarea "* nothing\n" X] rc2 o2
    list $rc1 [regexp {area NaN .*why=no_W_L_nf:XM1} $o1] $rc2 [regexp {area NaN .*why=no_devices} $o2]
} -result {1 1 1 1}

file delete -force $tmp
cleanupTests
