# tcltest suite: the figures the documents mark for the landed design against what the flow prints
# (scripts/doc_figures.tcl; make check-docs). Every source's figure is planted wrong, one at a time,
# in a document whose other figures are right; a figure one digit off, a sign flipped, a tag the flow
# does not print, a source the build lacks, a garbled tag, a document without tags and a number left
# untagged in a section of the flow's figures must fail. The taken case: the layout document's
# sign-off section as it stood, stating an earlier input pair's figures.
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts doc_figures.tcl]
set cases [file join $here cases doc_figures]
set taken [file join $here fixtures doc_figures]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] doc_figures_test.[pid]]
file mkdir $tmp

# a build folder from a flow file's sections (=== PATH, then the file's lines)
proc expand {flow dir} {
    set fh [open $flow]; set t [read $fh]; close $fh
    file delete -force $dir
    set out ""
    foreach line [split $t \n] {
        if {[regexp {^=== (\S+)$} $line -> p]} {
            if {$out ne ""} { close $out }
            file mkdir [file dirname [file join $dir $p]]
            set out [open [file join $dir $p] w]; continue
        }
        if {$out ne ""} { puts $out $line }
    }
    if {$out ne ""} { close $out }
    return $dir
}
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc write {name text} {
    global tmp
    set f [file join $tmp $name]
    set fh [open $f w]; puts -nonewline $fh $text; close $fh
    return $f
}
# the script as CI runs it: {exit-code output}
proc run {args} {
    global root
    set rc 0
    if {[catch {exec tclsh [file join $root scripts doc_figures.tcl] {*}$args 2>@1} out opts]} {
        set rc [lindex [dict get $opts -errorcode] 2]
    }
    list $rc $out
}
proc fails {out} { lmap l [split $out \n] { if {![string match FAIL* $l]} continue; set l } }
proc summary {out} { lindex [regexp -inline -line {^doc_figures: .*$} $out] 0 }

set build [expand [file join $cases flow.txt] [file join $tmp build]]
set sound [slurp [file join $cases sound.md]]
lassign [docfig::collect $build $root] figs missing

# ---- the figures each source gives
test figures-1 {the generator's box, area and the margin under the area row} -body {
    list [dict get $figs layout.w] [dict get $figs layout.h] [dict get $figs layout.area] [dict get $figs layout.margin]
} -result {24.48 58.10 1422 5.2}
test figures-2 {the schematic's devices: W, L, fingers, the finger width; a continuation line joined} -body {
    list [dict get $figs sch.M1.w] [dict get $figs sch.M1.nf] [dict get $figs sch.M1.fw] [dict get $figs sch.MD1.w] \
        [dict get $figs sch.Mc1.w] [dict get $figs sch.Mc1.nf]
} -result {96 20 4.8 4.8 2 1}
test figures-3 {the layout check's printout: units, fingers and their drawn width, rows, dummies} -body {
    lmap k {units fingers fw rows} { dict get $figs check.pair.$k }
} -result {4 20 4.8 2}
test figures-4 {the drawn dummies: count and width} -body {
    list [dict get $figs check.dummy.n] [dict get $figs check.dummy.w]
} -result {4 2.4}
test figures-5 {DRC counts, extraction box, per-net C, the R+C netlist against the C netlist} -body {
    list [dict get $figs drc.magic] [dict get $figs drc.klayout] [dict get $figs pex.area] [dict get $figs pex.cap.FN] \
        [dict get $figs pex.rc_over_c] [dict get $figs pex.rc.resistors]
} -result {0 0 1422 18.05 1.68 492}
test figures-6 {CI's records in the row's unit: ns, mV, pJ, MHz, V, um2; attributes in theirs; NaN kept} -body {
    lmap k {pex.delay.tt_27 pex.delay.tt_27.d_mid pex.delay.ss_85 pex.delay.ss_85.d_high pex.delay.ss_85.wrong
            pex.noise.tt_27 pex.noise.tt_27.mu0 pex.noise.tt_27.memory_v schematic.offset.tt_mm_27
            schematic.kickback.tt_27 schematic.energy.tt_27 schematic.fclk.tt_27 schematic.cm_low.tt_27 pex.area.tt_27} {
        dict get $figs ci.DTC.$k }
} -result {3.806 1.139 NaN NaN 1 290.2 -0.26 0.18 2.20 732 9.39 20 1.1 1422}
test figures-7 {the table's limits and the conditions written with them} -body {
    list [dict get $figs spec.area.limit] [dict get $figs spec.delay.limit] [dict get $figs spec.delay.overdrive] \
        [dict get $figs spec.kickback.source_cap]
} -result {1500 1.5 1 200}
test figures-8 {a planted layout fault's width and its error against the schematic's finger} -body {
    list [dict get $figs fault.pair_missized.w] [dict get $figs fault.pair_missized.err] \
        [dict get $figs fault.mc1_w_past_tol.err] [dict get $figs fault.mc1_w_at_tol.err]
} -result {4.2 -12.5 1.5 1.0}
test figures-10 {CACE's figures as make cace-agree printed them, agreeing or not; a row without a figure gives none} -body {
    list [dict get $figs cace.DTC.delay] [dict get $figs cace.DTC.energy] [dict get $figs cace.DTC.kickback] \
        [dict exists $figs cace.DTC.cm_low]
} -result {3.851 9.391 776.196 0}
test figures-9 {nothing is missing from a whole build} -body { dict size $missing } -result 0

# ---- the sound document passes; the script's exit code and summary
test check-1 {every marked figure of the sound document is the flow's} -body {
    lassign [run check --build $build [file join $cases sound.md]] rc out
    list $rc [summary $out] [fails $out]
} -result {0 {doc_figures: 46 PASS, 0 FAIL} {}}

# ---- one figure planted wrong per source, the rest right: that one fails, named
proc plant {text name from to} {
    set pat "<!--fig:$name-->$from"
    set i [string first $pat $text]
    if {$i < 0} { error "no $pat" }
    string replace $text $i [expr {$i + [string length $pat] - 1}] "<!--fig:$name-->$to"
}
proc one_fails {name from to} {
    global sound build
    set f [write plant.md [plant $sound $name $from $to]]
    lassign [run check --build $build $f] rc out
    list $rc [summary $out] [regsub {^.*plant.md:\d+ } [lindex [fails $out] 0] {}]
}
foreach {n name from to} {
    1 layout.area 1422 1423
    2 layout.margin 5.2 5.3
    3 check.dummy.w 2.4 2.335
    4 check.pair.fingers 20 24
    5 sch.MD1.w 4.8 4.67
    6 sch.M1.fw 4.8 9.6
    7 drc.klayout 0 1
    8 pex.cap.TAIL 53.03 26.52
    9 fault.pair_missized.err -12.5 12.5
    10 ci.DTC.pex.delay.tt_27 3.806 1.903
    11 ci.DTC.pex.noise.tt_27.mu0 -0.26 0.26
    12 ci.DTC.pex.delay.ss_85 NaN 1.423
    13 ci.DTC.schematic.offset.tt_mm_27 2.20 2.2
    14 spec.area.limit 1500 3000
    15 cace.DTC.delay 3.851 2.657
} {
    test plant-$n "$name planted $from -> $to fails alone, named with both figures" -body {
        one_fails $name $from $to
    } -result [list 1 {doc_figures: 45 PASS, 1 FAIL} "$name: the document says $to, the flow prints $from"]
}

# ---- what cannot be checked fails
test cannot-1 {a name the flow does not print} -body {
    set f [write unknown.md "[string map {fig:layout.w--> fig:layout.width-->} $sound]"]
    lassign [run check --build $build $f] rc out
    list $rc [lindex [fails $out] 0]
} -match glob -result {1 {FAIL */unknown.md:* layout.width: the flow prints no such figure}}
test cannot-2 {a source the build lacks: its figures cannot be checked, the rest can} -body {
    set b [expand [file join $cases flow.txt] [file join $::tmp nocheck]]
    file delete [file join $b layout check summary.txt]
    lassign [run check --build $b [file join $cases sound.md]] rc out
    list $rc [summary $out] [lsort -unique [lmap l [fails $out] { regsub {^.*md:\d+ (\S+): .*$} $l {\1} }]] \
        [string match "*cannot check (no */summary.txt)*" [lindex [fails $out] 0]]
} -result {1 {doc_figures: 38 PASS, 8 FAIL} {check.dummy.n check.dummy.w check.pair.fingers check.pair.fw check.pair.rows check.pair.units} 1}
test cannot-3 {a layout check that failed prints no pair line: cannot check} -body {
    set b [expand [file join $cases flow.txt] [file join $::tmp failcheck]]
    set fh [open [file join $b layout check summary.txt] w]
    puts $fh "CHECK FAIL: guard ring open on the left side at 1.000 um"; close $fh
    lassign [docfig::collect $b $::root] f m
    list [dict exists $f check.pair.fingers] [dict get $m check]
} -result {0 {no passing input-pair line}}
test cannot-4 {the schematic netlist missing: a fault's error cannot be checked either} -body {
    set b [expand [file join $cases flow.txt] [file join $::tmp nosch]]
    file delete [file join $b layout comparator_dtc.spice]
    lassign [docfig::collect $b $::root] f m
    list [dict exists $f fault.pair_missized.err] [dict exists $m fault] [dict exists $f fault.pair_missized.w]
} -result {0 1 1}
test cannot-5 {a garbled tag (no figure after it) fails} -body {
    set f [write garbled.md [string map {<!--fig:layout.h-->58.10 "<!--fig:layout.h--> 58.10"} $sound]]
    lassign [run check --build $build $f] rc out
    list $rc [lindex [fails $out] 0]
} -match glob -result {1 {FAIL */garbled.md:* layout.h: garbled tag (no figure after it)}}
test cannot-6 {a document without a tag fails: nothing would be checked} -body {
    set f [write none.md "# A document\n\nNo figures.\n"]
    lassign [run check --build $build $f] rc out
    list $rc [summary $out] [lindex [fails $out] 0]
} -match glob -result {1 {doc_figures: 0 PASS, 1 FAIL} {FAIL */none.md: no figure tags*}}
test cannot-7 {a document that cannot be read fails} -body {
    lassign [run check --build $build [file join $tmp absent.md]] rc out
    list $rc [summary $out]
} -result {1 {doc_figures: 0 PASS, 1 FAIL}}
test cannot-8 {no file, or an unknown mode: usage, exit 2} -body {
    list [lindex [run check] 0] [lindex [run verify x.md] 0]
} -result {2 2}
test cannot-9 {a malformed generator line: the layout's figures cannot be checked} -body {
    set b [expand [file join $cases flow.txt] [file join $::tmp badlog]]
    set fh [open [file join $b layout gen.log] w]; puts $fh "LAYOUT comparator_dtc bbox 24.48 x um"; close $fh
    lassign [docfig::collect $b $::root] f m
    list [dict exists $f layout.area] [dict exists $f layout.margin] [dict get $m layout]
} -result {0 0 {no LAYOUT line}}

# ---- numbers left untagged in a section of the flow's figures
test untagged-1 {an untagged figure with a unit in a flow section fails, each one} -body {
    set f [write untagged.md "$sound\n## More <!-- flow -->\nArea 1390 um2 leaves 7 % margin, 24+24 fingers, 2.335 um, 3.806 ns.\n"]
    lassign [run check --build $build $f] rc out
    list $rc [summary $out] [lmap l [fails $out] { regsub {^.*'(.*)'$} $l {\1} }]
} -result {1 {doc_figures: 46 PASS, 5 FAIL} {{1390 um2} {7 %} {24 fingers} {2.335 um} {3.806 ns}}}
test untagged-2 {the same outside a flow section, in a code span or a fenced block: text} -body {
    set f [write text.md "$sound\n## Dated (2026-12-16)\nArea 1390 um2 leaves 7 % margin.\n## Flow <!-- flow -->\n`1390 um2`\n```\n1390 um2\n```\n"]
    lassign [run check --build $build $f] rc out
    list $rc [summary $out]
} -result {0 {doc_figures: 46 PASS, 0 FAIL}}
test untagged-3 {a number that a tag states is not counted again; one beside it is} -body {
    docfig::untagged "## x <!-- flow -->\n<!--fig:layout.area-->1422 um2 and 1390 um2, <!--fig:layout.margin-->5.2 %\n"
} -result {{2 {1390 um2}}}

# ---- write: the marked figures set to the flow's, unknown ones left and reported
test write-1 {a document with stale figures is rewritten to the flow's and then passes} -body {
    set f [write rewrite.md [plant [plant $sound layout.area 1422 1390] check.pair.fingers 20 24]]
    lassign [run write --build $build $f] rc1 out1
    lassign [run check --build $build $f] rc2 out2
    list $rc1 $rc2 [summary $out2] [expr {[slurp $f] eq $sound}]
} -result {0 0 {doc_figures: 46 PASS, 0 FAIL} 1}
test write-2 {a tag the flow does not print is left as it is and reported: exit 1} -body {
    set f [write rw_unknown.md "x <!--fig:layout.width-->24.48 um\n"]
    lassign [run write --build $build $f] rc out
    list $rc $out [slurp $f]
} -match glob -result {1 {*layout.width not known*} {x <!--fig:layout.width-->24.48 um
}}
test write-3 {a tag quoted in a code span is not a tag} -body {
    docfig::tags "a `<!--fig:layout.area-->1390` b <!--fig:layout.w-->24.48"
} -result {{1 layout.w 24.48}}

# ---- the taken case: the sign-off section stating an earlier pair's figures
set tbuild [expand [file join $taken flow.txt] [file join $tmp taken]]
test taken-1 {the section as it stood (untagged): every stale claim's line fails} -body {
    lassign [run check --build $tbuild [file join $taken stale.md]] rc out
    list $rc [lmap l [fails $out] { if {![regexp {md:(\d+): .*'(.*)'$} $l -> n m]} continue; list $n $m }]
} -result {1 {{5 {4.67 um}} {7 {4 units}} {8 {24 fingers}} {9 {4.67 um}} {10 {1390 um2}} {10 {7 %}}}}
test taken-2 {the same claims marked: each stale figure fails with the flow's, the right ones pass} -body {
    lassign [run check --build $tbuild [file join $taken stale_tagged.md]] rc out
    set got {}
    foreach l [split $out \n] {
        if {[regexp {md:\d+ (\S+): the document says (\S+), the flow prints (\S+)$} $l -> n a b]} { lappend got [list $n $a $b] }
        if {[regexp {md:\d+ (\S+) = (\S+)$} $l -> n a]} { lappend got [list $n $a $a] }
    }
    set want {}
    foreach line [split [slurp [file join $taken expected.txt]] \n] {
        if {[regexp {^#|^\s*$} $line]} continue
        lappend want [lrange $line 0 2]
    }
    list $rc [summary $out] [expr {[lsort -unique $got] eq [lsort -unique $want]}]
} -result {1 {doc_figures: 5 PASS, 9 FAIL} 1}
test taken-3 {rewritten from the flow, the section states 2.4 / 4.8 um, 20+20 fingers, 4.2 vs 4.8 um, 1422 um2, 5.2 %} -body {
    set f [write taken_fixed.md [slurp [file join $taken stale_tagged.md]]]
    run write --build $tbuild $f
    lassign [run check --build $tbuild $f] rc out
    list $rc [summary $out] [regsub -all {<!--fig:[^>]*-->} [slurp $f] {}]
} -match glob -result {0 {doc_figures: 14 PASS, 0 FAIL} {*4 x 2.4 um*4.8 + 4.8 um*4+4 units*(20+20 fingers of 4.8 um)*4.2 um against 4.8 um*Area 1422 um2, 5.2 % under the 1500 um2 row*}}

# ---- the layout check prints what the documents read
test layout-check-1 {check_layout.tcl prints the drawn finger and dummy widths in the form read here} -body {
    set t [slurp [file join $root scripts check_layout.tcl]]
    list [regexp {units \(%d\+%d fingers of %s um\) in %d rows} $t] [regexp {dummies at both ends of every row \(%d x %s um\)} $t]
} -result {1 1}

file delete -force $tmp
cleanupTests
