# Reader of the specification table (spec/comparator.spec), held against the statement of work's
# figures and conditions (spec/statement.spec). Namespace spec.
# Both files are data: each is evaluated in a safe interpreter that knows only its own commands.
namespace eval spec {
    variable required {param unit scale sow limit kind cond corners temps bench}
    variable dir [file dirname [file normalize [info script]]]
    variable default_file [file join $dir comparator.spec]
    variable default_statement [file join $dir statement.spec]
    # the units the statement writes its figures and conditions in, and their SI scale
    variable units {V 1 mV 1e-3 uV 1e-6 MHz 1e6 ns 1e-9 pJ 1e-12 um2 1e-12 fF 1e-15}
    # conditions a figure can be written with; the table carries them in SI units
    variable conditions {overdrive source_cap}
    variable acc
    variable stmt
}

# Returns an ordered dict: row id -> row dict. Errors name the file and the row. The table is held
# against a statement (default spec/statement.spec, the statement of work's): every figure of it has
# a row, and every row is a figure of it, as written (spec::held).
proc spec::read {{file ""} {statement ""}} {
    variable default_file
    variable default_statement
    variable acc
    variable stmt
    if {$file eq ""} { set file $default_file }
    if {$statement eq ""} { set statement $default_statement }
    set stmt [read_statement $statement]
    set acc [dict create]
    eval_data $file row spec::Row
    if {[dict size $acc] == 0} { error "spec: $file holds no rows" }
    foreach id [dict keys [dict get $stmt figures]] {
        if {![dict exists $acc $id]} {
            error "spec: $file: no row $id: the statement ($statement) has a figure $id, and every\
                figure of it stays in the table"
        }
    }
    if {[catch {check_ranges $acc} msg]} { error "spec: $file: $msg" }
    return $acc
}

# Evaluate a data file in a safe interpreter that knows the commands named in ARGS (name proc ...).
proc spec::eval_data {file args} {
    if {![file readable $file]} { error "spec: cannot read $file" }
    set fh [open $file]; set text [::read $fh]; close $fh
    set interp [interp create -safe]
    foreach {name target} $args { interp alias $interp $name {} $target }
    try {
        interp eval $interp $text
    } on error msg {
        error "spec: $file: $msg"
    } finally {
        interp delete $interp
    }
}

# A value written with its unit ({200 fF}) in SI units.
proc spec::si_of {what written} {
    variable units
    if {[llength $written] != 2} { error "$what: '$written' is not {value unit}" }
    lassign $written v u
    if {![string is double -strict $v]} { error "$what: '$v' is not a number" }
    if {![dict exists $units $u]} { error "$what: unit '$u' is not one of [dict keys $units]" }
    expr {$v * [dict get $units $u]}
}

# Equal as numbers, to rounding (200e-15 against 200 x 1e-15).
proc spec::same {a b} { expr {abs($a - $b) <= 1e-9 * max(abs($a), abs($b))} }

# The statement's figures: a dict {points {CORNERS TEMPS} figures {id dict}}; each figure's
# conditions are stored in SI units, its corners and temps filled from `points` where not its own.
proc spec::read_statement {file} {
    variable stmt
    set stmt [dict create points {} figures [dict create] montecarlo {}]
    eval_data $file points spec::Points figure spec::Figure montecarlo spec::Montecarlo
    if {[dict get $stmt points] eq ""} { error "spec: statement $file: no 'points'" }
    if {[dict size [dict get $stmt figures]] == 0} { error "spec: statement $file holds no figures" }
    dict for {id f} [dict get $stmt figures] {
        foreach k {corners temps} i {0 1} {
            if {![dict exists $f $k]} { dict set stmt figures $id $k [lindex [dict get $stmt points] $i] }
        }
    }
    return $stmt
}

# The Monte Carlo runs the statement asks for, per set: {ci N full M}, fixed seeds 1..N.
proc spec::Montecarlo {sets} {
    variable stmt
    if {[catch {dict size $sets}] || [lsort [dict keys $sets]] ne {ci full}} {
        error "montecarlo: '$sets' is not {ci N full M}"
    }
    dict for {k n} $sets {
        if {![string is integer -strict $n] || $n < 2} { error "montecarlo: $k '$n' is not a count of runs (2 or more)" }
    }
    dict set stmt montecarlo $sets
}

# The statement's Monte Carlo runs for a set (ci: CI's judged set and the typical datasheet; full:
# make mc-full and make full), read from the statement file (default spec/statement.spec).
proc spec::mc_runs {set {statement ""}} {
    variable default_statement
    if {$statement eq ""} { set statement $default_statement }
    set mc [dict get [read_statement $statement] montecarlo]
    if {$mc eq ""} { error "spec: statement $statement asks for no Monte Carlo ('montecarlo')" }
    if {![dict exists $mc $set]} { error "spec: no Monte Carlo set '$set' (sets: [dict keys $mc])" }
    dict get $mc $set
}

proc spec::Points {corners temps} {
    variable stmt
    foreach t $temps { if {![string is double -strict $t]} { error "points: temperature '$t' is not a number" } }
    dict set stmt points [list $corners $temps]
}

proc spec::Figure {id body} {
    variable stmt
    variable units
    variable conditions
    if {[dict exists $stmt figures $id]} { error "figure $id: written twice" }
    if {[catch {dict size $body}]} { error "figure $id: body is not a key/value list" }
    foreach k {value unit kind} {
        if {![dict exists $body $k]} { error "figure $id: missing key '$k'" }
    }
    si_of "figure $id" [list [dict get $body value] [dict get $body unit]]
    if {[dict get $body kind] ni {max min equal}} { error "figure $id: kind must be max, min or equal" }
    if {[dict get $body kind] eq "equal" && !([dict exists $body tol] && [string is double -strict [dict get $body tol]])} {
        error "figure $id: kind equal needs a numeric tol"
    }
    foreach c $conditions {
        if {[dict exists $body $c]} {
            dict set body written $c [dict get $body $c]
            dict set body $c [si_of "figure $id: $c" [dict get $body $c]]
        }
    }
    dict for {k v} $body {
        if {$k ni [list value unit kind tol corners temps written {*}$conditions]} { error "figure $id: unknown key '$k'" }
    }
    dict set stmt figures $id $body
}

# Is a table row the statement's figure as written? Its unit and scale, figure (sow), sense (kind),
# band (tol: narrower or equal), every condition written with the figure (equal, SI), and every
# point where the statement holds it (the row may name more). Errors name the row.
proc spec::held {id body} {
    variable stmt
    variable units
    variable conditions
    if {![dict exists $stmt figures $id]} {
        error "row $id: the statement has no figure $id (its figures: [dict keys [dict get $stmt figures]])"
    }
    set f [dict get $stmt figures $id]
    set fu [dict get $f unit]
    if {[dict get $body unit] ne $fu || ![same [dict get $body scale] [dict get $units $fu]]} {
        error "row $id: unit [dict get $body unit] scale [dict get $body scale]: the statement writes\
            this figure in $fu (scale [dict get $units $fu])"
    }
    if {![same [dict get $body sow] [dict get $f value]]} {
        error "row $id: sow [dict get $body sow] is not the statement's figure [dict get $f value] $fu"
    }
    if {[dict get $body kind] ne [dict get $f kind]} {
        error "row $id: kind [dict get $body kind]: the statement's figure is of kind [dict get $f kind]"
    }
    if {[dict get $f kind] eq "equal"} {
        set tol [dict get $body tol]
        if {!($tol > 0) || ($tol > [dict get $f tol] && ![same $tol [dict get $f tol]])} {
            error "row $id: tol $tol is not within the statement's band [dict get $f tol]: an equal\
                row's band is its limit, and may be narrowed, never widened"
        }
    }
    foreach c $conditions {
        if {[dict exists $f $c]} {
            if {![dict exists $body $c]} {
                error "row $id: no $c: the statement writes this figure at $c [dict get $f written $c]"
            }
            set v [dict get $body $c]
            if {![string is double -strict $v] || ![same $v [dict get $f $c]]} {
                error "row $id: $c $v is not the statement's condition, [dict get $f written $c]\
                    ([dict get $f $c] in SI): the benches measure at it, and the figure means nothing at another"
            }
            # the printed text (datasheet, checker) names the condition the row is measured at
            foreach k {param cond} {
                set w [dict get $f written $c]
                if {![regexp "(^|\[^0-9.\])[string map {. \\.} $w]\\M" [dict get $body $k]]} {
                    error "row $id: $k \"[dict get $body $k]\" does not name the statement's $c, $w:\
                        the printed condition would not be the one measured"
                }
            }
        } elseif {[dict exists $body $c]} {
            error "row $id: $c: the statement writes no $c with this figure"
        }
    }
    foreach k {corners temps} what {corner temperature} {
        foreach p [dict get $f $k] {
            if {$p ni [dict get $body $k]} {
                error "row $id: $k {[dict get $body $k]} leave out $what $p, where the statement holds\
                    this figure"
            }
        }
    }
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
    held $id $body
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

# A condition the statement writes with a figure (overdrive: the delay row's 1 mV, at which every
# decision is judged; source_cap: the kickback row's 200 fF), in SI units, from the row carrying it.
proc spec::condition {spec c} {
    dict for {id row} $spec { if {[dict exists $row $c]} { return [dict get $row $c] } }
    error "spec: no row carries the condition $c"
}
