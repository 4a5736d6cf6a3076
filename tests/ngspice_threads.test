# tcltest suite: one thread per ngspice run. ngspice 45 starts a second (OpenMP) thread when it
# sets up an analysis unless the control language's num_threads is 1; OMP_NUM_THREADS=1 alone does
# not stop it. Static: every deck (bench/*.sp, the CACE sheets generated from them, a deck a script
# writes) sets num_threads=1 in its control block before its first analysis, and CACE's init sets it.
# Dynamic: a running ngspice's threads are counted (/proc/PID/task), with the setting and, planted,
# without it.
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }

# The control blocks of a text (in the order ngspice runs them): "ok" when num_threads=1 is set
# before the first analysis command, else what is wrong; "none" when the text has no control block.
proc control_verdict {text} {
    set in 0; set blocks 0
    foreach line [split $text \n] {
        set l [string trim $line]
        if {[regexp -nocase {^\.control\s*$} $l]} { set in 1; incr blocks; continue }
        if {[regexp -nocase {^\.endc\s*$} $l]} { set in 0; continue }
        if {!$in} continue
        if {[regexp {^set\s+num_threads\s*=\s*1\s*$} $l]} { return ok }
        if {[regexp -nocase {^(tran|op|ac|dc|noise|run|pz|sens|tf|disto|pss|sp)(\s|$)} $l]} {
            return "analysis '$l' before set num_threads=1"
        }
    }
    expr {$blocks ? "no set num_threads=1" : "none"}
}

# (a) static
test threads-static-1 {every bench deck sets num_threads=1 at the top of its control block} -body {
    set bad {}
    set decks [lsort [glob -directory [file join $root bench] *.sp]]
    foreach d $decks {
        set v [control_verdict [slurp $d]]
        if {$v ne "ok"} { lappend bad "[file tail $d]: $v" }
    }
    list [expr {[llength $decks] >= 7}] $bad
} -result {1 {}}

test threads-static-2 {every CACE sheet (generated from the benches) sets num_threads=1} -body {
    set bad {}
    set sheets [lsort [glob -directory [file join $root cace templates] */*.sch]]
    foreach s $sheets {
        set v [control_verdict [slurp $s]]
        if {$v ne "ok"} { lappend bad "[file tail [file dirname $s]]/[file tail $s]: $v" }
    }
    list [expr {[llength $sheets] >= 15}] $bad
} -result {1 {}}

test threads-static-3 {every deck a script or make file writes sets num_threads=1} -body {
    set bad {}; set n 0
    foreach f [lsort [concat [glob -directory [file join $root scripts] *] [glob -directory [file join $root mk] *]]] {
        if {![file isfile $f]} continue
        set v [control_verdict [slurp $f]]
        if {$v eq "none"} continue
        incr n
        if {$v ne "ok"} { lappend bad "[file tail $f]: $v" }
    }
    list [expr {$n >= 1}] $bad
} -result {1 {}}

test threads-static-4 {CACE's ngspice init sets num_threads=1} -body {
    regexp -lineanchor {^set\s+num_threads\s*=\s*1\s*$} [slurp [file join $root cace spiceinit]]
} -result 1

test threads-static-5 {planted: a control block without the setting, with it after the analysis, or with 2, is refused} -body {
    list [control_verdict ".control\nset noaskquit\ntran 1n 10n\n.endc\n"] \
        [control_verdict ".control\ntran 1n 10n\nset num_threads=1\n.endc\n"] \
        [control_verdict ".control\nset num_threads=2\nop\n.endc\n"] \
        [control_verdict ".control\nset noaskquit\n.endc\n"] \
        [control_verdict ".control\nop\n.endc\n.control\nset num_threads=1\nop\n.endc\n"] \
        [control_verdict ".control\n* one thread\nset num_threads=1\nop\n.endc\n"]
} -result {{analysis 'tran 1n 10n' before set num_threads=1} {analysis 'tran 1n 10n' before set num_threads=1} {analysis 'op' before set num_threads=1} {no set num_threads=1} {analysis 'op' before set num_threads=1} ok}

test threads-static-6 {planted: a real bench with its setting line taken out is refused} -body {
    set t [slurp [file join $root bench tb_delay.sp]]
    set n [regsub -all -line {^set num_threads=1\s*$} $t {} cut]
    list $n [control_verdict $t] [string match "analysis '*' before set num_threads=1" [control_verdict $cut]]
} -result {1 ok 1}

# (b) dynamic: a ring of five thick-oxide inverters on the kit's models (section tt), a transient of
# a few seconds after the models load. Each case runs in its own folder, HOME there too (so no
# personal .spiceinit takes part), with OMP_NUM_THREADS=1 and passive OpenMP wait as the flow sets.
set kitlib [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]

proc ring_deck {lib setting} {
    return "* thread count: five-stage ring of g5v0d10v5 inverters
.lib $lib tt
Vdd vdd 0 3.3
.subckt inv a y vdd
XMP y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1
XMN y a 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1
.ends
X1 n1 n2 vdd inv
X2 n2 n3 vdd inv
X3 n3 n4 vdd inv
X4 n4 n5 vdd inv
X5 n5 n1 vdd inv
.ic v(n1)=0
.control
$setting
tran 10p 150n
meas tran tper TRIG v(n1) VAL=1.65 RISE=2 TARG v(n1) VAL=1.65 RISE=3
quit
.endc
.end
"
}

# a process still running (a zombie, ended but not yet reaped, counts as ended)
proc running {pid} {
    if {[catch {slurp /proc/$pid/stat} st]} { return 0 }
    regexp {\)\s+(\S)} $st -> state
    expr {$state ne "Z"}
}
proc nthreads {pid} { llength [glob -nocomplain -directory /proc/$pid/task *] }

# Start every case, then poll all of them every 50 ms, at most 2400 rounds (a count). A case
# whose deck sets the thread count is polled until it ends, so its whole analysis is sampled; the
# planted case is stopped as soon as it shows a second thread. Returns per case: the most threads
# seen, the samples taken, and how it ended (1: by itself, killed, cut: still running after the
# last round).
proc run_cases {cases} {
    set back [pwd]
    foreach {name dir stopat} $cases {
        cd $dir
        # env execs ngspice: the PID is ngspice's
        set pid($name) [exec env HOME=$dir OMP_NUM_THREADS=1 OMP_WAIT_POLICY=passive \
            ngspice -b deck.sp > [file join $dir log.txt] 2>@1 &]
        set max($name) 0; set n($name) 0; set done($name) 0
    }
    cd $back
    for {set i 0} {$i < 2400} {incr i} {
        set live 0
        foreach {name dir stopat} $cases {
            if {$done($name) ne "0"} continue
            if {![running $pid($name)]} { set done($name) 1; continue }
            set t [nthreads $pid($name)]
            incr n($name)
            if {$t > $max($name)} { set max($name) $t }
            if {$stopat ne "" && $max($name) >= $stopat} {
                catch {exec kill $pid($name)}; set done($name) killed; continue
            }
            incr live
        }
        if {!$live} break
        after 50
    }
    set res {}
    foreach {name dir stopat} $cases {
        if {$done($name) eq "0"} { catch {exec kill $pid($name)}; set done($name) cut }
        lappend res $name [list $max($name) $n($name) $done($name)]
    }
    catch {exec true}   ;# Tcl reaps its ended children at the next exec
    return $res
}

set tmp [file join [tcltest::temporaryDirectory] ngspice_threads_[pid]]
set cases {}
foreach {name setting init stopat} {
    with    "* one thread per run\nset num_threads=1" 0 {}
    without ""                                        0 2
    cace    ""                                        1 {}
} {
    set d [file join $tmp $name]
    file mkdir $d
    set f [open [file join $d deck.sp] w]
    puts -nonewline $f [ring_deck $kitlib [subst -nocommands -novariables $setting]]; close $f
    if {$init} { file copy -force [file join $root cace spiceinit] [file join $d .spiceinit] }
    lappend cases $name $d $stopat
}
set counts [run_cases $cases]
puts "thread counts (most seen, samples, end): $counts"
proc logof {name} { global tmp; slurp [file join $tmp $name log.txt] }

test threads-run-1 {with set num_threads=1 the running deck has exactly one thread, sampled over its whole run} -body {
    lassign [dict get $counts with] max n end
    # ran to its end with a transient (a period measured), sampled 20 times or more
    list $max $end [expr {$n >= 20}] [regexp {tper\s*=\s*[0-9.]+e-[0-9]+} [logof with]]
} -result {1 1 1 1}

test threads-run-2 {planted: the same deck without the setting (OMP_NUM_THREADS=1 still set) shows two threads or more} -body {
    lassign [dict get $counts without] max n end
    list [expr {$max >= 2}] $end
} -result {1 killed}

test threads-run-3 {the deck without the setting in a folder with CACE's init as .spiceinit has one thread} -body {
    lassign [dict get $counts cace] max n end
    list $max $end [expr {$n >= 20}] [regexp {tper\s*=\s*[0-9.]+e-[0-9]+} [logof cace]]
} -result {1 1 1 1}

file delete -force $tmp
cleanupTests
