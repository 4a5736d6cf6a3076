# Build a planted fault into a copy of a cell's netlist (issue 4, acceptance 2).
# usage: tclsh scripts/plant_fault.tcl FAULT_FILE NETLIST_IN NETLIST_OUT
# Fault file lines (tests/cases/faults/*.fault): `cell NAME`, `scale INST PARAM FACTOR`,
# `remove INST`, `run BENCH CORNER TEMP`, `expect ROW...`; '#' starts a comment.
# Errors (unknown instance, parameter or directive) exit 2: a fault that silently does nothing
# would be "caught" by nothing and prove nothing.

namespace eval fault {}
proc fault::parse {file} {
    set f [open $file]; set text [::read $f]; close $f
    set d [dict create edits {} runs {} expect {}]
    set n 0
    foreach line [split $text \n] {
        incr n
        set line [string trim [regsub {#.*} $line ""]]
        if {$line eq ""} continue
        set w [regexp -all -inline {\S+} $line]
        switch -- [lindex $w 0] {
            cell    { dict set d cell [lindex $w 1] }
            scale   { if {[llength $w] != 4 || ![string is double -strict [lindex $w 3]]} { error "$file:$n: scale INST PARAM FACTOR" }
                      dict lappend d edits $w }
            remove  { if {[llength $w] != 2} { error "$file:$n: remove INST" }; dict lappend d edits $w }
            run     { if {[llength $w] != 4} { error "$file:$n: run BENCH CORNER TEMP" }; dict lappend d runs [lrange $w 1 end] }
            expect  { dict set d expect [lrange $w 1 end] }
            default { error "$file:$n: unknown directive '[lindex $w 0]'" }
        }
    }
    foreach k {cell runs expect} {
        if {![dict exists $d $k] || [dict get $d $k] eq ""} { error "$file: no '$k' line" }
    }
    return $d
}

# Apply the edits to netlist text; every edit must hit exactly one instance line.
proc fault::apply {fault text} {
    set lines [split $text \n]
    foreach e [dict get $fault edits] {
        set inst [lindex $e 1]
        set idx [lsearch -regexp $lines "(?i)^[string map {. \\.} $inst]\\s"]
        if {$idx < 0} { error "no instance $inst in the netlist" }
        set line [lindex $lines $idx]
        switch -- [lindex $e 0] {
            remove { set lines [lreplace $lines $idx $idx "* fault: $inst removed"] }
            scale  {
                lassign $e - - par fac
                if {![regexp -nocase "\\m$par=(\[0-9.eE+-\]+)" $line -> v]} { error "$inst has no $par=" }
                set nv [format %.4g [expr {$v * $fac}]]
                regsub -nocase "\\m$par=\[0-9.eE+-\]+" $line "$par=$nv" line
                set lines [lreplace $lines $idx $idx $line]
            }
        }
    }
    return [join $lines \n]
}

if {[info script] eq $argv0} {
    if {[llength $argv] != 3} { puts stderr "usage: plant_fault.tcl FAULT NETLIST_IN NETLIST_OUT"; exit 2 }
    lassign $argv ff nin nout
    if {[catch {
        set fault [fault::parse $ff]
        set f [open $nin]; set text [read $f]; close $f
        set out [fault::apply $fault $text]
    } msg]} { puts stderr "plant_fault: $msg"; exit 2 }
    set f [open $nout w]; puts -nonewline $f $out; close $f
}
