#!/usr/bin/env tclsh
# The specification checker: holds measured figures against spec/comparator.spec.
#
#   tclsh scripts/check_spec.tcl RESULTS [--spec FILE] [--partial] [--unmet FILE [--subset]]
#
# RESULTS holds one record per line ('#' starts a comment); values in SI units:
#   expect   <topology> <corner> <temp> <source>                 a point that must be fully measured
#   <topology> <corner> <temp> <source> <row> <value> [key=value ...]   one measured figure
# topology: ST | DT | DTC | any name of a cell; source: schematic | layout | pex | rcx.
# Every row that applies at a point (its corners and temps) must have a figure there, whether the
# point is declared by `expect` or only appears in a record. A missing figure or a NaN is a FAIL.
# --partial: a point that only appears in records (no `expect`) is judged on the rows it has
# figures for (CI runs only the rows that bind at an extreme corner); expected points stay whole.
# What cannot be a measurement is refused (exit 2, naming file and line): a record at a corner or
# temperature where the table does not name its row, a negative figure of a row with `floor 0`
# (delay, energy, kickback, noise, ...), a set in which no figure was judged.
#
# --unmet FILE: the one list of figures not yet met (spec/unmet.txt; format in that file). A FAIL
# that the list names prints as "UNMET (listed)" and does not fail the set; a FAIL it does not name
# fails; a listed figure that now PASSes fails (stale: take it off the list); a listed figure whose
# measured value moved more than 10 % from the listed one fails (update the list); a listed point
# that the set did not measure fails, unless --subset (a set that holds only part of CI's points,
# e.g. the typical datasheet), where it is reported and not judged.
# Exit: 0 all PASS or listed, 1 any FAIL or missing figure, 2 malformed input or usage.
source [file join [file dirname [file normalize [info script]]] .. spec spec.tcl]

namespace eval check {
    variable sources {schematic layout pex rcx}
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

# The unmet list: one row a figure not yet met, at a point CI measures. Fields (whitespace):
#   cell row source corner temp condition measured unit date issue
# condition: "-" or key=value[,key=value] that the record's notes must carry (e.g. cm=2.5);
# measured: the figure when listed, in the row's display unit (NaN allowed); date: YYYY-MM-DD;
# issue: the number of the issue that works on it, or "none".
# Returns a dict keyed by {cell row source corner temp} -> dict of the fields (and line).
proc check::read_unmet {file spec} {
    variable sources
    if {![file readable $file]} { error "cannot read the unmet list '$file'" }
    set fh [open $file]; set text [read $fh]; close $fh
    set out [dict create]
    foreach {where line} [records $text $file] {
        if {[catch {llength $line} len] || $len != 10} {
            error "$where: expected 'cell row source corner temp condition measured unit date issue', got: $line"
        }
        lassign $line cell row source corner temp cond measured unit date issue
        if {![dict exists $spec $row]} { error "$where: unknown row '$row'" }
        set r [dict get $spec $row]
        if {$source ni $sources} { error "$where: source '$source' is not one of $sources" }
        if {![spec::applies $r $corner $temp]} { error "$where: row '$row' is not specified at $corner/$temp" }
        if {$unit ne [dict get $r unit]} { error "$where: unit '$unit' is not the row's unit '[dict get $r unit]'" }
        if {!([string is double -strict $measured] || [string equal -nocase $measured nan])} {
            error "$where: measured '$measured' is not a number"
        }
        if {![regexp {^\d{4}-\d{2}-\d{2}$} $date]} { error "$where: date '$date' is not YYYY-MM-DD" }
        if {![regexp {^(\d+|none)$} $issue]} { error "$where: issue '$issue' is not a number or 'none'" }
        set conds [dict create]
        if {$cond ne "-"} {
            foreach kv [split $cond ,] {
                if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $kv -> k v]} { error "$where: condition '$kv' is not key=value" }
                dict set conds $k $v
            }
        }
        set key [list $cell $row $source $corner $temp]
        if {[dict exists $out $key]} { error "$where: $key is listed twice" }
        dict set out $key [dict create conds $conds cond $cond measured $measured unit $unit date $date \
            issue $issue where $where]
    }
    return $out
}

# Does a record's note list (key=value ...) carry every key=value of a listed condition?
proc check::cond_holds {conds extras} {
    set have [dict create]
    foreach kv $extras { if {[regexp {^([^=]+)=(.*)$} $kv -> k v]} { dict set have $k $v } }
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
                set now_nan [expr {![string is double -strict $now] || [string match -nocase *nan* $now]}]
                set was_nan [string equal -nocase $was nan]
                if {$why eq ""} {
                    if {$now_nan != $was_nan} {
                        set why "listed as $was, measured [lindex $l 5]: update the list ([dict get $u where])"
                    } elseif {!$now_nan} {
                        set now_d [expr {$now / [dict get $row scale]}]
                        if {abs($now_d - $was) > 0.10 * abs($was)} {
                            set why "listed as $was [dict get $u unit], measured [format %.4g $now_d]: moved more than 10 %, update the list ([dict get $u where])"
                        }
                    }
                }
            }
            if {$why eq ""} {
                lset l 10 "UNMET (listed, issue [dict get $u issue], [dict get $u date])"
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

proc check::print {lines} {
    set head {topology source point row condition measured limit SoW unit margin result note}
    set all [linsert [lmap l $lines {lrange $l 0 11}] 0 $head]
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
    set unmetfile ""
    set partial 0
    set subset 0
    set files {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        switch -- $a {
            --spec - --unmet {
                if {$i + 1 >= [llength $argv] || [string match --* [lindex $argv $i+1]]} {
                    puts stderr "check_spec: $a needs a file"; usage; return 2
                }
                set [expr {$a eq "--spec" ? "specfile" : "unmetfile"}] [lindex $argv [incr i]]
            }
            --partial { set partial 1 }
            --subset { set subset 1 }
            -h - --help { usage; return 0 }
            default {
                if {[string match -* $a]} { puts stderr "check_spec: unknown option $a"; usage; return 2 }
                lappend files $a
            }
        }
    }
    if {[llength $files] != 1} { usage; return 2 }
    if {$subset && $unmetfile eq ""} { puts stderr "check_spec: --subset needs --unmet"; return 2 }
    set file [lindex $files 0]
    if {[catch {spec::read $specfile} spec]} { puts stderr "check_spec: $spec"; return 2 }
    if {![file readable $file]} { puts stderr "check_spec: cannot read results file '$file'"; return 2 }
    set fh [open $file]; set text [read $fh]; close $fh
    if {[catch {parse $text $spec $file} parsed]} { puts stderr "check_spec: malformed: $parsed"; return 2 }
    set unmet [dict create]
    if {$unmetfile ne "" && [catch {read_unmet $unmetfile $spec} unmet]} {
        puts stderr "check_spec: malformed unmet list: $unmet"; return 2
    }
    lassign [judge_all $spec $parsed $partial] lines
    if {[llength $lines] == 0} {
        puts stderr "check_spec: $file: no figure was judged (no record at a point and row of the table)"; return 2
    }
    lassign [apply_unmet $lines $unmet $spec $subset] lines problems
    print $lines
    set n [llength $lines]
    set npass [llength [lsearch -all -index 10 $lines PASS]]
    set nlisted [llength [lsearch -all -glob -index 10 $lines UNMET*]]
    set nfail [expr {$n - $npass - $nlisted}]
    puts "check_spec: $npass of $n figures PASS, $nlisted UNMET (listed), $nfail FAIL"
    foreach l $lines {
        if {[lindex $l 10] eq "FAIL"} {
            puts stderr "check_spec: FAIL row [lindex $l 3] ([lindex $l 0] [lindex $l 1] [lindex $l 2]): measured [lindex $l 5] [lindex $l 8], limit [lindex $l 6]"
        }
    }
    foreach p $problems { puts stderr $p }
    expr {$nfail ? 1 : 0}
}

proc check::usage {} {
    puts stderr "usage: tclsh scripts/check_spec.tcl RESULTS \[--spec FILE\] \[--partial\] \[--unmet FILE \[--subset\]\]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [check::main $argv]
}
