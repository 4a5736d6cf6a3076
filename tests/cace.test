# tcltest suite: the CACE datasheets (scripts/gen_cace.tcl; docs/cace.md).
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root spec spec.tcl]
testConstraint venv [file executable [file join $root .venv bin python]]

test cace-1 {the committed cace/ equals a fresh generation from spec/ and bench/} -body {
    exec tclsh [file join $root scripts gen_cace.tcl] --check
} -match glob -result {gen_cace: cace/ matches a fresh generation*}

test cace-2 {every limit in the datasheets is the table's (not retyped)} -body {
    set fh [open [file join $root cace comparator_dtc.yaml]]; set y [read $fh]; close $fh
    set s [spec::read]
    set bad {}
    foreach {row unit} {delay ns kickback mV offset mV cm_low V cm_high V fclk MHz energy pJ} {
        set lim [dict get $s $row limit]; set k [dict get $s $row kind]
        set want "[expr {$k eq "max" ? "maximum" : "minimum"}]: {value: [format %g $lim]}"
        if {![regexp "\n      $row:\n        [string map {\{ \\\{ \} \\\}} $want]\n        unit: $unit\n" $y]} { lappend bad $row }
    }
    set bad
} -result {}

test cace-3 {rows CACE does not drive are named in the datasheet with their fallback} -body {
    set fh [open [file join $root cace comparator_st.yaml]]; set y [read $fh]; close $fh
    list [string match "*#   noise (*bench/tb_noise.sp via scripts/sim_point.sh*" $y] \
         [string match "*#   area (*" $y]
} -result {1 1}

source [file join $root sizer wiring.tcl]
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
# the wiring lines of a template: {name node vss value ...}
proc wired {sch} {
    set out {}
    foreach l [split [slurp $sch] \n] {
        if {[regexp {^(Cwire_\S+) (\S+) (\S+) (\S+)$} $l -> n a b v]} { lappend out $n $a $b $v }
    }
    return $out
}

# CACE netlists the bare schematic; the DTC is judged with its target wiring (scripts/netlist.sh)
test cace-4 {every DTC template carries the target wiring on each instance: inner nets as X.NET, pins on the instance's nets, to its VSS net} -body {
    set w [wiring::read [file join $root sizer wiring_dtc_target.txt]]
    set bad {}
    foreach b {delay cm energy kickback offset_mc} {
        set got [wired [file join $root cace templates comparator_dtc tb_$b.sch]]
        set sch [slurp [file join $root cace templates comparator_dtc tb_$b.sch]]
        # the instances and their nets, from the sheet's pin labels
        set want {}
        foreach inst [regexp -all -inline {comparator_dtc\.sym\} \S+ \S+ \S+ \S+ \{name=(\S+)\}} $sch] {
            if {[string match *sym* $inst]} continue
            lappend want $inst
        }
        if {[llength $got] != 4 * 19 * [llength $want]} { lappend bad "$b: [expr {[llength $got] / 4}] capacitors for [llength $want] instances" }
        dict for {role nets} $wiring::nets {
            set ff [format %.4gf [expr {[dict get $w $role] * 1e15}]]
            foreach inst $want { foreach n $nets {
                set i [lsearch -exact $got Cwire_${inst}_$n]
                if {$i < 0} { lappend bad "$b: no Cwire_${inst}_$n"; continue }
                lassign [lrange $got $i+1 $i+3] node vss v
                if {$v ne $ff} { lappend bad "$b: $inst $n $v, not $ff" }
                if {$n in {VDD VSS CLK INP INN OUTP OUTN Q QB} == [string match $inst.* $node]} { lappend bad "$b: $inst $n on $node" }
                if {[string match $inst.* $node] && $node ne "$inst.$n"} { lappend bad "$b: $inst $n on $node" }
            } }
        }
    }
    set bad
} -result {}

test cace-5 {the ST's and DT's templates carry no wiring (their judged netlists carry none)} -body {
    set n 0
    foreach c {comparator_st comparator_dt} { foreach b {delay cm energy kickback offset_mc} {
        incr n [llength [wired [file join $root cace templates $c tb_$b.sch]]]
    } }
    set n
} -result 0

# the generator on a copy of what it reads: another wiring, a renamed net
proc gen_copy {name edit} {
    set d [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] gen_cace.$name.[pid]]
    file delete -force $d; file mkdir $d
    foreach f {spec bench sizer xschem scripts cace} { file copy [file join $::root $f] $d }
    eval $edit
    set rc [catch {exec tclsh $d/scripts/gen_cace.tcl 2>@1} out]
    set r [list $rc $out [expr {$rc ? "" : [wired $d/cace/templates/comparator_dtc/tb_delay.sch]}]]
    file delete -force $d
    return $r
}
test cace-6 {another target wiring: the templates follow the file (TAIL 40 -> 80 fF)} -body {
    lassign [gen_copy tail80 {
        set f $d/sizer/wiring_dtc_target.txt; set t [slurp $f]
        regsub -line {^tail\s+40} $t {tail  80} t
        set fh [open $f w]; puts -nonewline $fh $t; close $fh
    }] rc out w
    list $rc [lrange $w [lsearch $w Cwire_X1_TAIL] [lsearch $w Cwire_X1_TAIL]+3]
} -result {0 {Cwire_X1_TAIL X1.TAIL vss 80f}}

test cace-7 {a wired net the schematic does not have stops the generator (its capacitor would hang on a node of its own)} -body {
    lassign [gen_copy renamed {
        set f $d/xschem/comparator_dtc.sch; set t [slurp $f]
        set t [string map {lab=TAIL\} lab=TAILX\} lab=TAIL\  lab=TAILX\ } $t]
        set fh [open $f w]; puts -nonewline $fh $t; close $fh
    }] rc out
    list $rc [string match "*wiring net TAIL (role tail) is not a net of xschem/comparator_dtc.sch*" $out]
} -result {1 1}

# CACE's post-processing: figures in the table's units
test cace-8 {bench_rows.py returns SI where CACE converts the unit (ns, mV), the table's unit where it cannot (pJ), and a NaN as a fail} -constraints venv -body {
    set d [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] bench_rows.[pid]]
    file mkdir $d
    set fh [open $d/results.txt w]
    puts $fh "DTC tt 27 schematic energy 9.39095E-12 cm=0.8\nDTC tt 27 schematic delay 3.85053E-09\nDTC tt 27 schematic kickback NaN\nDTC tt 27 schematic cm_high NaN"
    close $fh
    set py "import sys; sys.path.insert(0, '[file join $root cace scripts]'); import bench_rows as b; r = b.postprocess({}, {'simpath': '$d'}); print(' '.join('%s=%.6g' % (k, v\[0\]) for k, v in sorted(r.items())))"
    set out [exec [file join $root .venv bin python] -c $py]
    file delete -force $d
    set out
} -result {cm_high=-inf delay=3.85053e-09 energy=9.39095 kickback=inf}

cleanupTests
