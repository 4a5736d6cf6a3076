# tcltest suite: scripts/what_if.tcl (sizes changed and wiring C lumped, for docs/dtc-feasibility.md).
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases what_if]
set out [file join [tcltest::temporaryDirectory] what_if_out.spice]

# run the tool; returns {exit-code output-file-text-or-message}
proc what_if {args} {
    global root cases out
    file delete $out
    set rc 0
    if {[catch {exec tclsh [file join $root scripts what_if.tcl] [file join $cases cell.spice] $out {*}$args 2>@1} msg opts]} {
        set rc [lindex [dict get $opts -errorcode] 2]
        return [list $rc $msg]
    }
    set f [open $out]; set t [read $f]; close $f
    list $rc $t
}
proc line {text prefix} { foreach l [split $text \n] { if {[string match "$prefix*" $l]} { return $l } }; return "" }

test what_if-1 {W, L and nf change on the named instance only; continued lines are joined} -body {
    lassign [what_if M1=3/0.75/2] rc t
    list $rc [regexp { L=0.75 W=3 nf=2 .* as=} [line $t XM1]] [regexp { L=0.5 W=4 nf=2 } [line $t XM2]]
} -result {0 1 1}

test what_if-2 {wiring C: every net but VDD/VSS, times the scale, to VSS before .ends} -body {
    lassign [what_if --caps [file join $cases caps.txt] --scale 0.5] rc t
    list $rc [line $t Cwire_A] [line $t Cwire_Y] [string match *Cwire_VDD* $t] [regexp {Cwire_Y[^\n]*\n\.ends} $t]
} -result {0 {Cwire_A A VSS 1.5f} {Cwire_Y Y VSS 6.25f} 0 1}

test what_if-3 {an instance that is not in the netlist is an error, no file written} -body {
    lassign [what_if M9=3] rc msg
    list $rc [string match "*no instance XM9*" $msg] [file exists $out]
} -result {1 1 0}

test what_if-4 {a bad size or scale is an error} -body {
    list [lindex [what_if M1=three] 0] [lindex [what_if --scale -1] 0]
} -result {1 1}

test what_if-5 {a caps file without CAP lines is an error} -body {
    lindex [what_if --caps [file join $cases cell.spice]] 0
} -result 1

cleanupTests
