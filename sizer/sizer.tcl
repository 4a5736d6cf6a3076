#!/usr/bin/env tclsh
# UbTailSizer: size the three clocked comparators from the specification table and the kit's
# device tables, predict their figures, write the sizes into the xschem schematics.
set usage {usage: tclsh sizer/sizer.tcl COMMAND [options]
commands:
  size     --topology ST|DT|DTC|all   choose sizes, print predictions per corner, write the schematics
  predict  --topology ST|DT|DTC|all   figures of the sizes now in the schematics
options:
  --spec FILE        specification table (default spec/comparator.spec)
  --statement FILE   the statement's figures and conditions the table is held against (default
                     spec/statement.spec, the statement of work's; another converter, another one)
  --tables DIR       device tables (default build/devtables, made by `make devtables`)
  --corner LIST      corners to size/predict at, comma-separated (default tt,ff,ss,fnsp,snfp)
  --overdrive LIST   predict: differential overdrives in V (default the delay row's overdrive)
  --vcm LIST         predict: input common modes in V (default the table's cm_low, mid, cm_high)
  --temp LIST        predict: temperatures in degC (default 0,27,85)
  --wiring FILE      wiring capacitance per node role from a layout's extraction (sizer/wiring.tcl;
                     sizer/wiring_dtc.txt, made by `make wiring`); default: 1 fF per internal node
  --unmet FILE       size: an unmet list (spec/unmet.txt): the rows it lists for a topology's
                     schematic source do not bind that topology (still predicted and reported;
                     energy stays the objective); every other row keeps its margin
  --dry-run          size: print, write nothing
  --xschem DIR       where the cells' schematics are (default xschem/)
  --help
predict prints one line per point, fields separated by blanks, values in SI units:
  predict TOPO CORNER TEMP VCM DVIN t0= tlatch= delay= noise= offset= energy= kickback= fclk= area=
exit: 0 done; 1 bad input (arguments, spec, sizes, tables); 2 usage; 3 size: the table cannot be
  met with the margin at every corner (rows named; nothing written)}
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root spec spec.tcl]
foreach f {devtable device sizes wiring model_common model_dt model_dtc model_st optimise xschem_writer} {
    source [file join $here $f.tcl]
}

namespace eval sizer {
    variable cells {ST comparator_st DT comparator_dt DTC comparator_dtc}
}

proc sizer::parse_args {argv} {
    global root
    set o [dict create topology "" spec "" statement "" tables [file join $root build devtables] corner {tt ff ss fnsp snfp} \
        overdrive {} vcm {} temp {0 27 85} dry-run 0 xschem [file join $root xschem] wiring "" unmet "" cmd ""]
    set rest $argv
    if {[llength $rest] && [string index [lindex $rest 0] 0] ne "-"} {
        dict set o cmd [lindex $rest 0]; set rest [lrange $rest 1 end]
    }
    while {[llength $rest]} {
        set rest [lassign $rest a]
        switch -- $a {
            --help - -h { dict set o cmd help }
            --dry-run { dict set o dry-run 1 }
            --topology - --spec - --statement - --tables - --xschem - --wiring - --unmet {
                if {![llength $rest]} { error "option $a needs a value" }
                set rest [lassign $rest v]; dict set o [string range $a 2 end] $v
            }
            --corner - --overdrive - --vcm - --temp {
                if {![llength $rest]} { error "option $a needs a value" }
                set rest [lassign $rest v]; dict set o [string range $a 2 end] [split $v ,]
            }
            default { error "unknown option '$a'" }
        }
    }
    if {[dict get $o cmd] ni {size predict help}} { error "unknown command '[dict get $o cmd]'" }
    foreach k {overdrive vcm temp} {
        foreach v [dict get $o $k] { if {![string is double -strict $v]} { error "--$k: '$v' is not a number" } }
    }
    return $o
}

proc sizer::topologies {o} {
    variable cells
    set t [dict get $o topology]
    if {$t eq "all"} { return {ST DT DTC} }
    if {$t eq ""} { error "--topology is required (ST, DT, DTC or all)" }
    if {$t ni {ST DT DTC}} { error "unknown topology '$t' (ST, DT, DTC or all)" }
    return [list $t]
}

proc sizer::load_tables {o} {
    set tables [dict create]
    foreach c [dict get $o corner] {
        set f [file join [dict get $o tables] $c.tcl]
        if {![file exists $f]} { error "device table $f is missing (run: make devtables)" }
        dict set tables $c [devtable::load $f]
    }
    return $tables
}

# Per-corner, per-temperature worst figures over common mode, printed beside the limits.
proc sizer::report {topo d tables spec} {
    set ns [string tolower $topo]
    set rows {delay t0 tlatch noise offset energy kickback fclk}
    puts [format "%-5s %-5s %5s  %-9s %-9s %-9s %-9s %-9s %-9s %-9s %-9s" $topo corner temp \
        delay/ns t0/ns tlatch/ns noise/uV offset/mV energy/pJ kick/mV fclk/MHz]
    set scale {delay 1e-9 t0 1e-9 tlatch 1e-9 noise 1e-6 offset 1e-3 energy 1e-12 kickback 1e-3 fclk 1e6}
    set all [opt::contexts $tables $spec [spec::condition $spec overdrive]]
    dict for {corner tab} $tables {
        foreach temp {0 27 85} {
            set cx [lmap c $all {
                if {[dict get $c corner] ne $corner || [dict get $c temp] != $temp} continue; set c}]
            set w [opt::worst_over $ns $d $cx]
            puts [format "%-5s %-5s %5s  %s" "" $corner $temp [join [lmap r $rows {format %-9.4g [expr {[dict get $w $r] / [dict get $scale $r]}]}] " "]]
        }
    }
    set lim [lmap r {delay {} {} noise offset energy kickback fclk} {
        expr {$r eq "" ? "" : [dict get $spec $r limit]}}]
    puts [format "%-5s %-11s  %s" "" "limit" [join [lmap v $lim {format %-9s $v}] " "]]
    puts [format "%-5s %-11s  %s" "" "SoW" [join [lmap r {delay {} {} noise offset energy kickback fclk} {format %-9s [expr {$r eq "" ? "" : [dict get $spec $r sow]}]}] " "]]
}

proc sizer::cmd_size {o} {
    global root
    variable cells
    set spec [spec::read [dict get $o spec] [dict get $o statement]]
    set tables [load_tables $o]
    model::set_wiring [expr {[dict get $o wiring] eq "" ? {} : [wiring::read [dict get $o wiring]]}]
    set listed [read_unmet $o $spec]
    set results {}
    set unmet {}
    # size every topology first: an unmet table or a bad input leaves every file untouched. A
    # topology that cannot hold the margins is still reported, at the closest design found.
    foreach topo [topologies $o] {
        set ns [string tolower $topo]
        # the sizes in the cell's schematic are one of the search's seeds (none if unreadable)
        set seeds [expr {[catch {knobs_of $topo $o} sd] ? {} : [list $sd]}]
        if {[catch {opt::size $ns $tables $spec [spec::condition $spec overdrive] [opt::relaxed_rows $listed $topo] $seeds} r opts]} {
            set ec [dict get $opts -errorcode]
            if {[lrange $ec 0 1] ne {SIZER UNMET}} { return -options $opts $r }
            lappend unmet $r
            set r [lrange $ec 3 4]
        }
        dict set results $topo $r
    }
    dict for {topo r} $results {
        lassign $r d w
        set ns [string tolower $topo]
        puts "== $topo: knobs $d[expr {[llength $unmet] ? " (not written: the table is not held with the margins)" : ""}]"
        report $topo $d $tables $spec
        set relaxed [opt::relaxed_rows $listed $topo]
        if {[llength $relaxed]} {
            puts "   not held (listed unmet for $topo's schematic in [file tail [dict get $o unmet]]): [join [lmap r $relaxed {
                format "%s %s (limit %s)" $r [judged $spec $r [dict get $w $r]] [dict get $spec $r limit]}] {, }]"
        }
        set worst_rows [binding_row $w $spec $relaxed]
        lassign [cm_range $ns $d $tables $spec] lo hi
        puts "   common-mode range where the delay row holds at every corner and temperature: $lo .. $hi V (table: [dict get $spec cm_low limit] .. [dict get $spec cm_high limit] V, SoW [dict get $spec cm_low sow] .. [dict get $spec cm_high sow] V)"
        puts "   area [format %.0f [expr {[dict get $w area] * 1e12}]] um2 (limit [dict get $spec area limit], SoW [dict get $spec area sow]); binding row: $worst_rows"
        set sizes [${ns}::instances $d]
        if {![dict get $o dry-run] && ![llength $unmet]} {
            set sch [file join [dict get $o xschem] [dict get $cells $topo].sch]
            set upd [dict map {n v} $sizes { lassign $v W L nf m; dict create W $W L $L nf $nf mult $m }]
            set changed [xschem_writer::write $sch $upd]
            puts "   wrote [llength $changed] instances into [file tail $sch]"
        }
    }
    if {[llength $unmet]} { error [join $unmet \n] {} {SIZER UNMET} }
}

# Knobs of a topology read back from its schematic: the schematic is the one record of the sizes.
proc sizer::knobs_of {topo o} {
    global root
    variable cells
    set ns [string tolower $topo]
    set src [set ${ns}::knob_source]
    set sch [file join [dict get $o xschem] [dict get $cells $topo].sch]
    if {![file exists $sch]} { error "schematic $sch is missing" }
    set names [lsort -unique [lmap {k v} $src {lindex $v 0}]]
    set got [xschem_writer::read_sizes $sch $names]
    set d [dict create]
    dict for {k v} $src {
        lassign $v inst attr
        if {![dict exists $got $inst $attr]} { error "[file tail $sch]: $inst has no $attr" }
        dict set d $k [string trim [dict get $got $inst $attr] {"'}]
    }
    foreach k [set ${ns}::knobs] {
        if {![dict exists $d $k] || ![string is double -strict [dict get $d $k]] || [dict get $d $k] <= 0} {
            error "sizes of $topo: knob $k missing or not a positive number"
        }
    }
    # lengths are looked up on the characterised grid by their one-decimal name (0.5, 1.0)
    foreach k {Lin Ltail} {
        dict set d $k [format %.1f [dict get $d $k]]
        if {[dict get $d $k] ni {0.5 1.0 2.0}} { error "$topo: $k=[dict get $d $k] is not a characterised length (0.5, 1.0, 2.0)" }
    }
    return $d
}

proc sizer::cmd_predict {o} {
    set spec [spec::read [dict get $o spec] [dict get $o statement]]
    set tables [load_tables $o]
    model::set_wiring [expr {[dict get $o wiring] eq "" ? {} : [wiring::read [dict get $o wiring]]}]
    set vcms [dict get $o vcm]
    if {![llength $vcms]} {
        set lo [spec::limit_si [dict get $spec cm_low]]; set hi [spec::limit_si [dict get $spec cm_high]]
        set vcms [list $lo [expr {0.5 * ($lo + $hi)}] $hi]
    }
    set dvins [dict get $o overdrive]
    if {![llength $dvins]} { set dvins [spec::condition $spec overdrive] }
    set vdd [spec::limit_si [dict get $spec supply]]
    foreach topo [topologies $o] {
        set ns [string tolower $topo]
        set d [knobs_of $topo $o]
        set area [opt::area $ns $d]
        dict for {corner table} $tables {
            foreach temp [dict get $o temp] {
                set tab [devtable::slice $table $temp]
                foreach vcm $vcms {
                    foreach dvin $dvins {
                        set c [dict create corner $corner tab $tab temp $temp vdd $vdd vcm $vcm dvin $dvin cload 0.0]
                        set f [${ns}::evaluate $c $d]
                        set kv [lmap k {t0 tlatch delay noise offset energy kickback fclk} {format %s=%.5g $k [dict get $f $k]}]
                        puts "predict $topo $corner $temp $vcm $dvin [join $kv] area=[format %.5g $area]"
                    }
                }
            }
        }
    }
}

# The common-mode range over which the pair stays in the regime the delay row assumes: from the
# table's mid CM, the lowest and highest CM (0.05 V steps, bisection) at which the delay limit holds
# at every corner and temperature.
proc sizer::cm_range {ns d tables spec} {
    set lim [spec::limit_si [dict get $spec delay]]
    set cx [opt::contexts $tables $spec [spec::condition $spec overdrive]]
    set mid [opt::mid_cm $cx]
    set ok {{v} {
        upvar 1 cx cx ns ns d d lim lim mid mid
        foreach c $cx {
            if {[dict get $c vcm] != $mid} continue
            dict set c vcm $v
            if {!([dict get [${ns}::evaluate $c $d] delay] <= $lim)} { return 0 }
        }
        return 1
    }}
    set edges {}
    foreach far {0.5 3.3} {
        set good $mid; set bad $far
        while {abs($good - $bad) > 0.05} {
            set v [expr {round(($good + $bad) / 2.0 * 20.0) / 20.0}]
            if {$v == $good || $v == $bad} break
            if {[apply $ok $v]} { set good $v } else { set bad $v }
        }
        lappend edges [format %.2f $good]
    }
    return $edges
}

# The unmet list of --unmet, read as the checker reads it (check::read_unmet); empty without one.
proc sizer::read_unmet {o spec} {
    global root
    if {[dict get $o unmet] eq ""} { return {} }
    if {![namespace exists ::check]} { source [file join $root scripts check_spec.tcl] }
    check::read_unmet [dict get $o unmet] $spec
}

# A figure in its row's display unit, with its margin against the limit (spec::judge).
proc sizer::judged {spec row v} {
    lassign [spec::judge [dict get $spec $row] $v] st m
    format "%.4g %s (%s, %+.1f %%)" [expr {$v / [dict get $spec $row scale]}] [dict get $spec $row unit] $st $m
}

# The row with the least margin over all corners, of those not listed unmet (`relaxed`).
proc sizer::binding_row {w spec {relaxed {}}} {
    set best ""; set bm Inf
    foreach row {noise offset delay energy kickback fclk area} {
        if {$row in $relaxed} continue
        lassign [spec::judge [dict get $spec $row] [dict get $w $row]] st m
        if {$m ne "" && $m < $bm} { set bm $m; set best "$row ([format %+.1f $m] % margin)" }
    }
    return $best
}

proc sizer::main {argv} {
    global usage
    if {[catch {parse_args $argv} o]} { puts stderr "sizer: $o\n$usage"; return 2 }
    switch [dict get $o cmd] {
        help { puts $usage; return 0 }
        size { set cmd cmd_size }
        predict { set cmd cmd_predict }
    }
    if {[catch {$cmd $o} msg opts]} {
        puts stderr [expr {[string match sizer:* $msg] ? $msg : "sizer: $msg"}]
        # 3: the table cannot be met with the margin (a design answer, not an input error)
        return [expr {[lrange [dict get $opts -errorcode] 0 1] eq {SIZER UNMET} ? 3 : 1}]
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [sizer::main $argv]
}
