#!/usr/bin/env tclsh
# The full band run's report (docs/band-full.txt): what `make band-full` printed for the landed
# design (the sizer's delay against the full delay sweep at every corner and temperature), kept in
# the project because the run is too long for CI, and held by CI against the points CI measures.
#   tclsh scripts/band_report.tcl write BAND_FULL REPORT     make band-report: the run's lines, with
#                                                           a header naming date and commit
#   tclsh scripts/band_report.tcl check REPORT [--ci BAND]   make check-band-report (part of make test)
#   tclsh scripts/band_report.tcl counts REPORT              the counts the documents state
# check: the report holds the whole grid, once (ST, DT, DTC x tt ff ss fnsp snfp x 0/27/85 C, each
# with the same CM x overdrive points) and its closing line counts its own verdicts; with --ci, every
# delay point of CI's band run (build/band.txt) that the grid holds must read as the report's: the
# same predicted and simulated delay (to 0.1 %) and verdict. A design, wiring, model or bench change
# that moves a figure CI measures makes the report stale, and CI fails until it is run again. A
# report that shares no point with CI's run cannot be checked, and fails.
# Lines: "compare TOPO CORNER TEMP delay CM DVIN predicted simulated error% IN|OUT" (compare_predict.tcl).
source [file join [file dirname [file normalize [info script]]] .. spec spec.tcl]
namespace eval band {
    variable topos {ST DT DTC}
    variable corners {tt ff ss fnsp snfp}
    variable temps {0 27 85}
}

proc band::slurp {f} {
    if {![file readable $f]} { error "cannot read $f" }
    set fh [open $f]; set t [read $fh]; close $fh; return $t
}
proc band::key {topo corner temp cm dv} { list $topo $corner $temp [format %.4g $cm] [format %.4g $dv] }

# the compare lines of a text: dict key -> {pred sim err verdict}; errors name the line
proc band::points {text where {quantity delay}} {
    set pts [dict create]; set n 0
    foreach line [split $text \n] {
        incr n
        if {[lindex $line 0] ne "compare"} continue
        if {[llength $line] != 11} { error "$where:$n: not a compare line: $line" }
        lassign $line - topo corner temp q cm dv pred sim err verdict
        if {$q ne $quantity} continue
        if {$verdict ni {IN OUT}} { error "$where:$n: verdict '$verdict' is not IN or OUT" }
        set k [key $topo $corner $temp $cm $dv]
        if {[dict exists $pts $k]} { error "$where:$n: $k twice" }
        dict set pts $k [list $pred $sim $err $verdict]
    }
    return $pts
}

# every count the documents state: points, in, out, out per cell, per CM, per overdrive (mV), and at
# the statement's 1 mV per cell and per CM
proc band::counts {pts} {
    set c [dict create points 0 in 0 out 0]
    dict for {k v} $pts {
        lassign $k topo corner temp cm dv
        dict incr c points
        set mv [format %g [expr {$dv * 1e3}]]
        if {[lindex $v 3] eq "IN"} { dict incr c in; continue }
        dict incr c out
        foreach g [list out.$topo out_cm.$cm out_od.$mv] { dict incr c $g }
        if {$mv eq "1"} { foreach g [list out_1mv out_1mv.$topo out_1mv_cm.$cm] { dict incr c $g } }
    }
    foreach t $band::topos { foreach g [list out.$t out_1mv.$t] { if {![dict exists $c $g]} { dict set c $g 0 } } }
    if {![dict exists $c out_1mv]} { dict set c out_1mv 0 }
    return $c
}

proc band::check_report {text where {closing 1}} {
    variable topos; variable corners; variable temps
    set pts [points $text $where]
    if {![dict size $pts]} { error "$where: no compare lines" }
    # the grid: every cell, corner and temperature, each with the same CM x overdrive points
    set per [dict create]
    dict for {k v} $pts { lassign $k topo corner temp cm dv; dict lappend per [list $topo $corner $temp] [list $cm $dv] }
    set first ""
    foreach t $topos { foreach c $corners { foreach x $temps {
        set g [list $t $c $x]
        if {![dict exists $per $g]} { error "$where: no point of $t at $c/$x" }
        set cd [lsort [dict get $per $g]]
        if {$first eq ""} { set first $cd } elseif {$cd ne $first} { error "$where: $t at $c/$x has other CM x overdrive points than the rest" }
    } } }
    if {[dict size $per] != [llength $topos] * [llength $corners] * [llength $temps]} {
        error "$where: points outside the grid ([dict size $per] cell/corner/temperature groups)"
    }
    if {!$closing} { return $pts }
    set c [counts $pts]
    if {![regexp -line {^band-full: (\d+) points in, (\d+) out$} $text -> nin nout]} { error "$where: no closing 'band-full: N points in, M out' line" }
    if {$nin != [dict get $c in] || $nout != [dict get $c out]} {
        error "$where: the closing line says $nin in, $nout out; the lines say [dict get $c in] in, [dict get $c out] out"
    }
    return $pts
}

proc band::main {argv} {
    set argv [lassign $argv mode]
    switch -- $mode {
        write {
            lassign $argv from to
            if {$to eq ""} { puts stderr "usage: band_report.tcl write BAND_FULL REPORT"; return 2 }
            set text [slurp $from]
            if {[catch {check_report $text $from 0} pts]} { puts stderr "band_report: $pts"; return 1 }
            set c [counts $pts]
            set commit [string trim [exec git -C [file dirname [file normalize [info script]]] rev-parse --short HEAD]]
            set head "# make band-full on [clock format [clock seconds] -format %Y-%m-%d -gmt 1], commit $commit: the sizer's delay\n"
            append head "# against the full delay sweep at every corner and temperature (scripts/compare_predict.tcl\n"
            append head "# --delay-only --tag full), written by make band-report; held by CI against its own points\n"
            append head "# (scripts/band_report.tcl check). Columns: TOPO CORNER TEMP delay CM DVIN sizer ngspice error% verdict.\n"
            set lines [lmap l [split $text \n] { if {[lindex $l 0] ne "compare"} continue; set l }]
            set fh [open $to w]
            puts -nonewline $fh "$head[join $lines \n]\nband-full: [dict get $c in] points in, [dict get $c out] out\n"
            close $fh
            puts "band_report: wrote $to"
            return 0
        }
        counts {
            lassign $argv file
            if {[catch {check_report [slurp $file] $file} pts]} { puts stderr "band_report: $pts"; return 2 }
            dict for {k v} [counts $pts] { puts "$k $v" }
            return 0
        }
        check {
            set file [lindex $argv 0]; set ci ""
            if {[lindex $argv 1] eq "--ci"} { set ci [lindex $argv 2] }
            if {$file eq "" || ([llength $argv] > 1 && $ci eq "")} { puts stderr "usage: band_report.tcl check REPORT \[--ci BAND\]"; return 2 }
            if {[catch {check_report [slurp $file] $file} pts]} { puts "band_report: FAIL $pts"; return 1 }
            set c [counts $pts]
            puts "band_report: $file: [dict get $c points] points, [dict get $c in] in, [dict get $c out] out ([dict get $c out_1mv] at 1 mV)"
            if {$ci eq ""} { return 0 }
            if {[catch {points [slurp $ci] $ci} cpts]} { puts "band_report: FAIL cannot check: $cpts"; return 1 }
            set same 0; set bad 0; set seen {}
            dict for {k v} $cpts {
                if {![dict exists $pts $k]} continue
                lassign $v cp cs - cv
                lassign [dict get $pts $k] rp rs - rv
                set off {}
                foreach what {sizer ngspice} a [list $cp $cs] b [list $rp $rs] {
                    # (a NaN, or no number, is compared as text: any expr on a NaN fails)
                    if {![spec::isnan $a] && ![spec::isnan $b]} {
                        if {abs($a - $b) > 1e-3 * max(abs($a), abs($b))} { lappend off "$what $a against the report's $b" }
                    } elseif {$a ne $b} { lappend off "$what $a against the report's $b" }
                }
                if {$cv ne $rv} { lappend off "$cv against the report's $rv" }
                if {[llength $off]} {
                    lassign $k t c x cm dv
                    incr bad; puts "band_report: FAIL stale report at $t $c/$x, CM $cm V, [format %g [expr {$dv * 1e3}]] mV: CI measures [join $off {; }]"
                } else { incr same; lappend seen [lindex $k 0] }
            }
            foreach t $band::topos {
                if {$t ni $seen && !$bad} { puts "band_report: FAIL cannot check: CI's band run shares no point of $t with the report"; incr bad }
            }
            puts "band_report: $same of CI's points read as the report's, $bad differ"
            return [expr {$bad ? 1 : 0}]
        }
        default { puts stderr "usage: band_report.tcl write|check|counts ..."; return 2 }
    }
}
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} { exit [band::main $argv] }
