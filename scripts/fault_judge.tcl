#!/usr/bin/env tclsh
# Is a planted fault caught? Each expected row must FAIL on the faulted netlist's measured figure
# while the sound cell PASSes the same row at the same point: a row that the sound cell misses
# there too (a figure on spec/unmet.txt) proves nothing about the fault.
#   tclsh scripts/fault_judge.tcl [--unmet LIST --fault NAME] FAULT_RESULTS SOUND_RESULTS EXPECT...
# FAULT_RESULTS / SOUND_RESULTS: records in the checker's format (scripts/check_spec.tcl), the
# faulted netlist's and the sound cell's at the same benches, corners and temperatures.
# EXPECT: ROW, or ROW@KEY to judge the figure a record carries as KEY=VALUE (e.g. delay@d_mid: the
# worst 1 mV delay at the mid CM). The faulted figure is caught when it is over the row's limit,
# or NaN from wrong decisions (key wrong=N, or a NaN KEY, which the delay bench writes for a wrong
# decision). A missing figure is never a catch.
#
# Sampled figures. The offset row's figure is the sample sigma of n Monte Carlo runs (key n=), the
# noise row's a maximum-likelihood fit of n decisions with its standard error (key se_sigma=): each
# is an estimate whose own error is about 11 % at 40 runs. A verdict on such a figure must hold
# beyond that error, both ways: the faulted figure is caught only when its lower confidence bound is
# over the limit, and the sound cell meets the row only when its upper bound is under it (one-sided,
# 95 %: the sample sigma's chi-square bounds s*sqrt((n-1)/chi2(n-1, 0.95 | 0.05)); the fit's
# s -/+ 1.645 se). A sampled row whose record lacks its n or se is not judged a catch.
#
# --unmet LIST --fault NAME: the unmet list's "fault NAME EXPECT CORNER TEMP MEASURED UNIT DATE
# ISSUE" rows (check::read_fault). A row not caught that the list names, at that point and within
# 10 % of the listed figure, is "unmet" (listed) and does not fail; a listed row that is now caught
# (stale), whose figure moved or whose point changed, or that was not judged, fails.
# Prints "caught ROW: ...", "unmet ROW: ..." or "missed ROW: ..." a row (and "stale ..." for a listed
# row not judged); exit 0 when every row is caught or listed, 1 otherwise, 2 on usage or malformed input.
package require math::statistics
package require math::special
source [file join [file dirname [file normalize [info script]]] check_spec.tcl]

namespace eval fj {
    # the rows whose figure is an estimate from a sample, and the record key that gives its error
    variable sampled {offset n noise se_sigma}
    # one-sided confidence of a verdict on a sampled figure
    variable conf 0.95
}

# The p-quantile of a distribution by bisection on its CDF (a command prefix taking x), in [lo, hi].
proc fj::quantile {cdf lo hi p} {
    for {set i 0} {$i < 200} {incr i} {
        set mid [expr {($lo + $hi) / 2.0}]
        if {[{*}$cdf $mid] < $p} { set lo $mid } else { set hi $mid }
    }
    expr {($lo + $hi) / 2.0}
}
# of the chi-square distribution with df degrees of freedom, and of the standard normal
proc fj::chi2_quantile {df p} {
    quantile [list ::math::statistics::cdf-chisquare $df] 0.0 [expr {$df + 20.0 * sqrt(2.0 * $df) + 50.0}] $p
}
proc fj::Phi {x} { expr {0.5 * [::math::special::erfc [expr {-$x / sqrt(2.0)}]]} }
proc fj::z_quantile {p} { quantile fj::Phi -10.0 10.0 $p }

# Confidence bounds {lo hi note} of a figure of ROW with the record's keys KV (a dict); lo = hi =
# the figure for a row that is not sampled. Errors (a sampled row without its n or se) say why.
proc fj::bounds {row value kv} {
    variable sampled; variable conf
    if {![dict exists $sampled $row]} { return [list $value $value ""] }
    set k [dict get $sampled $row]
    if {![dict exists $kv $k]} { error "the record gives no $k=, so the figure's sampling error is unknown" }
    set e [dict get $kv $k]
    set pct [expr {round($conf * 100)}]
    if {$k eq "n"} {
        if {![string is integer -strict $e] || $e < 2} { error "n=$e is not a number of runs (2 or more)" }
        set df [expr {$e - 1}]
        set lo [expr {$value * sqrt($df / [chi2_quantile $df $conf])}]
        set hi [expr {$value * sqrt($df / [chi2_quantile $df [expr {1.0 - $conf}]])}]
    } else {
        if {[spec::isnan $e] || $e < 0} { error "$k=$e is not a standard error" }
        set z [z_quantile $conf]
        set lo [expr {$value - $z * $e}]
        set hi [expr {$value + $z * $e}]
    }
    list $lo $hi [format "%s=%s, %d %% bounds %.4g..%.4g" $k $e $pct $lo $hi]
}

# The figure records of a results file (the checker's reader; expect lines left out).
proc fj::records {file} {
    set fh [open $file]; set text [read $fh]; close $fh
    lmap {where line} [check::records $text $file] { if {[lindex $line 0] eq "expect"} continue; set line }
}

# The figure of ROW[@KEY] in the records: {value wrong corner temp keys}, or {} if none.
proc fj::figure {records row key} {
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
        return [list $value $wrong $corner $temp $kv]
    }
    return {}
}

# Is a figure of ROW (record keys KV) shown to get the verdict V (PASS or FAIL) against row r beyond
# its sampling error: do both its bounds get it? Returns {held note}; errors as fj::bounds.
proc fj::held {r row value kv v} {
    lassign [bounds $row $value $kv] lo hi note
    list [expr {[lindex [spec::judge $r $lo] 0] eq $v && [lindex [spec::judge $r $hi] 0] eq $v}] $note
}

# Judge one expected row. Returns {verdict text figure corner temp}: verdict caught | missed |
# nofigure (a missing faulted figure: a broken run, never listable); figure the faulted one in SI.
proc fj::judge_row {spec frec srec row key} {
    set r [dict get $spec $row]
    set f [figure $frec $row $key]
    set s [figure $srec $row $key]
    if {$f eq ""} { return [list nofigure "no faulted figure (a missing figure is not a catch)" NaN - -] }
    lassign $f fv fwrong corner temp fkv
    if {$s eq ""} { return [list missed "no figure of the sound cell to hold it against" $fv $corner $temp] }
    lassign $s sv - - - skv
    set lim [format %.4g [spec::limit_si $r]]
    set fnote ""; set snote ""; set why ""; set swhy "misses the row there too"
    if {[spec::isnan $fv]} {
        set fcaught [expr {$fwrong > 0}]
    } elseif {$key ne "" && [dict exists $::fj::sampled $row]} {
        set fcaught 0; set why "a sampled row's $key carries no sampling error of its own"
    } elseif {[catch {held $r $row $fv $fkv FAIL} fh]} {
        set fcaught 0; set why "faulted figure: $fh"
    } else {
        lassign $fh fcaught fnote
        if {!$fcaught && [lindex [spec::judge $r $fv] 0] eq "FAIL"} {
            set why "the faulted figure is over the limit by less than its own sampling error"
        }
    }
    if {[spec::isnan $sv]} {
        set spass 0
    } elseif {[catch {held $r $row $sv $skv PASS} sh]} {
        set spass 0; set swhy "is not shown to meet the row ($sh)"
    } else {
        lassign $sh spass snote
        if {!$spass && [lindex [spec::judge $r $sv] 0] eq "PASS"} {
            set swhy "meets the row there by less than its own sampling error"
        }
    }
    set fig "faulted $fv[expr {$fwrong > 0 ? " (wrong decisions)" : ""}][expr {$fnote ne "" ? " ($fnote)" : ""}],\
        sound $sv[expr {$snote ne "" ? " ($snote)" : ""}], limit $lim ($corner/${temp}C)"
    if {$fcaught && $spass} { return [list caught $fig $fv $corner $temp] }
    if {!$spass} { return [list missed "the sound cell $swhy, so the fault proves nothing: $fig" $fv $corner $temp] }
    return [list missed "[expr {$why ne "" ? "$why: " : ""}]$fig" $fv $corner $temp]
}

proc fj::main {argv} {
    set list ""; set name ""; set args {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        switch -- $a {
            --unmet { set list [lindex $argv [incr i]] }
            --fault { set name [lindex $argv [incr i]] }
            default { lappend args $a }
        }
    }
    if {[llength $args] < 3 || ($list eq "") != ($name eq "")} {
        puts stderr "usage: fault_judge.tcl \[--unmet LIST --fault NAME\] FAULT_RESULTS SOUND_RESULTS EXPECT..."; return 2
    }
    lassign $args ffile sfile
    if {[catch {spec::read} spec]} { puts stderr "fault_judge: $spec"; return 2 }
    foreach f [list $ffile $sfile] { if {![file readable $f]} { puts stderr "fault_judge: cannot read $f"; return 2 } }
    set listed [dict create]
    if {$list ne ""} {
        if {[catch {check::read_list $list $spec} l]} { puts stderr "fault_judge: malformed unmet list: $l"; return 2 }
        dict for {k v} [dict get $l fault] { if {[lindex $k 0] eq $name} { dict set listed [lindex $k 1] $v } }
    }
    set frec [records $ffile]
    set srec [records $sfile]
    set bad 0
    set judged {}
    foreach e [lrange $args 2 end] {
        lassign [split $e @] row key
        if {![dict exists $spec $row]} { puts stderr "fault_judge: unknown row '$row' in '$e'"; return 2 }
        lappend judged $e
        set what [expr {$key eq "" ? $row : "$row ($key)"}]
        lassign [judge_row $spec $frec $srec $row $key] verdict text fv corner temp
        if {![dict exists $listed $e]} {
            puts "[expr {$verdict eq "caught" ? "caught" : "missed"}] $what: $text"
            if {$verdict ne "caught"} { set bad 1 }
            continue
        }
        set u [dict get $listed $e]
        set r [dict get $spec $row]
        set now [expr {[spec::isnan $fv] ? "NaN" : $fv / [dict get $r scale]}]
        if {$verdict eq "caught"} {
            puts "missed $what: listed as not caught, now caught: take it off the list ([dict get $u where]): $text"; set bad 1
        } elseif {$verdict eq "nofigure"} {
            puts "missed $what: $text ([dict get $u where])"; set bad 1
        } elseif {"$corner/$temp" ne "[dict get $u corner]/[dict get $u temp]"} {
            puts "missed $what: listed at [dict get $u corner]/[dict get $u temp]C, judged at $corner/${temp}C: update the list ([dict get $u where])"; set bad 1
        } elseif {[check::listed_moved [dict get $u measured] $now] ne ""} {
            puts "missed $what: listed as [dict get $u measured] [dict get $u unit], measured [format %.4g $now]: update the list ([dict get $u where])"; set bad 1
        } else {
            puts "unmet $what (listed, issue [dict get $u issue], [dict get $u date]): $text"
        }
    }
    dict for {e u} $listed {
        if {$e in $judged} continue
        puts "stale $e: listed for fault $name but not among its expected rows ([dict get $u where])"; set bad 1
    }
    return $bad
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [fj::main $argv]
}
