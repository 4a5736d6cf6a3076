# tcltest suite: the judge of the LVS damage cases (scripts/lvs_damage.sh, run on the layout by
# `make test-layout`) on inputs that never reach LVS: a damage that changes nothing, a line that is
# no case, an empty case file each fail; and the case files hold every kind of damage the LVS gate
# must be tried with, on both sides of the kit's tolerance.
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set tmp [makeDirectory lvs_judge]

set net [makeFile {.subckt comparator_dtc VDD VSS CLK INP INN OUTP OUTN Q QB
XMc1 FP FN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 m=1
.ends} net.spice $tmp]

# lvs_damage.sh on a case file holding TEXT: its output and exit code
proc damage {text} {
    global root tmp net
    set f [makeFile $text cases.txt $tmp]
    set rc [catch {exec bash [file join $root scripts lvs_damage.sh] [file join $root mag] /nonexistent \
        [file join $tmp out] $net $f 2>@1} out]
    list $rc [string map [list "\nchild process exited abnormally" ""] $out]
}

test lvs-judge-1 {a damage that changes nothing fails, it proves nothing} -body {
    damage {noop fail s/^XMc1 \(.*\)W=3 /XMc1 \1W=4 /}
} -result {1 {FAIL lvs-damage noop: the damage changed nothing in the netlist}}
test lvs-judge-2 {an expectation other than fail or pass fails} -body {
    lindex [damage {odd maybe s/W=2/W=3/}] 0
} -result 1
test lvs-judge-3 {a line without an expression fails} -body {
    damage {bare fail}
} -match glob -result {1 {FAIL lvs-damage bare: a case is NAME fail|pass SED-EXPRESSION*}}
test lvs-judge-4 {a case file of comments only fails: no case ran} -body {
    damage "# nothing\n"
} -match glob -result {1 {FAIL lvs-damage: no case in*}}
test lvs-judge-5 {an expression sed refuses fails} -body {
    damage {broken fail s/\(W=2/W=3/}
} -match glob -result {1 {FAIL lvs-damage broken: sed refused the expression*}}

# every case line of the committed case files: {name expected expression}
set cases {}
foreach f [glob [file join $here cases lvs_damage *.txt] [file join $here fixtures lvs_damage *.txt]] {
    foreach line [split [read [set ch [open $f]]] \n] {
        if {[regexp {^\s*(#|$)} $line]} continue
        regexp {^(\S+)\s+(\S+)\s+(.*)$} $line -> n w e
        lappend cases [list $n $w $e]
    }
    close $ch
}
# the cases of kind KIND (a W change, an L change, a .subckt line change) expected to end in WANT
proc count {kind want} {
    global cases
    set re [dict get {w {W=[0-9.]+ /\\1W=} l {L=[0-9.]+ /\\1L=} ports {^s/\^\\?\(?\\.subckt}} $kind]
    llength [lsearch -all -inline -regexp [lmap c $cases {if {[lindex $c 1] ne $want} continue; lindex $c 2}] $re]
}
test lvs-judge-cases-1 {W and L each damaged past the tolerance (must fail) and inside it (must pass)} -body {
    list [count w fail] [count w pass] [count l fail] [count l pass]
} -match regexp -result {^[1-9]\d* [1-9]\d* [1-9]\d* [1-9]\d*$}
test lvs-judge-cases-2 {ports swapped on the .subckt line must fail; a reflowed line in order must pass} -body {
    list [expr {[count ports fail] >= 3}] [expr {[count ports pass] >= 1}]
} -result {1 1}
test lvs-judge-cases-3 {the taken case's seven damages with their verdicts} -body {
    set taken {mc1_w_past_tol fail mc1_l_past_tol fail mc1_w_inside_tol pass m1_w_inside_tol pass
               ports_inp_inn fail ports_q_qb fail ports_outp_outn fail}
    set got {}
    foreach c $cases { if {[dict exists $taken [lindex $c 0]]} { lappend got {*}[lrange $c 0 1] } }
    expr {[lsort -stride 2 $got] eq [lsort -stride 2 $taken]}
} -result 1
test lvs-judge-cases-4 {case names are unique (each names its run folder)} -body {
    set names [lmap c $cases {lindex $c 0}]
    expr {[llength $names] == [llength [lsort -unique $names]]}
} -result 1

removeDirectory lvs_judge
cleanupTests
