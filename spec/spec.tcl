# Reader of the specification table (spec/comparator.spec). Namespace spec.
# The table file is data: it is evaluated in a safe interpreter that knows one command, `row`.
namespace eval spec {
    variable required {param unit scale sow limit kind cond corners temps bench}
    variable default_file [file join [file dirname [file normalize [info script]]] comparator.spec]
    variable acc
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

# Is a limit easier than the statement's figure? A max row's limit above it, a min row's below it;
# an equal row's target moved either way (its band then reaches past the figure's on one side).
# The table holds the statement's figures as written: any easing, however small, is refused.
proc spec::eased {kind sow limit} {
    switch $kind {
        max   { expr {$limit > $sow} }
        min   { expr {$limit < $sow} }
        equal { expr {$limit != $sow} }
    }
}

# A range is two rows with the same `range` key, its low end a max row and its high end a min row
# (cm_low, cm_high).
proc spec::check_ranges {acc} {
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
        if {[dict get $acc $a limit] >= [dict get $acc $b limit]} {
            error "range $name: low end [dict get $acc $a limit] is not below high end [dict get $acc $b limit]"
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
    if {[dict exists $body revised]} {
        error "row $id: key 'revised': the table holds the statement's figures, no limit is revised"
    }
    foreach k {scale sow limit} {
        if {![string is double -strict [dict get $body $k]]} { error "row $id: $k is not a number" }
    }
    set kind [dict get $body kind]
    if {$kind ni {max min equal}} { error "row $id: kind must be max, min or equal" }
    if {$kind eq "equal" && !([dict exists $body tol] && [string is double -strict [dict get $body tol]])} {
        error "row $id: kind equal needs a numeric tol"
    }
    if {[eased $kind [dict get $body sow] [dict get $body limit]]} {
        error "row $id: limit [dict get $body limit] is easier than the statement's figure [dict get $body sow]\
            ($kind row): the table holds the statement's figures; a figure not met goes on spec/unmet.txt"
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

# Is a figure not a number (a failed measurement written NaN, or no number at all)? Tcl's
# "string is double" accepts NaN, so it is also rejected by name.
proc spec::isnan {v} { expr {![string is double -strict $v] || [string match -nocase *nan* $v]} }

# Check one measured SI value against a row: returns {status margin_percent}.
# A missing or non-numeric (NaN) value is a FAIL with no margin.
proc spec::judge {row value} {
    if {[isnan $value]} { return {FAIL {}} }
    set lim [limit_si $row]
    switch [dict get $row kind] {
        max   { set m [expr {($lim - $value) / abs($lim) * 100.0}] }
        min   { set m [expr {($value - $lim) / abs($lim) * 100.0}] }
        equal { set m [expr {([dict get $row tol] - abs($value - $lim) / abs($lim)) * 100.0}] }
    }
    # a figure at its limit as written (200e-6 against 200 x 1e-6) differs from it by rounding only
    if {abs($m) < 1e-9} { set m 0.0 }
    list [expr {$m >= 0 ? "PASS" : "FAIL"}] $m
}
