# tcltest suite: the verdict of one DRC deck on a planted layout fault (scripts/drc_expect.sh, used
# by scripts/layout_faults.sh), on drc.sh outputs written here: a deck passes a fault only when it
# reports the rule the fault names (by its own name for it), or reports 0 where the fault says none;
# a count it could not give, the other deck's report or a rule of a similar name never counts.
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# the verdict word (ok or bad) of drc_deck DECK WANT on the drc.sh output OUT
proc judge {deck want out} {
    global root
    set r [exec bash -c {source "$1"; drc_deck "$2" "$3" "$4"} _ [file join $root scripts drc_expect.sh] $deck $want $out]
    lindex [split $r] 0
}
# a drc.sh output: Magic's rule lines, KLayout's rule lines, the two counts
proc out {magic klayout nm nk} {
    set t {}
    foreach l $magic { append t "  magic: $l\n" }
    append t "DRC magic $nm\n"
    foreach l $klayout { append t "  klayout: $l\n" }
    append t "DRC klayout $nk"
}
set m_tap3  {4 MV Diffusion to MV tap spacing < 0.27um (diff/tap.3) {573 1372 585 1446}}
set m_15b   {7 MV P-Diffusion to MV N-tap spacing < 0.37um (diff/tap.15b) {573 1372 585 1446}}
set m_multi {2 MV Diffusion in N-well to P-tap spacing < 0.76um (diff/tap.20 + diff/tap.17,19) {0 0 1 1}}
set k_tap3  {      1 difftap.3}

test judge-1 {KLayout reports the named rule: ok} -body {
    judge klayout difftap.3 [out {} [list $k_tap3] 0 1]
} -result ok
test judge-2 {KLayout reports 0: the fault escaped it} -body {
    judge klayout difftap.3 [out [list $m_tap3] {} 3 0]
} -result bad
test judge-3 {KLayout reports another rule only: bad} -body {
    judge klayout difftap.3 [out {} {{      1 m1.2}} 0 1]
} -result bad
test judge-4 {KLayout's rule of a longer name (difftap.30) is not difftap.3} -body {
    judge klayout difftap.3 [out {} {{      1 difftap.30}} 0 1]
} -result bad
test judge-5 {KLayout could not run (count unknown), even with a rule line: bad} -body {
    judge klayout difftap.3 [out {} [list $k_tap3] 0 unknown]
} -result bad
test judge-6 {the rule named by Magic only does not count for KLayout} -body {
    judge klayout diff/tap.3 [out [list $m_tap3] {} 3 0]
} -result bad
test judge-7 {Magic reports the rule in its message's brackets: ok} -body {
    judge magic diff/tap.3 [out [list $m_15b $m_tap3] {} 3 0]
} -result ok
test judge-8 {Magic's diff/tap.15b is not diff/tap.1 nor diff/tap.15} -body {
    list [judge magic diff/tap.1 [out [list $m_15b] {} 3 0]] [judge magic diff/tap.15 [out [list $m_15b] {} 3 0]]
} -result {bad bad}
test judge-9 {one rule of several in Magic's brackets: ok; a rule not among them: bad} -body {
    list [judge magic diff/tap.17 [out [list $m_multi] {} 1 0]] [judge magic diff/tap.20 [out [list $m_multi] {} 1 0]] \
         [judge magic diff/tap.1 [out [list $m_multi] {} 1 0]]
} -result {ok ok bad}
test judge-10 {Magic's rule line with a count of 0 (a report that contradicts itself): bad} -body {
    judge magic diff/tap.3 [out [list $m_tap3] {} 0 0]
} -result bad
test judge-11 {none: 0 passes; one error, or no count, fails} -body {
    list [judge magic none [out {} {} 0 0]] [judge magic none [out [list $m_15b] {} 1 0]] \
         [judge klayout none [out {} {} 0 unknown]] [judge klayout none [out {} [list $k_tap3] 0 1]]
} -result {ok bad bad bad}
test judge-12 {a rule name with regular-expression characters is matched as text} -body {
    list [judge klayout m1.2 [out {} {{      1 m1x2}} 0 1]] [judge magic met1.2 [out {{1 Metal1 spacing < 0.14um (met1x2) {0 0 1 1}}} {} 1 0]]
} -result {bad bad}

# every DRC fault names what each deck must report, and the faults hold each deck on both sides
# of a limit: for each deck, one fault it must report and one it must pass.
# wants: fault name -> {magic-expectation klayout-expectation}, "" where the line is missing
set wants {}
foreach f [glob [file join $here cases layout_faults *.tcl] [file join $here fixtures layout_faults *.tcl]] {
    set t [read [set ch [open $f]]]; close $ch
    if {![regexp -line {^# check: *drc$} $t]} continue
    set wm [set wk {}]
    regexp -line {^# magic: *(\S+)} $t -> wm
    regexp -line {^# klayout: *(\S+)} $t -> wk
    dict set wants [file rootname [file tail $f]] [list $wm $wk]
}
test judge-faults-1 {every drc fault has a magic and a klayout expectation} -body {
    dict keys [dict filter $wants script {name w} {expr {"" in $w}}]
} -result {}
test judge-faults-2 {each deck has a fault it must report and one (at a rule) it must pass} -body {
    set r {}
    foreach {i deck} {0 magic 1 klayout} {
        set deckwants [lmap w [dict values $wants] {lindex $w $i}]
        lappend r $deck [expr {[llength [lsearch -all -not -exact $deckwants none]] > 0}] [expr {"none" in $deckwants}]
    }
    set r
} -result {magic 1 1 klayout 1 1}
test judge-faults-3 {the taken case one grid step under difftap.3 is held on both decks by its rule} -body {
    dict get $wants ring_strip_0p265
} -result {diff/tap.3 difftap.3}

cleanupTests
