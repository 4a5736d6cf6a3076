#!/usr/bin/env tclsh
# Is a planted fault caught? Each expected row must FAIL on the faulted netlist's measured figure
# while the sound cell PASSes the same row at the same point: a row that the sound cell misses
# there too (a figure on spec/unmet.txt) proves nothing about the fault.
#   tclsh scripts/fault_judge.tcl FAULT_RESULTS SOUND_RESULTS EXPECT...
# FAULT_RESULTS / SOUND_RESULTS: records in the checker's format (scripts/check_spec.tcl), the
# faulted netlist's and the sound cell's at the same benches, corners and temperatures.
# EXPECT: ROW, or ROW@KEY to judge the figure a record carries as KEY=VALUE (e.g. delay@d_mid: the
# worst 1 mV delay at the mid CM). The faulted figure is caught when it is over the row's limit,
# or NaN from wrong decisions (key wrong=N, or a NaN KEY, which the delay bench writes for a wrong
# decision). A missing figure is never a catch.
# Prints "caught ROW: faulted F, sound S (POINT)" or "missed ROW: ..." a row; exit 0 when every row
# is caught with the sound cell passing, 1 otherwise, 2 on usage or malformed input.
source [file join [file dirname [file normalize [info script]]] check_spec.tcl]

# The figure records of a results file (the checker's reader; expect lines left out).
proc fj_records {file} {
    set fh [open $file]; set text [read $fh]; close $fh
    lmap {where line} [check::records $text $file] { if {[lindex $line 0] eq "expect"} continue; set line }
}

# The figure of ROW[@KEY] in the records: {value wrong corner temp}, or {} if none.
proc fj_figure {records row key} {
    foreach r $records {
        lassign $r topo corner temp source rid value
        if {$rid ne $row} continue
        set kv [dict create]
        foreach e [lrange $r 6 end] { if {[regexp {^([^=]+)=(.*)$} $e -> k v]} { dict set kv $k $v } }
        set wrong [expr {[dict exists $kv wrong] ? [dict get $kv wrong] : 0}]
        if {$key ne ""} {
            if {![dict exists $kv $key]} { return {} }
            set value [dict get $kv $key]
            # the delay bench's per-CM keys are NaN only for a wrong decision at that CM
            if {[spec::isnan $value]} { set wrong 1 }
        }
        return [list $value $wrong $corner $temp]
    }
    return {}
}

proc fj_main {argv} {
    if {[llength $argv] < 3} { puts stderr "usage: fault_judge.tcl FAULT_RESULTS SOUND_RESULTS EXPECT..."; return 2 }
    lassign $argv ffile sfile
    if {[catch {spec::read} spec]} { puts stderr "fault_judge: $spec"; return 2 }
    foreach f [list $ffile $sfile] { if {![file readable $f]} { puts stderr "fault_judge: cannot read $f"; return 2 } }
    set frec [fj_records $ffile]
    set srec [fj_records $sfile]
    set bad 0
    foreach e [lrange $argv 2 end] {
        lassign [split $e @] row key
        if {![dict exists $spec $row]} { puts stderr "fault_judge: unknown row '$row' in '$e'"; return 2 }
        set r [dict get $spec $row]
        set f [fj_figure $frec $row $key]
        set s [fj_figure $srec $row $key]
        set what [expr {$key eq "" ? $row : "$row ($key)"}]
        if {$f eq ""} { puts "missed $what: no faulted figure (a missing figure is not a catch)"; set bad 1; continue }
        if {$s eq ""} { puts "missed $what: no figure of the sound cell to hold it against"; set bad 1; continue }
        lassign $f fv fwrong corner temp
        lassign $s sv
        set fcaught [expr {[spec::isnan $fv] ? $fwrong > 0 : [lindex [spec::judge $r $fv] 0] eq "FAIL"}]
        set spass [expr {![spec::isnan $sv] && [lindex [spec::judge $r $sv] 0] eq "PASS"}]
        set fig "faulted $fv[expr {$fwrong > 0 ? " (wrong decisions)" : ""}], sound $sv, limit [format %.4g [spec::limit_si $r]] ($corner/${temp}C)"
        if {$fcaught && $spass} {
            puts "caught $what: $fig"
        } elseif {!$spass} {
            puts "missed $what: the sound cell misses the row there too, so the fault proves nothing: $fig"; set bad 1
        } else {
            puts "missed $what: $fig"; set bad 1
        }
    }
    return $bad
}

exit [fj_main $argv]
