#!/usr/bin/env tclsh
# The specification checker: holds measured figures against spec/comparator.spec.
#
#   tclsh scripts/check_spec.tcl RESULTS [--spec FILE] [--partial]
#
# RESULTS holds one record per line ('#' starts a comment); values in SI units:
#   expect   <topology> <corner> <temp> <source>                 a point that must be fully measured
#   <topology> <corner> <temp> <source> <row> <value> [key=value ...]   one measured figure
# topology: ST | DT | DTC | any name of a cell; source: schematic | layout | pex | rcx.
# Every row that applies at a point (its corners and temps) must have a figure there, whether the
# point is declared by `expect` or only appears in a record. A missing figure or a NaN is a FAIL.
# --partial: a point that only appears in records (no `expect`) is judged on the rows it has
# figures for (CI runs only the rows that bind at an extreme corner); expected points stay whole.
# Exit: 0 all PASS, 1 any FAIL or missing figure, 2 malformed input or usage.
source [file join [file dirname [file normalize [info script]]] .. spec spec.tcl]

namespace eval check {
    variable sources {schematic layout pex rcx}
}

# Parse the results text. Returns a dict: points -> list of {topo corner temp source},
# figures -> dict keyed by "topo corner temp source row" -> {value extras}.
proc check::parse {text spec fname} {
    variable sources
    set points {}
    set expected {}
    set figures [dict create]
    set n 0
    foreach line [split $text \n] {
        incr n
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} continue
        set where "$fname:$n"
        if {[catch {llength $line} len]} { error "$where: not a list of fields: $line" }
        set f [lrange $line 0 end]
        if {[lindex $f 0] eq "expect"} {
            if {$len != 5} { error "$where: 'expect' takes topology corner temp source, got: $line" }
            lassign $f - topo corner temp source
            set extras {}
            lappend expected [list $topo $corner $temp $source]
        } else {
            if {$len < 6} { error "$where: expected 'topology corner temp source row value', got: $line" }
            lassign $f topo corner temp source row value
            set extras [lrange $f 6 end]
            if {![dict exists $spec $row]} { error "$where: unknown row '$row'" }
            if {!([string is double -strict $value] || [string equal -nocase $value nan])} {
                error "$where: value '$value' is not a number (write NaN for a failed measurement)"
            }
            foreach kv $extras {
                if {![regexp {^[A-Za-z_][A-Za-z0-9_]*=\S+$} $kv]} { error "$where: '$kv' is not key=value" }
            }
        }
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $topo]} { error "$where: bad topology '$topo'" }
        if {![string is double -strict $temp]} { error "$where: temperature '$temp' is not a number" }
        if {$source ni $sources} { error "$where: source '$source' is not one of $sources" }
        set pt [list $topo $corner $temp $source]
        if {$pt ni $points} { lappend points $pt }
        if {[lindex $f 0] ne "expect"} {
            set key [list {*}$pt $row]
            if {[dict exists $figures $key]} { error "$where: second figure for $key" }
            dict set figures $key [list $value $extras]
        }
    }
    if {[llength $points] == 0} { error "$fname: no records" }
    dict create points $points figures $figures expected $expected
}

# Format an SI value in a row's display unit.
proc check::show {row si} {
    if {![string is double -strict $si] || [string match -nocase *nan* $si]} { return $si }
    format %.4g [expr {$si / [dict get $row scale]}]
}

# Judge every applicable row at every point. Returns {lines nfail}.
proc check::judge_all {spec parsed {partial 0}} {
    set out {}
    set nfail 0
    foreach pt [lsort -dictionary [dict get $parsed points]] {
        lassign $pt topo corner temp source
        dict for {id row} $spec {
            if {![spec::applies $row $corner $temp]} continue
            set key [list {*}$pt $id]
            if {[dict exists $parsed figures $key]} {
                lassign [dict get $parsed figures $key] value extras
                lassign [spec::judge $row $value] status margin
                set measured [show $row $value]
            } elseif {$partial && $pt ni [dict get $parsed expected]} {
                continue
            } else {
                lassign {FAIL {} missing {}} status margin measured extras
            }
            if {$status ne "PASS"} { incr nfail }
            set sign [dict get {max <= min >= equal ==} [dict get $row kind]]
            lappend out [list $topo $source "$corner/${temp}C" $id [dict get $row cond] \
                $measured "$sign [dict get $row limit]" [dict get $row sow] [dict get $row unit] \
                [expr {$margin eq "" ? "-" : [format %+.1f%% $margin]}] $status [join $extras]]
        }
        # figures that no row applies to at this point are reported, not judged
    }
    list $out $nfail
}

proc check::print {lines} {
    set head {topology source point row condition measured limit SoW unit margin result note}
    set all [linsert $lines 0 $head]
    set w {}
    foreach col [lindex $all 0] { lappend w 0 }
    foreach l $all {
        set i 0
        foreach c $l { lset w $i [expr {max([lindex $w $i], [string length $c])}]; incr i }
    }
    foreach l $all {
        set s ""
        foreach c $l wi $w { append s [format "%-*s  " $wi $c] }
        puts [string trimright $s]
    }
}

proc check::main {argv} {
    set specfile ""
    set partial 0
    set files {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        switch -- $a {
            --spec { set specfile [lindex $argv [incr i]] }
            --partial { set partial 1 }
            -h - --help { usage; return 0 }
            default { lappend files $a }
        }
    }
    if {[llength $files] != 1} { usage; return 2 }
    set file [lindex $files 0]
    if {[catch {spec::read $specfile} spec]} { puts stderr "check_spec: $spec"; return 2 }
    if {![file readable $file]} { puts stderr "check_spec: cannot read results file '$file'"; return 2 }
    set fh [open $file]; set text [read $fh]; close $fh
    if {[catch {parse $text $spec $file} parsed]} { puts stderr "check_spec: malformed: $parsed"; return 2 }
    lassign [judge_all $spec $parsed $partial] lines nfail
    print $lines
    set n [llength $lines]
    puts "check_spec: [expr {$n - $nfail}] of $n figures PASS, $nfail FAIL"
    foreach l $lines {
        if {[lindex $l 10] ne "PASS"} {
            puts stderr "check_spec: FAIL row [lindex $l 3] ([lindex $l 0] [lindex $l 1] [lindex $l 2]): measured [lindex $l 5] [lindex $l 8], limit [lindex $l 6]"
        }
    }
    expr {$nfail ? 1 : 0}
}

proc check::usage {} {
    puts stderr "usage: tclsh scripts/check_spec.tcl RESULTS \[--spec FILE\] \[--partial\]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [check::main $argv]
}
