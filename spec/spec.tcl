# Reader of the specification table (spec/comparator.spec). Namespace spec.
# The table file is data: it is evaluated in a safe interpreter that knows one command, `row`.
namespace eval spec {
    variable required {param unit scale sow limit kind cond corners temps bench revised}
    variable default_file [file join [file dirname [file normalize [info script]]] comparator.spec]
    variable acc
    # the most a revision may relax the statement's figure (the project's rule: once, x2 at most)
    variable max_relax 2.0
}

# Returns an ordered dict: row id -> row dict. Errors name the file and the row.
proc spec::read {{file ""}} {
    variable default_file
    variable acc
    if {$file eq ""} { set file $default_file }
    if {![file readable $file]} { error "spec: cannot read $file" }
    set fh [open $file]; set text [::read $fh]; close $fh
    set acc [dict create]
    set interp [interp create -safe]
    interp alias $interp row {} spec::Row
    try {
        interp eval $interp $text
    } on error msg {
        error "spec: $file: $msg"
    } finally {
        interp delete $interp
    }
    if {[dict size $acc] == 0} { error "spec: $file holds no rows" }
    if {[catch {check_ranges $acc} msg]} { error "spec: $file: $msg" }
    return $acc
}

# How far a limit relaxes the statement's figure (1 = not at all, < 1 = stricter than the statement):
# max rows limit/sow, min rows sow/limit, equal rows the larger of the two ratios.
proc spec::relaxation {kind sow limit} {
    if {$sow == 0 || $limit == 0 || ($sow > 0) != ($limit > 0)} { return Inf }
    switch $kind {
        max   { expr {double($limit) / $sow} }
        min   { expr {double($sow) / $limit} }
        equal { expr {max(double($limit) / $sow, double($sow) / $limit)} }
    }
}

# A range is two rows with the same `range` key, its low end a max row and its high end a min row
# (cm_low, cm_high). Besides each end's own factor, the range's width may narrow by at most
# max_relax: the width is what a user of the block gets.
proc spec::check_ranges {acc} {
    variable max_relax
    set ends [dict create]
    dict for {id row} $acc {
        if {[dict exists $row range]} { dict lappend ends [dict get $row range] $id }
    }
    dict for {name ids} $ends {
        if {[llength $ids] != 2} { error "range $name: needs exactly two rows (low and high end), has: $ids" }
        lassign $ids a b
        if {[dict get $acc $a kind] eq "min"} { lassign [list $b $a] a b }
        if {[dict get $acc $a kind] ne "max" || [dict get $acc $b kind] ne "min"} {
            error "range $name: its low end must be a max row and its high end a min row ($ids)"
        }
        set wsow [expr {[dict get $acc $b sow] - [dict get $acc $a sow]}]
        set wlim [expr {[dict get $acc $b limit] - [dict get $acc $a limit]}]
        set r [expr {$wlim > 0 && $wsow > 0 ? $wsow / $wlim : Inf}]
        if {$r > $max_relax} {
            error "rows $a..$b: the range [dict get $acc $a limit]..[dict get $acc $b limit] narrows the\
                statement's [dict get $acc $a sow]..[dict get $acc $b sow] by more than the factor $max_relax a revision may take\
                (x[format %.4g $r] in width)"
        }
    }
}

# One row: validated, then stored in the accumulator of spec::read.
proc spec::Row {id body} {
    variable required
    variable acc
    if {[dict exists $acc $id]} { error "row $id: defined twice" }
    if {[catch {dict size $body}]} { error "row $id: body is not a key/value list" }
    foreach k $required {
        if {![dict exists $body $k]} { error "row $id: missing key '$k'" }
    }
    foreach k {scale sow limit} {
        if {![string is double -strict [dict get $body $k]]} { error "row $id: $k is not a number" }
    }
    set kind [dict get $body kind]
    if {$kind ni {max min equal}} { error "row $id: kind must be max, min or equal" }
    if {$kind eq "equal" && !([dict exists $body tol] && [string is double -strict [dict get $body tol]])} {
        error "row $id: kind equal needs a numeric tol"
    }
    set revised [expr {[dict get $body revised] ne "-"}]
    set differs [expr {[dict get $body limit] != [dict get $body sow]}]
    if {$revised && !$differs} { error "row $id: marked revised but its limit equals the statement's figure" }
    if {!$revised && $differs} {
        error "row $id: limit differs from the statement's figure without a written reason (revised)"
    }
    variable max_relax
    set r [relaxation $kind [dict get $body sow] [dict get $body limit]]
    if {$r > $max_relax} {
        error "row $id: limit [dict get $body limit] relaxes the statement's [dict get $body sow] by more than\
            the factor $max_relax a revision may take (x[format %.4g $r])"
    }
    dict set acc $id $body
}

# Limit and original figure of a row in SI units.
proc spec::limit_si {row} { expr {[dict get $row limit] * [dict get $row scale]} }
proc spec::sow_si {row}   { expr {[dict get $row sow] * [dict get $row scale]} }

# Does a row apply at this corner and temperature?
proc spec::applies {row corner temp} {
    expr {$corner in [dict get $row corners] && $temp in [dict get $row temps]}
}

# Check one measured SI value against a row: returns {status margin_percent}.
# A missing or non-numeric (NaN) value is a FAIL with no margin.
proc spec::judge {row value} {
    # Tcl's "string is double" accepts NaN: reject it by name as well
    if {![string is double -strict $value] || [string match -nocase *nan* $value]} { return {FAIL {}} }
    set lim [limit_si $row]
    switch [dict get $row kind] {
        max   { set m [expr {($lim - $value) / abs($lim) * 100.0}] }
        min   { set m [expr {($value - $lim) / abs($lim) * 100.0}] }
        equal { set m [expr {([dict get $row tol] - abs($value - $lim) / abs($lim)) * 100.0}] }
    }
    list [expr {$m >= 0 ? "PASS" : "FAIL"}] $m
}
