#!/usr/bin/env tclsh
# Every reported figure against a second measure of it, made another way (README, "Second
# measures"): the layout's area read by KLayout from the GDS Magic writes, the schematic's area
# estimate recomputed from the netlisted devices and set beside the drawn layout, the noise beside
# the bench's own .noise figure, and delay, fclk, the CM range, energy, supply, kickback and offset
# beside independent ngspice decks (bench/tb_second_*.sp).
#   tclsh scripts/second_check.tcl --unmet LIST --first FILE [--first FILE ...] SECOND_FILE ...
# --first FILE: reported figures, the checker's record format (TOPO CORNER TEMP SOURCE ROW VALUE
#   [key=value ...]; `expect` lines are skipped); several files may report the same figure (the set
#   CI judges, the generator's and the status table's area), and each is held.
# SECOND_FILE: second measures, the same format with a note method=METHOD.
# A reported figure passes when every second measure of its point (topology, corner, temperature,
# source) and row lies within the method's band of it: error = (reported / second - 1) in %,
# inside [lo, hi] (the bands below); both NaN (neither has a figure) agree; one NaN does not. It fails
# when no second measure exists for it, or one lies outside its band. A second measure with no
# reported figure at its point fails (it holds nothing). A disagreement that LIST names (a `second`
# row) is UNMET (listed); a listed one now inside its band fails (stale), as does a listed error that
# moved more than 10 % of itself (or between a number and NaN), and a listed one not compared.
# Prints one verdict line a comparison and "second_check: N PASS, M UNMET (listed), K FAIL"; exit 0
# when K is 0, 1 otherwise, 2 on malformed input or usage.
source [file join [file dirname [file normalize [info script]]] check_spec.tcl]

namespace eval second {
    # method -> row -> {lo hi} in % of the second measure. Each band is wide enough for the two
    # methods' measured disagreement and narrow enough that a factor of 2 either way, or a unit
    # slip, falls outside it wherever in the band the true error sits: the band rule
    # `hi < 100 + 2 lo` (the ends' ratio (100 + hi) / (100 + lo) under 2; tests/second.test holds
    # every band to it, and the rule to the factor of 2).
    # deck: the ngspice decks bench/tb_second_*.sp; measured disagreement over CI's points
    # (docs/second-measures.md): delay 0.02 %, energy 0.17 %, kickback 0.12 %, offset 2.0 %, supply
    # 0, fclk and the CM range's ends none; the bands leave room for the time step (offset: for the
    # first bench's per-seed error, up to 0.29 mV) and catch a min for a max (delay 0.94 against
    # 3.85 ns over the CMs, energy 23 % or more) and a sign (offset: the slope is then negative).
    variable bands {
        gds     {area {-1 1}}
        netlist {area {-1 1}}
        layout  {area {-30 30}}
        noise_analysis {noise {-10 50}}
        deck    {delay {-1 1} fclk {0 0} cm_low {0 0} cm_high {0 0} energy {-1 1} supply {-0.1 0.1}
                 kickback {-3 3} offset {-5 5}}
    }
    # why each band is what it is (printed with a FAIL)
    variable why {
        gds     "Magic's box of the extracted view and KLayout's box of the GDS are one rectangle"
        netlist "one formula, two codes: the sizer's sizes and the netlisted devices"
        layout  "the estimate's routing factor 2 against the drawn layout: 1266 against 1422 um2 (-11 %)"
        noise_analysis "the decisions' noise includes the latch's regeneration, the .noise figure at the frozen start of evaluation does not: +4..+37 % on the schematics"
        deck    "an independent deck at the same point: the two agreed within 0.2 % on every figure CI measured (offset 2 %)"
    }
}

proc second::band {method row} {
    variable bands
    if {![dict exists $bands $method $row]} { return "" }
    dict get $bands $method $row
}

# records of a file: a list of {key row value where}, key = {topo corner temp source}
proc second::read_records {file spec} {
    if {[catch {open $file} fh]} { error "cannot read $file" }
    set text [read $fh]; close $fh
    set out {}
    foreach {where line} [check::records $text $file] {
        if {[lindex $line 0] eq "expect"} continue
        if {[catch {llength $line} len] || $len < 6} { error "$where: not a record: $line" }
        lassign $line topo corner temp source row value
        if {![dict exists $spec $row]} { error "$where: unknown row '$row'" }
        if {!([string is double -strict $value] || [string equal -nocase $value nan])} { error "$where: value '$value' is not a number or NaN" }
        set method ""
        foreach kv [lrange $line 6 end] { if {[regexp {^method=(\S+)$} $kv -> m]} { set method $m } }
        lappend out [list [list $topo $corner $temp $source] $row $value $where $method]
    }
    return $out
}

# error in % of the reported figure against the second (NaN when exactly one is NaN; "both" when both are)
proc second::deviation {first second} {
    set fn [spec::isnan $first]; set sn [spec::isnan $second]
    if {$fn && $sn} { return both }
    if {$fn || $sn} { return NaN }
    if {$second == 0} { return [expr {$first == 0 ? 0.0 : "NaN"}] }
    expr {100.0 * ($first / double($second) - 1.0)}
}

proc second::main {argv} {
    variable why
    set firsts {}; set seconds {}; set list ""
    for {set i 0} {$i < [llength $argv]} {incr i} {
        switch -- [lindex $argv $i] {
            --unmet { set list [lindex $argv [incr i]] }
            --first { lappend firsts [lindex $argv [incr i]] }
            default { lappend seconds [lindex $argv $i] }
        }
    }
    if {$list eq "" || ![llength $firsts] || ![llength $seconds]} {
        puts stderr "usage: second_check.tcl --unmet LIST --first FILE \[--first FILE ...\] SECOND_FILE ..."; return 2
    }
    if {[catch {spec::read} spec]} { puts stderr "second_check: $spec"; return 2 }
    if {[catch {dict get [check::read_list $list $spec] second} listed]} { puts stderr "second_check: malformed unmet list: $listed"; return 2 }
    set first {}; set sec [dict create]
    if {[catch {
        foreach f $firsts { lappend first {*}[read_records $f $spec] }
        foreach f $seconds {
            foreach r [read_records $f $spec] {
                lassign $r key row value where method
                if {$method eq ""} { error "$where: a second measure without method=" }
                if {[band $method $row] eq ""} { error "$where: no band for method '$method' on row '$row'" }
                if {[dict exists $sec $key $row $method]} { error "$where: second measure $key $row $method given twice" }
                dict set sec $key $row $method [list $value $where]
            }
        }
    } msg]} { puts stderr "second_check: $msg"; return 2 }
    if {![llength $first]} { puts stderr "second_check: no reported figure in [join $firsts {, }]"; return 2 }
    set npass 0; set nlisted 0; set nfail 0; set used [dict create]; set compared [dict create]
    foreach r $first {
        lassign $r key row value where
        lassign $key topo corner temp source
        set name "$topo $row $source $corner/${temp}C"
        if {![dict exists $sec $key $row]} {
            incr nfail; puts "$name  reported $value ($where)  FAIL (no second measure)"; continue
        }
        dict for {method sv} [dict get $sec $key $row] {
            lassign $sv svalue swhere
            dict set used [list $key $row $method] 1
            lassign [band $method $row] lo hi
            set err [deviation $value $svalue]
            # (Tcl reads "NaN" as a double: test for it by name)
            set num [expr {$err ne "both" && ![spec::isnan $err]}]
            set in [expr {$err eq "both" || ($num && $err >= $lo - 1e-9 && $err <= $hi + 1e-9)}]
            set e [if {$num} { format %+.2f $err } else { set err }]
            set line [format "%-36s reported %-12s second %-12s %-14s error %8s %% band %s..%s %%" $name $value $svalue $method $e $lo $hi]
            set lkey [list $topo $row $source $corner $temp $method]
            dict set compared $lkey 1
            if {![dict exists $listed $lkey]} {
                if {$in} { incr npass; puts "$line  PASS"; continue }
                incr nfail; puts "$line  FAIL ($where against $swhere: [dict get $why $method])"; continue
            }
            set b [dict get $listed $lkey]
            set was [dict get $b error]
            if {$in} {
                incr nfail; puts "$line  FAIL (stale listing: now within its band, take it off [dict get $b where])"
            } elseif {[check::listed_moved $was $err] ne ""} {
                incr nfail; puts "$line  FAIL (not as listed: listed at $was %, [dict get $b where])"
            } else {
                incr nlisted; puts "$line  UNMET (listed, issue [dict get $b issue], [dict get $b date])"
            }
        }
    }
    # a second measure that holds no reported figure
    dict for {key rows} $sec {
        dict for {row ms} $rows {
            dict for {method sv} $ms {
                if {![dict exists $used [list $key $row $method]]} {
                    incr nfail; puts "[lrange $key 0 0] $row [lindex $key 3] [lindex $key 1]/[lindex $key 2]C  second [lindex $sv 0] $method  FAIL (no reported figure to hold: [lindex $sv 1])"
                }
            }
        }
    }
    # a listed disagreement that was not compared
    dict for {lkey b} $listed {
        if {![dict exists $compared $lkey]} {
            incr nfail; puts "[join $lkey { }]  FAIL (listed, not compared: [dict get $b where])"
        }
    }
    puts "second_check: $npass PASS, $nlisted UNMET (listed), $nfail FAIL"
    expr {$nfail ? 1 : 0}
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} { exit [second::main $argv] }
