# tcltest suite: the README's status (scripts/status.tcl). Printing it changes no committed file
# (the README's own `make` ends with it); --write fills the README's blocks; --check holds them
# against a build and names each line that differs. The taken case: on a clean clone with nothing
# built, status.tcl rewrote the README, the signed-off DTC layout reading "not built".
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] status_test.[pid]]

proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc spit {f t} { file mkdir [file dirname $f]; set fh [open $f w]; puts -nonewline $fh $t; close $fh }
# a copy of what status.tcl reads: the script, the checker, the table and list, the README; a build
# with the given status lines ({cell.view line ...}) and, if given, a checker table
proc project {name {status {}} {check ""}} {
    set d [file join $::tmp $name]
    file delete -force $d; file mkdir $d/scripts $d/build/status
    foreach f {status.tcl check_spec.tcl} { file copy [file join $::root scripts $f] $d/scripts }
    file copy [file join $::root spec] $d/spec
    file copy [file join $::root README.md] $d/README.md
    foreach {k v} $status { spit $d/build/status/$k "$v\n" }
    if {$check ne ""} { spit $d/build/results/short.check $check }
    return $d
}
proc status {d args} {
    set rc [catch {exec tclsh $d/scripts/status.tcl {*}$args 2>@1} out opts]
    if {$rc} { set rc [lindex [dict get $opts -errorcode] 2] }
    list $rc $out
}
# the committed README's status lines, as a build would write them
proc committed_status {} {
    set t [slurp [file join $::root README.md]]
    set out {}
    foreach l [split $t \n] {
        if {![regexp {^\| (comparator_\w+) \| (.*) \|$} $l -> cell rest]} continue
        foreach v {spec sch sim lay drc lvs pex} c [split [string map {" | " \x01} $rest] \x01] { lappend out $cell.$v $c }
    }
    return $out
}

test status-1 {taken case: printed with nothing built, the README is left as committed} -body {
    set d [project clean]
    file delete -force $d/build
    set before [slurp $d/README.md]
    lassign [status $d] rc out
    list $rc [expr {[slurp $d/README.md] eq $before}] [string match "*comparator_dtc | not built*" $out]
} -result {0 1 1}

test status-2 {held against a build with nothing in it, the README's status fails, naming the DTC's layout line} -body {
    set d [project empty]
    lassign [status $d --check] rc out
    list $rc [regexp {README's status block, line 5:\n  README: \| comparator_dtc \|[^\n]*1422 um2[^\n]*\n  build:  \| comparator_dtc \|[^\n]*not built} $out] \
        [string match "*README's rows block*(no CI checker table*" $out]
} -result {1 1 1}

test status-3 {held against a build whose views are the committed ones, the status block agrees} -body {
    set d [project whole [committed_status]]
    lassign [status $d --check] rc out
    list [regexp {status block} $out] [expr {[llength [committed_status]] / 2}]
} -result {0 21}

# one view of one cell otherwise, the rest as committed: that line alone is named
foreach {n key to} {4 comparator_dtc.lvs {netlists do not match} 5 comparator_dtc.drc {3 errors (magic), 0 (klayout)} 6 comparator_st.sch {netlisted, 28 devices}} {
    test status-$n "a build whose $key reads '$to' (the rest as committed) fails on that line alone" -body {
        set st [committed_status]
        dict set st $key $to
        set d [project planted$n $st]
        lassign [status $d --check] rc out
        list $rc [llength [regexp -all -inline {status block, line} $out]] [string match "*build: *$to*" $out]
    } -result {1 1 1}
}

test status-7 {--write fills the README's blocks from the build; --check then passes on both} -body {
    set check "ST   schematic tt/27C   delay  x  PASS\nST   schematic ss/85C   noise  x  UNMET (listed)\n"
    set d [project written [committed_status] $check]
    lassign [status $d --write] rc1 out1
    lassign [status $d --check] rc2 out2
    list $rc1 $rc2 [string match "*| ST | schematic | delay | noise |  |*" [slurp $d/README.md]]
} -result {0 0 1}

test status-8 {a README without the status markers, a bad option: exit 2} -body {
    set d [project nomarks]
    spit $d/README.md "# no status here\n"
    list [lindex [status $d --check] 0] [lindex [status $d --write] 0] [lindex [status $d --show] 0]
} -result {2 2 2}

file delete -force $tmp
cleanupTests
