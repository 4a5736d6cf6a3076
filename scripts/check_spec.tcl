#!/usr/bin/env tclsh
# The specification checker: holds measured figures against spec/comparator.spec.
#
#   tclsh scripts/check_spec.tcl RESULTS [--spec FILE] [--partial] [--extremes N] [--conditions] [--mc ci|full] [--unmet FILE [--subset]] [--root DIR]
#   tclsh scripts/check_spec.tcl --gate --unmet FILE [--spec FILE] [--root DIR]     (the release gate)
#
# RESULTS holds one record per line ('#' starts a comment); values in SI units:
#   expect   <topology> <corner> <temp> <source>                 a point that must be fully measured
#   <topology> <corner> <temp> <source> <row> <value> [key=value ...]   one measured figure
# topology: ST | DT | DTC | any name of a cell; source: schematic | layout | pex | rcx.
# Every row that applies at a point (its corners and temps) must have a figure there, whether the
# point is declared by `expect` or only appears in a record. A missing figure or a NaN is a FAIL.
# --partial: a point that only appears in records (no `expect`) is judged on the rows it has
# figures for (CI runs only the rows that bind at an extreme corner); expected points stay whole.
# --extremes N: every row the set measures for a cell and source, where the table names more than
# one corner, must be held at its typical point (the row's first corner, 27 C) and at N or more
# extreme corners (other corners of the row, each counted once whatever its temperatures); a row
# held at fewer fails, named with the corners it was held at (the statement of work: each figure
# at typical and at least two extreme corners).
# --conditions: every record of a row whose bench writes the conditions it measured at (delay, the CM
# range, fclk, energy: dvin=; energy: fclk=; kickback: csrc= and dvin=) must carry them.
# --mc ci|full: every offset record must be taken over the statement's Monte Carlo for that set
# (spec/statement.spec: 40 fixed-seed runs in CI, 500 in make mc-full): n=N seeds=1-N, or the set
# is refused, whatever its figures read.
# What cannot be a measurement is refused (exit 2, naming file and line): a record measured at
# another condition than the table's (a note dvin=, csrc= or fclk= off the table's value), a record at a corner or
# temperature where the table does not name its row, a negative figure of a row with `floor 0`
# (delay, energy, kickback, noise, ...), a set in which no figure was judged.
#
# --unmet FILE: the one list of figures not yet met (spec/unmet.txt; format in that file). A FAIL
# that the list names prints as "UNMET (listed)" and does not fail the set; a FAIL it does not name
# fails; a listed figure that now PASSes fails (stale: take it off the list); a listed figure whose
# measured value moved more than 10 % from the listed one fails (update the list); a listed point
# that the set did not measure fails, unless --subset (a set that holds only part of CI's points,
# e.g. the typical datasheet), where it is reported and not judged. A measured row marked out of
# reach (reach=RECORD) is judged the same way and printed with the best figure of its record; a
# record without its analysis or its three attempts makes the list malformed.
# The list's "notbuilt" rows (parts of the statement of work not built yet) print as
# "NOT BUILT (issue N)" below the figures; one whose probe finds its part (a file that now exists, or
# records of its topology and source in RESULTS) fails: built, still listed, take it off the list.
# --root DIR: where the list's paths resolve (default: this checkout).
# --gate: no results; exit 0 only when every row of the list is a measured miss marked out of reach
# with a complete record (scripts/release.sh), 1 while any other row stands.
# Exit: 0 all PASS or listed, 1 any FAIL or missing figure, 2 malformed input or usage.
source [file join [file dirname [file normalize [info script]]] .. spec spec.tcl]

namespace eval check {
    variable sources {schematic layout pex rcx}
    # the notes in which a bench writes a condition it measured at: each a table value
    # (spec::condition: the delay row's overdrive, the kickback row's source capacitance; the clock)
    variable condition_notes {dvin overdrive csrc source_cap fclk clock}
    # the notes each row's bench writes (--conditions: a record without one of them is refused)
    variable notes_of {delay dvin cm_low dvin cm_high dvin fclk dvin energy {dvin fclk} kickback {csrc dvin}}
    variable need_conditions 0
    # --mc SET: the statement's Monte Carlo runs for the set (spec::mc_runs); the rows a Monte Carlo
    # measures, whose records say the runs they were taken over (n=, seeds=FIRST-LAST)
    variable mc_runs 0
    variable mc_rows {offset}
    # the project root: where the list's paths (probes, out-of-reach records, schematics) resolve
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# The records of a text file: a {where line} pair for each line that is not empty once its '#'
# comment is cut, where = FNAME:LINE (results files and the unmet list share this format).
proc check::records {text fname} {
    set out {}
    set n 0
    foreach line [split $text \n] {
        incr n
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line ne ""} { lappend out "$fname:$n" $line }
    }
    return $out
}

# Parse the results text. Returns a dict: points -> list of {topo corner temp source},
# figures -> dict keyed by "topo corner temp source row" -> {value extras}.
proc check::parse {text spec fname} {
    variable sources
    set points {}
    set expected {}
    set figures [dict create]
    foreach {where line} [records $text $fname] {
        if {[catch {llength $line} len]} { error "$where: not a list of fields: $line" }
        set f [lrange $line 0 end]
        if {[lindex $f 0] eq "expect"} {
            if {$len != 5} { error "$where: 'expect' takes topology corner temp source, got: $line" }
            lassign $f - topo corner temp source
            set extras {}
            set named 0
            dict for {id r} $spec { if {[spec::applies $r $corner $temp]} { set named 1 } }
            if {!$named} { error "$where: no row of the table is specified at $corner/$temp" }
            lappend expected [list $topo $corner $temp $source]
        } else {
            if {$len < 6} { error "$where: expected 'topology corner temp source row value', got: $line" }
            lassign $f topo corner temp source row value
            set extras [lrange $f 6 end]
            if {![dict exists $spec $row]} { error "$where: unknown row '$row'" }
            if {!([string is double -strict $value] || [string equal -nocase $value nan])} {
                error "$where: value '$value' is not a number (write NaN for a failed measurement)"
            }
            set r [dict get $spec $row]
            if {![spec::applies $r $corner $temp]} {
                error "$where: row '$row' is not specified at $corner/$temp (the table names corners\
                    [dict get $r corners], temperatures [dict get $r temps]): not a measurement of this table"
            }
            if {[dict exists $r floor] && [string is double -strict $value] && $value < [dict get $r floor]} {
                error "$where: $row $value is below [dict get $r floor]: a $row cannot be negative, this is not a measurement"
            }
            foreach kv $extras {
                if {![regexp {^[A-Za-z_][A-Za-z0-9_]*=\S+$} $kv]} { error "$where: '$kv' is not key=value" }
            }
            conditions_held $spec $row $extras $where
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

# A record's notes (key=value ...) as a dict.
proc check::notes {extras} {
    set d [dict create]
    foreach kv $extras { if {[regexp {^([^=]+)=(.*)$} $kv -> k v]} { dict set d $k $v } }
    return $d
}

# A number as a bench writes it: SI, or with a SPICE scale suffix (1m, 200f, 20meg); "" if neither.
proc check::spice_number {s} {
    if {[string is double -strict $s]} { return $s }
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])$} $s -> v u]} { return "" }
    expr {$v * [dict get {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9} [string tolower $u]]}
}

# The table's value of a condition a bench writes in its notes (see condition_notes).
proc check::condition_of {spec what} {
    switch $what {
        clock   { spec::limit_si [dict get $spec fclk] }
        default { spec::condition $spec $what }
    }
}

# A record measured at another condition than the table's is not a measurement of this table: a
# note dvin= (the overdrive of its decisions), csrc= (the kickback source) or fclk= (the clock) must
# hold the table's value. With --conditions, every record of a row whose bench writes them must
# carry them (notes_of), so that a bench that drops or moves a condition cannot pass unseen.
proc check::conditions_held {spec row extras where} {
    variable condition_notes
    variable notes_of
    variable need_conditions
    variable mc_runs
    variable mc_rows
    set notes [notes $extras]
    # --mc: a Monte Carlo figure is the statement's only over its fixed seeds, whatever it reads
    if {$mc_runs && $row in $mc_rows} {
        if {![dict exists $notes n] || ![dict exists $notes seeds]} {
            error "$where: $row record without n= and seeds=: the runs it was taken over (--mc)"
        }
        set n [dict get $notes n]; set seeds [dict get $notes seeds]
        if {$n ne $mc_runs || $seeds ne "1-$mc_runs"} {
            error "$where: $row over n=$n seeds=$seeds: the statement's Monte Carlo for this set is\
                $mc_runs fixed-seed runs (seeds 1-$mc_runs): not a measurement of this set"
        }
    }
    dict for {note what} $condition_notes {
        if {![dict exists $notes $note]} {
            if {$need_conditions && [dict exists $notes_of $row] && $note in [dict get $notes_of $row]} {
                error "$where: $row record without $note=: its bench writes the $what it measured at (--conditions)"
            }
            continue
        }
        set v [spice_number [dict get $notes $note]]
        set want [condition_of $spec $what]
        if {$v eq "" || ![spec::same $v $want]} {
            error "$where: $row measured at $note=[dict get $notes $note], the table's $what is [format %g $want]:\
                not a measurement of this table"
        }
    }
}

# Format an SI value in a row's display unit.
proc check::show {row si} {
    if {[spec::isnan $si]} { return $si }
    format %.4g [expr {$si / [dict get $row scale]}]
}

# Judge every applicable row at every point. Returns {lines}: one list a figure, its first 12 fields
# printed, then the point key {topo row source corner temp} and the SI value.
proc check::judge_all {spec parsed {partial 0}} {
    set out {}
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
                lassign {FAIL {} missing {} {}} status margin measured extras value
            }
            set sign [dict get {max <= min >= equal ==} [dict get $row kind]]
            lappend out [list $topo $source "$corner/${temp}C" $id [dict get $row cond] \
                $measured "$sign [dict get $row limit]" [dict get $row sow] [dict get $row unit] \
                [expr {$margin eq "" ? "-" : [format %+.1f%% $margin]}] $status [join $extras] \
                [list $topo $id $source $corner $temp] $value]
        }
        # figures that no row applies to at this point are reported, not judged
    }
    list $out
}

# The rows a set holds at too few corners (--extremes N). LINES are judge_all's; a figure counts
# where it was measured (a NaN counts: it was run and judged), not where it is only missing.
# Returns one message per row, cell and source held at fewer than N extreme corners or not at its
# typical point.
proc check::coverage {spec lines n} {
    set held [dict create]
    foreach l $lines {
        if {[lindex $l 5] eq "missing"} continue
        lassign [lindex $l 12] topo id source corner temp
        dict lappend held [list $topo $source $id] [list $corner $temp]
    }
    set out {}
    foreach key [lsort [dict keys $held]] {
        lassign $key topo source id
        set row [dict get $spec $id]
        set corners [dict get $row corners]
        if {[llength $corners] < 2} continue
        set typ [list [lindex $corners 0] 27]
        set pts [dict get $held $key]
        set ext {}
        foreach p $pts {
            if {[lindex $p 0] ne [lindex $typ 0] && [lindex $p 0] ni $ext} { lappend ext [lindex $p 0] }
        }
        set at [join [lmap p [lsort -unique $pts] {join $p /}] ", "]
        if {$typ ni $pts} {
            lappend out "check_spec: FAIL coverage: row $id of $topo $source is not held at its typical point [join $typ /]C (held at $at)"
        }
        if {[llength $ext] < $n} {
            lappend out "check_spec: FAIL coverage: row $id of $topo $source is held at [llength $ext] extreme corner[expr {[llength $ext] == 1 ? "" : "s"}], the set must hold $n (held at $at)"
        }
    }
    return $out
}

# The unmet list (spec/unmet.txt): the one list of what is not met or not built. Two kinds of row
# (whitespace-separated fields; '#' starts a comment):
#   cell row source corner temp condition measured unit date issue [reach=RECORD]
#       a measured figure not yet met. condition: "-" or key=value[,key=value] that the record's
#       notes must carry (e.g. cm=2.5); measured: the figure when listed, in the row's display unit
#       (NaN allowed); date: YYYY-MM-DD; issue: the number of the issue that works on it, or "none";
#       reach=RECORD (optional): the row is out of reach, RECORD (docs/....md) holds its analysis and
#       three attempts (check::reach_record gives the structure it must have).
#   notbuilt ITEM PROBE ISSUE WHAT...
#       a part of the statement of work not built yet. ITEM: a short id (a-z 0-9 . _ -); PROBE: how CI
#       sees that it now exists, file:PATH (a file under the project root; a glob pattern may stand
#       for a name the issue chooses) or record:TOPO/SOURCE (the results set holds a record of that
#       topology and source); ISSUE: the issue that builds it, or "none"; WHAT: the rest of the line.
#   band ...   a point where the sizer misses its band with ngspice (check::read_band)
#   fault ...  a row of a planted fault that is not caught (check::read_fault)
#   second ... a reported figure its second measure does not bear out (check::read_second)
# The first words "notbuilt", "band", "fault" and "second" are reserved: no cell is named so.
# Returns a dict: measured -> {cell row source corner temp} -> dict of the fields (and where, reach,
# best); notbuilt -> ITEM -> dict {probe kind target issue what where}; band, fault and second ->
# their rows (check::read_band, check::read_fault, check::read_second). Paths resolve under ROOT
# (default: this checkout).
proc check::read_list {file spec {rootdir ""}} {
    variable sources
    variable root
    if {$rootdir eq ""} { set rootdir $root }
    if {![file readable $file]} { error "cannot read the unmet list '$file'" }
    set fh [open $file]; set text [read $fh]; close $fh
    set out [dict create]
    set nb [dict create]
    set band [dict create]
    set fault [dict create]
    set second [dict create]
    foreach {where line} [records $text $file] {
        switch -- [lindex [split $line] 0] {
            notbuilt { dict set nb {*}[read_notbuilt $where $line $nb]; continue }
            band     { dict set band {*}[read_band $where $line $band]; continue }
            fault    { dict set fault {*}[read_fault $where $line $fault $spec]; continue }
            second   { dict set second {*}[read_second $where $line $second $spec]; continue }
        }
        if {[catch {llength $line} len] || ($len != 10 && $len != 11)} {
            error "$where: expected 'cell row source corner temp condition measured unit date issue \[reach=RECORD\]'\
                or 'notbuilt ITEM PROBE ISSUE WHAT', got: $line"
        }
        lassign $line cell row source corner temp cond measured unit date issue reach
        if {$source ni $sources} { error "$where: source '$source' is not one of $sources" }
        set r [listed_figure $where $spec $row $corner $temp $measured $unit $date $issue]
        set conds [dict create]
        if {$cond ne "-"} {
            foreach kv [split $cond ,] {
                if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $kv -> k v]} { error "$where: condition '$kv' is not key=value" }
                dict set conds $k $v
            }
        }
        set best {}
        if {$len == 11} {
            if {![regexp {^reach=(docs/\S+\.md)$} $reach -> reach] || ".." in [file split $reach]} {
                error "$where: 11th field '$reach' is not reach=docs/....md (the out-of-reach record)"
            }
            if {[catch {reach_record $reach $rootdir $row $r} best]} {
                error "$where: marked out of reach, but its record $best"
            }
        } else { set reach "" }
        set key [list $cell $row $source $corner $temp]
        if {[dict exists $out $key]} { error "$where: $key is listed twice" }
        dict set out $key [dict create conds $conds cond $cond measured $measured unit $unit date $date \
            issue $issue where $where reach $reach best $best]
    }
    dict create measured $out notbuilt $nb band $band fault $fault second $second
}

# The fields a listed figure shares (a measured miss, a fault row): the row, its point, the figure
# in the row's unit, the date and the issue, checked; returns the spec row.
proc check::listed_figure {where spec row corner temp measured unit date issue} {
    if {![dict exists $spec $row]} { error "$where: unknown row '$row'" }
    set r [dict get $spec $row]
    if {![spec::applies $r $corner $temp]} { error "$where: row '$row' is not specified at $corner/$temp" }
    if {$unit ne [dict get $r unit]} { error "$where: unit '$unit' is not the row's unit '[dict get $r unit]'" }
    if {!([string is double -strict $measured] || [string equal -nocase $measured nan])} {
        error "$where: measured '$measured' is not a number"
    }
    if {![regexp {^\d{4}-\d{2}-\d{2}$} $date]} { error "$where: date '$date' is not YYYY-MM-DD" }
    if {![regexp {^(\d+|none)$} $issue]} { error "$where: issue '$issue' is not a number or 'none'" }
    return $r
}

# One fault row: a row of a planted fault (tests/cases/faults/NAME.fault, the statement of work's
# acceptance) that the fault's run does not catch (scripts/fault_judge.tcl holds it against
# make sim-faults' verdicts). Fields:
#   fault NAME EXPECT CORNER TEMP MEASURED UNIT DATE ISSUE
# EXPECT: the fault file's ROW or ROW@KEY; MEASURED: the faulted figure when listed, in the row's unit
# (NaN allowed). Returns {key fields}, key {NAME EXPECT}.
proc check::read_fault {where line seen spec} {
    if {[catch {llength $line} len] || $len != 9} {
        error "$where: expected 'fault NAME EXPECT CORNER TEMP MEASURED UNIT DATE ISSUE', got: $line"
    }
    lassign $line - name expect corner temp measured unit date issue
    if {![regexp {^[a-z0-9][a-z0-9_.-]*$} $name]} { error "$where: fault '$name' is not a fault file's name (a-z 0-9 . _ -)" }
    listed_figure $where $spec [lindex [split $expect @] 0] $corner $temp $measured $unit $date $issue
    set key [list $name $expect]
    if {[dict exists $seen $key]} { error "$where: fault $name's $expect is listed twice" }
    list $key [dict create corner $corner temp $temp measured $measured unit $unit date $date issue $issue where $where]
}

# One band row: a point where the sizer's prediction misses the agreement band with ngspice (the
# statement of work's acceptance: "the tool's predicted delay and noise agree with ngspice within a
# stated band"; scripts/band_check.tcl holds it against make band-ci's points). Fields:
#   band TOPO QUANTITY CORNER TEMP CM ERROR DATE ISSUE
# QUANTITY delay|noise; CM in V; ERROR the prediction's error in % when listed (NaN: ngspice had no
# figure there, no decision). Returns {key fields}, key {TOPO QUANTITY CORNER TEMP CM}.
proc check::read_band {where line seen} {
    if {[catch {llength $line} len] || $len != 9} {
        error "$where: expected 'band TOPO QUANTITY CORNER TEMP CM ERROR DATE ISSUE', got: $line"
    }
    lassign $line - topo q corner temp cm err date issue
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $topo]} { error "$where: bad topology '$topo'" }
    if {$q ni {delay noise}} { error "$where: quantity '$q' is not delay or noise" }
    if {![string is double -strict $temp]} { error "$where: temperature '$temp' is not a number" }
    if {[spec::isnan $cm]} { error "$where: CM '$cm' is not a number" }
    if {!([string is double -strict $err] || [string equal -nocase $err nan])} { error "$where: error '$err' is not a number or NaN" }
    if {![regexp {^\d{4}-\d{2}-\d{2}$} $date]} { error "$where: date '$date' is not YYYY-MM-DD" }
    if {![regexp {^(\d+|none)$} $issue]} { error "$where: issue '$issue' is not a number or 'none'" }
    set key [list $topo $q $corner $temp [format %.4g $cm]]
    if {[dict exists $seen $key]} { error "$where: band point $key is listed twice" }
    list $key [dict create error $err date $date issue $issue where $where]
}

# One second row: a reported figure that its second measure (scripts/second_check.tcl: the same
# figure measured another way) does not bear out within the row's band. Fields:
#   second TOPO ROW SOURCE CORNER TEMP METHOD ERROR DATE ISSUE
# ERROR: the reported figure's deviation from the second measure in % when listed, NaN where one of
# the two has no figure. Returns {KEY fields}, KEY = {TOPO ROW SOURCE CORNER TEMP METHOD}.
proc check::read_second {where line seen spec} {
    variable sources
    if {[catch {llength $line} len] || $len != 10} {
        error "$where: expected 'second TOPO ROW SOURCE CORNER TEMP METHOD ERROR DATE ISSUE', got: $line"
    }
    lassign $line - topo row source corner temp method err date issue
    if {![regexp {^[A-Za-z][A-Za-z0-9_.]*$} $topo]} { error "$where: bad topology '$topo'" }
    if {![dict exists $spec $row]} { error "$where: unknown row '$row'" }
    if {$source ni $sources} { error "$where: source '$source' is not one of $sources" }
    if {![spec::applies [dict get $spec $row] $corner $temp]} { error "$where: row '$row' is not specified at $corner/$temp" }
    if {![regexp {^[a-z][a-z0-9_]*$} $method]} { error "$where: method '$method' is not a word" }
    if {!([string is double -strict $err] || [string equal -nocase $err nan])} { error "$where: error '$err' is not a number or NaN" }
    if {![regexp {^\d{4}-\d{2}-\d{2}$} $date]} { error "$where: date '$date' is not YYYY-MM-DD" }
    if {![regexp {^(\d+|none)$} $issue]} { error "$where: issue '$issue' is not a number or 'none'" }
    set key [list $topo $row $source $corner $temp $method]
    if {[dict exists $seen $key]} { error "$where: second measure $key is listed twice" }
    list $key [dict create error $err date $date issue $issue where $where]
}

# The measured rows of the unmet list (check::read_list's "measured" dict): what the sizer and the
# status table read; the not-built rows are validated all the same.
proc check::read_unmet {file spec {root ""}} {
    dict get [read_list $file $spec $root] measured
}

# One not-built row, checked. Returns {ITEM fields}.
proc check::read_notbuilt {where line seen} {
    variable sources
    if {![regexp {^notbuilt\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S.*)$} $line -> item probe issue what]} {
        error "$where: expected 'notbuilt ITEM PROBE ISSUE WHAT', got: $line"
    }
    if {![regexp {^[a-z0-9][a-z0-9_.-]*$} $item]} { error "$where: item '$item' is not a short id (a-z 0-9 . _ -)" }
    if {[regexp {^file:(.+)$} $probe -> target]} {
        set kind file
        # a path inside the project: relative, no way out of it
        if {[file pathtype $target] ne "relative" || [string match ~* $target] || ".." in [file split $target]} {
            error "$where: probe '$probe' is not a path inside the project (relative, no '..')"
        }
    } elseif {[regexp {^record:([A-Za-z][A-Za-z0-9_]*)/(\S+)$} $probe -> topo src]} {
        set kind record
        if {$src ni $sources} { error "$where: probe '$probe': source '$src' is not one of $sources" }
        set target [list $topo $src]
    } else {
        error "$where: probe '$probe' is not file:PATH or record:TOPO/SOURCE"
    }
    if {![regexp {^(\d+|none)$} $issue]} { error "$where: issue '$issue' is not a number or 'none'" }
    if {[dict exists $seen $item]} { error "$where: item '$item' is listed twice" }
    list $item [dict create probe $probe kind $kind target $target issue $issue what $what where $where]
}

# An out-of-reach record (Markdown, under the project root), for the row `id` (spec row r). It must hold:
#   Row: <id>                          the row it is for
#   ## Analysis                        the physical bound, with a line
#   Bound: <number> <unit> ...         (in the row's unit)
#   ## Attempt 1 / ## Attempt 2 / ## Attempt 3   (more may follow), each a different circuit with
#   Schematic: <path>                  an xschem schematic that exists in the project
#   Best figure: <number> <unit> ...   its best measured figure, in the row's unit
# Returns {best attempt}: the best figure of the attempts (least for a max row, greatest for a min
# row, closest for an equal row) and its attempt's number; errors name what is missing.
proc check::reach_record {path root id r} {
    set f [file join $root $path]
    if {![file readable $f]} { return -code error "$path does not exist" }
    set fh [open $f]; set text [read $fh]; close $fh
    set unit [dict get $r unit]
    set num {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
    set sec ""
    set secs [dict create]
    set rowname ""
    foreach line [split $text \n] {
        if {[regexp {^##\s+(.*\S)\s*$} $line -> h]} { set sec $h; dict set secs $sec {}; continue }
        if {$sec eq "" && [regexp {^Row:\s*(\S+)\s*$} $line -> rn]} { set rowname $rn }
        if {$sec ne ""} { dict lappend secs $sec $line }
    }
    if {$rowname ne $id} {
        return -code error "$path: its 'Row:' line [expr {$rowname eq "" ? "is missing" : "names '$rowname'"}], not '$id'"
    }
    if {![dict exists $secs Analysis]} { return -code error "$path has no '## Analysis' section" }
    if {![regexp -line "^Bound:.*($num)\\s*[quote_re $unit]\\y" [join [dict get $secs Analysis] \n]]} {
        return -code error "$path: its Analysis gives no 'Bound:' line with a figure in $unit"
    }
    set best ""; set besti ""; set schs {}
    set sign [dict get $r kind]
    for {set i 1} {$i <= 3 || [dict exists $secs "Attempt $i"]} {incr i} {
        if {![dict exists $secs "Attempt $i"]} { return -code error "$path has no '## Attempt $i' section (three attempts are required)" }
        set body [join [dict get $secs "Attempt $i"] \n]
        if {![regexp -line {^Schematic:\s*(\S+)\s*$} $body -> sch]} { return -code error "$path: Attempt $i names no 'Schematic:'" }
        set sf [file join $root $sch]
        if {[file pathtype $sch] ne "relative" || ".." in [file split $sch] || ![file isfile $sf]} {
            return -code error "$path: Attempt $i's schematic $sch does not exist in the project"
        }
        set fh [open $sf]; set head [gets $fh]; close $fh
        if {![string match "v \{xschem*" $head]} { return -code error "$path: Attempt $i's $sch is not an xschem schematic" }
        if {$sch in $schs} { return -code error "$path: Attempt $i's $sch is the schematic of an earlier attempt (each attempt is a different circuit)" }
        lappend schs $sch
        if {![regexp -line "^Best figure:\\s*($num)\\s*[quote_re $unit]\\y" $body -> v]} {
            return -code error "$path: Attempt $i gives no 'Best figure:' in $unit"
        }
        set lim [dict get $r limit]
        if {$best eq ""} {
            set take 1
        } else {
            switch -- $sign {
                max { set take [expr {$v < $best}] }
                min { set take [expr {$v > $best}] }
                default { set take [expr {abs($v - $lim) < abs($best - $lim)}] }
            }
        }
        if {$take} { set best $v; set besti $i }
    }
    list $best $besti
}

proc check::quote_re {s} { regsub -all {[][\\^$.|?*+(){}]} $s {\\&} }

# Has a listed figure moved from the one measured now (both in the same unit)? "nan" when one is a
# number and the other NaN, "moved" when they differ by more than 10 % of the listed one, else "".
proc check::listed_moved {was now} {
    set was_nan [spec::isnan $was]
    if {$was_nan != [spec::isnan $now]} { return nan }
    if {!$was_nan && abs($now - $was) > 0.10 * abs($was)} { return moved }
    return ""
}

# Does a record's note list (key=value ...) carry every key=value of a listed condition?
proc check::cond_holds {conds extras} {
    set have [notes $extras]
    dict for {k v} $conds {
        if {![dict exists $have $k]} { return "the record has no $k" }
        set h [dict get $have $k]
        if {[string is double -strict $v] && [string is double -strict $h]} {
            if {abs($v - $h) > 1e-6 * max(abs($v), 1e-12)} { return "measured at $k=$h" }
        } elseif {$v ne $h} { return "measured at $k=$h" }
    }
    return ""
}

# A listed point's name in messages: "row (cell source corner/tempC)".
proc check::point_name {key} {
    lassign $key cell id source corner temp
    return "$id ($cell $source $corner/${temp}C)"
}

# Apply the unmet list to the judged lines. Returns {lines problems}: a listed FAIL becomes
# "UNMET (listed)"; the problems are lines for the listed rows that are stale, drifted or unmeasured.
proc check::apply_unmet {lines unmet spec subset} {
    set seen [dict create]
    set out {}
    set problems {}
    foreach l $lines {
        set key [lindex $l 12]
        if {[dict exists $unmet $key]} {
            dict set seen $key 1
            set u [dict get $unmet $key]
            set row [dict get $spec [lindex $key 1]]
            set status [lindex $l 10]
            set why ""
            set tag "FAIL (not as listed)"
            if {$status eq "PASS"} {
                set why "now PASSes (stale): take it off the list ([dict get $u where])"
                set tag "FAIL (stale listing)"
            } elseif {[lindex $l 5] eq "missing"} {
                set why "not measured in this set ([dict get $u where])"
                set tag "FAIL (listed, not measured)"
            } else {
                set why [cond_holds [dict get $u conds] [lindex $l 11]]
                if {$why ne ""} { set why "listed at [dict get $u cond], but $why ([dict get $u where])" }
                set now [lindex $l 13]
                set was [dict get $u measured]
                # (expr cannot return NaN: the NaN stays a string)
                set now_d NaN
                if {![spec::isnan $now]} { set now_d [expr {$now / [dict get $row scale]}] }
                if {$why eq ""} {
                    switch -- [listed_moved $was $now_d] {
                        nan { set why "listed as $was, measured [lindex $l 5]: update the list ([dict get $u where])" }
                        moved { set why "listed as $was [dict get $u unit], measured [format %.4g $now_d]: moved more than 10 %, update the list ([dict get $u where])" }
                    }
                }
            }
            if {$why eq ""} {
                if {[dict get $u reach] ne ""} {
                    # out of reach: still unmet, printed with the best figure its attempts reached
                    lset l 10 "UNMET (listed, out of reach, best [lindex [dict get $u best] 0] [dict get $u unit];\
                        issue [dict get $u issue], [dict get $u date])"
                } else {
                    lset l 10 "UNMET (listed, issue [dict get $u issue], [dict get $u date])"
                }
            } else {
                lset l 10 $tag
                lappend problems "check_spec: listed row [point_name $key] $why"
            }
        }
        lappend out $l
    }
    set elsewhere {}
    dict for {key u} $unmet {
        if {[dict exists $seen $key]} continue
        if {$subset} {
            lappend elsewhere [point_name $key]
            continue
        }
        lassign $key cell id source corner temp
        set row [dict get $spec $id]
        set sign [dict get {max <= min >= equal ==} [dict get $row kind]]
        lappend out [list $cell $source "$corner/${temp}C" $id [dict get $row cond] missing \
            "$sign [dict get $row limit]" [dict get $row sow] [dict get $row unit] - "FAIL (listed, not measured)" "" $key ""]
        lappend problems "check_spec: listed row [point_name $key] was not measured: nothing leaves CI by not being run ([dict get $u where])"
    }
    if {[llength $elsewhere]} {
        lappend problems "check_spec: note: [llength $elsewhere] listed rows are not part of this set: [join $elsewhere {; }]"
    }
    list $out $problems
}

# Print a table: a header and rows of columns, each padded to its widest cell.
proc check::table {head rows {indent ""}} {
    set all [linsert $rows 0 $head]
    set w [lmap c $head {expr 0}]
    foreach l $all {
        set i 0
        foreach c $l { lset w $i [expr {max([lindex $w $i], [string length $c])}]; incr i }
    }
    foreach l $all {
        set s $indent
        foreach c $l wi $w { append s [format "%-*s  " $wi $c] }
        puts [string trimright $s]
    }
}

proc check::print {lines} {
    table {topology source point row condition measured limit SoW unit margin result note} \
        [lmap l $lines {lrange $l 0 11}]
}

# Does a not-built row's probe find its part? Returns what it found, or "". A record probe needs a
# results set (parsed; "" when there is none).
proc check::probe {nb root parsed} {
    if {[dict get $nb kind] eq "file"} {
        set hits [glob -nocomplain -directory $root -- [dict get $nb target]]
        if {[llength $hits]} {
            set n [string length [file normalize $root]/]
            return "[join [lmap h [lsort $hits] {string range [file normalize $h] $n end}] {, }] exists"
        }
        return ""
    }
    if {$parsed eq ""} { return "" }
    lassign [dict get $nb target] topo src
    foreach pt [lsort -dictionary [dict get $parsed points]] {
        lassign $pt t corner temp s
        if {$t eq $topo && $s eq $src} { return "the results set holds $topo $src records ($corner/${temp}C)" }
    }
    return ""
}

# The not-built rows against what exists. Returns {rows problems}: rows {item probe result what},
# result "NOT BUILT (issue N)" or "FAIL (built, still listed)"; a problem line per part found.
proc check::judge_notbuilt {nbs root parsed} {
    set rows {}
    set problems {}
    dict for {item nb} $nbs {
        set found [probe $nb $root $parsed]
        if {$found eq ""} {
            set res "NOT BUILT (issue [dict get $nb issue])"
        } else {
            set res "FAIL (built, still listed)"
            lappend problems "check_spec: not-built item $item (issue [dict get $nb issue]) is built, still listed:\
                take it off the list ([dict get $nb where]): [dict get $nb probe]: $found"
        }
        lappend rows [list $item [dict get $nb probe] $res [dict get $nb what]]
    }
    list $rows $problems
}

# The release gate on the unmet list: a row may stand at a release only when it is a measured miss
# marked out of reach (read_list has checked its record: analysis and three attempts). Prints one
# line a row; returns 0 when no row blocks, 1 otherwise.
proc check::gate {list file} {
    set block 0
    set reach 0
    dict for {key u} [dict get $list measured] {
        lassign $key cell id source corner temp
        set name "$cell $id $source $corner $temp"
        if {[dict get $u reach] ne ""} {
            incr reach
            puts "gate: may stand, out of reach: $name (measured [dict get $u measured] [dict get $u unit],\
                best [lindex [dict get $u best] 0] [dict get $u unit] in attempt [lindex [dict get $u best] 1];\
                record [dict get $u reach]) ([dict get $u where])"
        } else {
            incr block
            puts "gate: blocks: $name, measured [dict get $u measured] [dict get $u unit], not met and not\
                recorded out of reach (issue [dict get $u issue]) ([dict get $u where])"
        }
    }
    dict for {item nb} [dict get $list notbuilt] {
        incr block
        puts "gate: blocks: not built: $item, [dict get $nb what] (issue [dict get $nb issue]) ([dict get $nb where])"
    }
    dict for {key b} [dict get $list band] {
        incr block
        puts "gate: blocks: band: the sizer's [lindex $key 1] of [lindex $key 0] at [lindex $key 2]/[lindex $key 3]C,\
            CM [lindex $key 4] V misses its band ([dict get $b error] %) (issue [dict get $b issue]) ([dict get $b where])"
    }
    dict for {key b} [dict get $list second] {
        incr block
        puts "gate: blocks: second: [lrange $key 0 2] at [lindex $key 3]/[lindex $key 4]C is not borne out by its\
            second measure ([lindex $key 5]: [dict get $b error] %) (issue [dict get $b issue]) ([dict get $b where])"
    }
    dict for {key f} [dict get $list fault] {
        incr block
        puts "gate: blocks: fault: the planted fault [lindex $key 0] is not caught on [lindex $key 1] at\
            [dict get $f corner]/[dict get $f temp]C (faulted [dict get $f measured] [dict get $f unit]) (issue [dict get $f issue]) ([dict get $f where])"
    }
    puts "gate: $file: $block row(s) block a release, $reach stand out of reach with their records"
    expr {$block ? 1 : 0}
}

proc check::main {argv} {
    variable root
    set specfile ""
    set unmetfile ""
    set rootdir $root
    set partial 0
    set subset 0
    set gate 0
    set extremes 0
    set files {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        switch -- $a {
            --spec - --unmet - --root {
                if {$i + 1 >= [llength $argv] || [string match --* [lindex $argv $i+1]]} {
                    puts stderr "check_spec: $a needs a [expr {$a eq "--root" ? "folder" : "file"}]"; usage; return 2
                }
                set [dict get {--spec specfile --unmet unmetfile --root rootdir} $a] [lindex $argv [incr i]]
            }
            --partial { set partial 1 }
            --extremes {
                set n [lindex $argv [incr i]]
                if {![string is integer -strict $n] || $n < 1} { puts stderr "check_spec: --extremes needs a count of 1 or more"; usage; return 2 }
                set extremes $n
            }
            --subset { set subset 1 }
            --conditions { variable need_conditions; set need_conditions 1 }
            --mc {
                set m [lindex $argv [incr i]]
                if {[catch {spec::mc_runs $m} n]} { puts stderr "check_spec: --mc ci|full: $n"; usage; return 2 }
                variable mc_runs; set mc_runs $n
            }
            --gate { set gate 1 }
            -h - --help { usage; return 0 }
            default {
                if {[string match -* $a]} { puts stderr "check_spec: unknown option $a"; usage; return 2 }
                lappend files $a
            }
        }
    }
    if {![file isdirectory $rootdir]} { puts stderr "check_spec: --root $rootdir is not a folder"; return 2 }
    if {$gate} {
        if {$unmetfile eq "" || [llength $files]} { puts stderr "check_spec: --gate takes --unmet FILE and no results"; usage; return 2 }
        if {[catch {spec::read $specfile} spec]} { puts stderr "check_spec: $spec"; return 2 }
        if {[catch {read_list $unmetfile $spec $rootdir} list]} { puts stderr "check_spec: malformed unmet list: $list"; return 2 }
        return [gate $list $unmetfile]
    }
    if {[llength $files] != 1} { usage; return 2 }
    if {$subset && $unmetfile eq ""} { puts stderr "check_spec: --subset needs --unmet"; return 2 }
    set file [lindex $files 0]
    if {[catch {spec::read $specfile} spec]} { puts stderr "check_spec: $spec"; return 2 }
    if {![file readable $file]} { puts stderr "check_spec: cannot read results file '$file'"; return 2 }
    set fh [open $file]; set text [read $fh]; close $fh
    if {[catch {parse $text $spec $file} parsed]} { puts stderr "check_spec: malformed: $parsed"; return 2 }
    set list [dict create measured {} notbuilt {}]
    if {$unmetfile ne "" && [catch {read_list $unmetfile $spec $rootdir} list]} {
        puts stderr "check_spec: malformed unmet list: $list"; return 2
    }
    lassign [judge_all $spec $parsed $partial] lines
    if {[llength $lines] == 0} {
        puts stderr "check_spec: $file: no figure was judged (no record at a point and row of the table)"; return 2
    }
    lassign [apply_unmet $lines [dict get $list measured] $spec $subset] lines problems
    lassign [judge_notbuilt [dict get $list notbuilt] $rootdir $parsed] nbrows nbproblems
    set uncovered {}
    if {$extremes} { set uncovered [coverage $spec $lines $extremes] }
    print $lines
    if {[llength $nbrows]} {
        puts "not built: the statement of work's parts that [file tail $unmetfile] lists as not built yet"
        table {item probe result what} $nbrows "  "
    }
    set n [llength $lines]
    set npass [llength [lsearch -all -index 10 $lines PASS]]
    set nlisted [llength [lsearch -all -glob -index 10 $lines UNMET*]]
    set nbuilt [llength $nbproblems]
    # FAIL counts the failing figures and the listed parts found built (one verdict for CI to count)
    # ... and each row held at too few corners (--extremes)
    set nfail [expr {$n - $npass - $nlisted + $nbuilt + [llength $uncovered]}]
    if {[llength $nbrows]} {
        puts "check_spec: [expr {[llength $nbrows] - $nbuilt}] parts not built (listed), $nbuilt FAIL (built, still listed)"
    }
    puts "check_spec: $npass of $n figures PASS, $nlisted UNMET (listed), $nfail FAIL"
    foreach l $lines {
        if {[lindex $l 10] eq "FAIL"} {
            puts stderr "check_spec: FAIL row [lindex $l 3] ([lindex $l 0] [lindex $l 1] [lindex $l 2]): measured [lindex $l 5] [lindex $l 8], limit [lindex $l 6]"
        }
    }
    foreach p [concat $problems $nbproblems $uncovered] { puts stderr $p }
    expr {$nfail ? 1 : 0}
}

proc check::usage {} {
    puts stderr "usage: tclsh scripts/check_spec.tcl RESULTS \[--spec FILE\] \[--partial\] \[--extremes N\] \[--conditions\] \[--mc ci|full\] \[--unmet FILE \[--subset\]\] \[--root DIR\]"
    puts stderr "       tclsh scripts/check_spec.tcl --gate --unmet FILE \[--spec FILE\] \[--root DIR\]   (the release gate)"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [check::main $argv]
}
