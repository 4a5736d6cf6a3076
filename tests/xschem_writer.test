# tcltest suite: the sizer's xschem writer (sizer/xschem_writer.tcl).
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root sizer xschem_writer.tcl]

set case [file join $here cases xschem sizing.sch]
set orig [xschem_writer::slurp $case]

# A fresh copy of the case in a scratch directory under build/ (git-ignored).
set scratch [file join $root build tests xschem_writer]
file delete -force $scratch
file mkdir $scratch
proc scratch_copy {} {
    global case scratch
    set f [file join $scratch sizing.sch]
    file copy -force $case $f
    return $f
}
# Numbers of the lines (1-based) that differ between two texts of equal line count.
proc diff_lines {a b} {
    set la [split $a \n]
    set lb [split $b \n]
    if {[llength $la] != [llength $lb]} { return "line count [llength $la] != [llength $lb]" }
    set out {}
    for {set i 0} {$i < [llength $la]} {incr i} {
        if {[lindex $la $i] ne [lindex $lb $i]} { lappend out [expr {$i + 1}] }
    }
    return $out
}

test xw-1 {instances finds every named component, with multi-line attribute blocks} -body {
    set i [xschem_writer::instances $orig]
    list [dict keys $i] [dict get $i M1 line] [dict get $i M1 sym] \
        [string match {*spiceprefix=X} [dict get $i M1 attrs]]
} -result {{M1 M10 M2 M3 l1 l2 l3 p1 p2 p3} 8 sky130_fd_pr/nfet_g5v0d10v5.sym 1}

test xw-2 {set_attrs replaces values in place and keeps quoted expressions} -body {
    xschem_writer::set_attrs {name=M1 L=0.5 W=1 nf=1
ad="'W/nf * 0.29'" mult=1} {W 2.5 mult 4}
} -result {name=M1 L=0.5 W=2.5 nf=1
ad="'W/nf * 0.29'" mult=4}

test xw-3 {set_attrs appends an absent key at the end} -body {
    xschem_writer::set_attrs {name=M2 W=3 pd="'x = W'"} {nf 2}
} -result {name=M2 W=3 pd="'x = W'" nf=2}

test xw-4 {identity: applying the current values gives back the identical text} -body {
    set cur [xschem_writer::read_sizes $case {M1 M10 M3}]
    expr {[xschem_writer::apply $orig $cur] eq $orig}
} -result 1

test xw-5 {read_sizes returns what the schematic holds (no nf on M2)} -body {
    xschem_writer::read_sizes $case {M1 M2}
} -result {M1 {W 1 L 0.5 nf 1 mult 1} M2 {W 3 L 0.5 mult 2}}

test xw-6 {round trip: write then read_sizes returns what was written} -body {
    set f [scratch_copy]
    set s {M1 {W 4.2 L 0.8 nf 2 mult 3} M3 {W 7 L 1.5 nf 4 mult 1}}
    set changed [xschem_writer::write $f $s]
    list $changed [expr {[xschem_writer::read_sizes $f {M1 M3}] eq $s}]
} -result {{M1 M3} 1}

test xw-7 {only the named values change: exactly the expected lines differ} -body {
    set new [xschem_writer::apply $orig {M10 {W 9} M3 {L 2}}]
    list [diff_lines $orig $new] \
        [expr {[string map {{W=9 } {W=2 }} [lindex [split $new \n] 11]] eq [lindex [split $orig \n] 11]}]
} -result {{12 20} 1}

test xw-8 {M1 vs M10: sizing M1 does not touch M10 and the reverse} -body {
    set a [xschem_writer::apply $orig {M1 {W 5}}]
    set b [xschem_writer::apply $orig {M10 {W 6}}]
    list [diff_lines $orig $a] [diff_lines $orig $b] \
        [expr {[dict get [xschem_writer::instances $a] M10 attrs] eq [dict get [xschem_writer::instances $orig] M10 attrs]}]
} -result {8 12 1}

test xw-9 {the text record with braces and W=99 is never touched} -body {
    set new [xschem_writer::apply $orig {M1 {W 99 L 9 nf 9} M10 {W 99} M2 {W 99} M3 {W 99}}]
    expr {[lindex [split $new \n] 6] eq [lindex [split $orig \n] 6]}
} -result 1

test xw-10 {an instance without nf gets nf appended at the end of its block} -body {
    set new [xschem_writer::apply $orig {M2 {nf 2}}]
    list [diff_lines $orig $new] [string match {*spiceprefix=X nf=2} [dict get [xschem_writer::instances $new] M2 attrs]]
} -result {19 1}

test xw-11 {unknown instance: error naming it and the file, file untouched} -body {
    set f [scratch_copy]
    file mtime $f 1000000000
    set r [catch {xschem_writer::write $f {M1 {W 2} M7 {W 3}}} msg]
    list $r $msg [file mtime $f] [expr {[xschem_writer::slurp $f] eq $orig}] \
        [glob -nocomplain -directory [file dirname $f] *.tmp]
} -match glob -result {1 {xschem_writer: instance M7 not found in */sizing.sch} 1000000000 1 {}}

test xw-12 {bad values are refused} -body {
    lmap v {0 -1 abc {}} {
        list [catch {xschem_writer::apply $orig [list M1 [list W $v]]} msg] $msg
    }
} -match glob -result {{1 {*W=0 is not a positive number}} {1 *positive*} {1 *positive*} {1 *positive*}}

test xw-13 {a fractional nf or an unknown key is refused} -body {
    list [catch {xschem_writer::apply $orig {M1 {nf 1.5}}} m1] $m1 \
         [catch {xschem_writer::apply $orig {M1 {ad 1}}} m2] $m2
} -match glob -result {1 *integer* 1 *unknown size key*}

test xw-14 {an instance that appears twice is an error} -body {
    set dup [string map {name=M3 name=M1} $orig]
    xschem_writer::apply $dup {M1 {W 2}}
} -returnCodes error -match glob -result {*instance M1 appears twice*}

test xw-15 {atomic write leaves no temp file, also when the rename fails} -body {
    set f [scratch_copy]
    xschem_writer::write $f {M1 {W 2}}
    set a [glob -nocomplain -directory $scratch *.tmp]
    # make 'file rename' fail for the second write: old file kept, temp file removed
    rename ::file ::_file
    proc ::file {args} {
        if {[lindex $args 0] eq "rename"} { error "injected rename failure" }
        uplevel 1 [list ::_file {*}$args]
    }
    set before [xschem_writer::slurp $f]
    set r [catch {xschem_writer::write $f {M1 {W 3}}} msg]
    rename ::file {}
    rename ::_file ::file
    list $a $r $msg [glob -nocomplain -directory $scratch *.tmp] \
        [expr {[xschem_writer::slurp $f] eq $before}] [dict get [xschem_writer::read_sizes $f M1] M1 W]
} -result {{} 1 {injected rename failure} {} 1 2}

testConstraint xschem [expr {[auto_execok xschem] ne {} && [info exists env(PDK_ROOT)]
    && [file exists [file join $env(PDK_ROOT) sky130A libs.tech xschem xschemrc]]}]

test xw-16 {the written file still netlists with xschem and carries the new W} -constraints xschem -body {
    set f [scratch_copy]
    xschem_writer::write $f {M1 {W 3.7 nf 2} M2 {nf 3}}
    set out [file join $scratch netlist]
    file mkdir $out
    # xschem 3.4.7 exits with status 10 even after a good batch netlist, so judge by the netlist
    catch {exec xschem -n -s -q -x --rcfile [file join $env(PDK_ROOT) sky130A libs.tech xschem xschemrc] \
        -o $out -N out.spice $f 2>@1}
    set net [xschem_writer::slurp [file join $out out.spice]]
    list [regexp -line {^XM1 .* W=3\.7 nf=2 } $net] [regexp -line {^XM2 .* W=3 nf=3 } $net] \
         [regexp -line {^XM10 .* W=2 nf=2 } $net]
} -result {1 1 1}

file delete -force $scratch
cleanupTests
