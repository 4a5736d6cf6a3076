#!/usr/bin/env tclsh
# Generate the CACE datasheets (cace/CELL.yaml) and test-bench templates (cace/templates/CELL/*.sch)
# of the three comparator cells from the one specification table (spec/comparator.spec) and the
# ngspice benches (bench/tb_*.sp). Nothing here is retyped: limits, the statement of work's
# figures and conditions come from the table, the stimulus and control logic from the bench decks.
#
# usage: tclsh scripts/gen_cace.tcl [--check] [--scope full|typ] [--outdir DIR] [--mc-seeds N]
#   (default)      write cace/comparator_{st,dt,dtc}.yaml and cace/templates/
#   --check        generate into a scratch folder and compare with the committed files (exit 1 if stale)
#   --scope typ    only tt/27 C (offset: tt_mm/27 C): a quick run; use with --outdir (not committed)
#   --mc-seeds N   MC seeds (fixed: 1..N) in chunks of 10, one CACE iteration per chunk (default: the
#                  statement's CI count, spec/statement.spec)
#
# Template = the cell's symbol (one instance per X line of the deck) + one code block holding the
# bench deck rendered for CACE. Why the deck text and not drawn sources: the deck is the one
# reference of the stimulus and the measurement; drawing its sources again would be a second copy
# to keep in step. Its ideal sources are bench-only (so marked in the deck and on the sheet).
source [file join [file dirname [file normalize [info script]]] .. spec spec.tcl]
set ROOT [file normalize [file join [file dirname [info script]] ..]]
source [file join $ROOT sizer wiring.tcl]

# MC seeds: the statement's CI count (spec/statement.spec), fixed seeds 1..N
set check 0; set scope full; set outdir ""; set mcseeds [spec::mc_runs ci]; set chunk 10
foreach {k v} $argv {
    switch -- $k {
        --check    { set check 1; if {$v ne ""} { error "--check takes no value" } }
        --scope    { set scope $v }
        --outdir   { set outdir $v }
        --mc-seeds { set mcseeds $v }
        default    { puts stderr "gen_cace: unknown option $k"; exit 2 }
    }
}
if {$scope ni {full typ}} { puts stderr "gen_cace: --scope full|typ"; exit 2 }
if {$mcseeds % $chunk} { puts stderr "gen_cace: --mc-seeds must be a multiple of $chunk"; exit 2 }

set CELLS {comparator_st ST comparator_dt DT comparator_dtc DTC}
# the cells' pins in their symbol's (and .subckt line's) order
set PINS {VDD VSS CLK INP INN OUTP OUTN Q QB}
# project corner -> the kit's section of the combined library (skew corners named by what they
# measure, as in scripts/run_bench.sh)
set KIT {tt tt ff ff ss ss fnsp sf snfp fs tt_mm tt_mm ff_mm ff_mm ss_mm ss_mm}
# benches CACE drives: rows they write (results lines), and their own keys (full form, as make full)
set BENCHES {
    delay     {rows {delay}                keys {SHORT 0}}
    cm        {rows {cm_low cm_high}       keys {SHORT 0 DELAY_LIMIT @delay}}
    energy    {rows {energy supply fclk}   keys {}}
    kickback  {rows {kickback}             keys {}}
    offset_mc {rows {offset}               keys {SEED0 mc NRUNS mc}}
}
# rows not driven by CACE, and why (printed in the datasheet)
set NOT_CACE {
    noise "not driven by CACE: the bench shells out to tclsh (scripts/fit_cdf.tcl) for the Gaussian-CDF fit and runs long (9 x 200 decisions per CM, trnoise sizing from .noise); fallback: plain ngspice, bench/tb_noise.sp via scripts/sim_point.sh full CELL noise CORNER TEMP (make full)."
    area  "not a simulation: schematic stage = the sizer's device-area estimate (sizer/sizer.tcl predict), layout stage = bounding box (mk/layout.mk)."
}

set spec [spec::read]
proc si {row} { format %g [spec::limit_si [dict get $::spec $row]] }
# the table's bench conditions, as scripts/spec_env.tcl gives them to scripts/run_bench.sh
set COND [dict create VDD [si supply] FCLK [si fclk] CM_LOW [si cm_low] CM_HIGH [si cm_high] \
              CSRC [spec::condition $spec source_cap] VOD [spec::condition $spec overdrive]]

# Every limit in the table's own unit, so that CACE prints 1.5 ns and 1 pJ (in SI, 1e-12 J, its
# three decimals read 0.000). cace/scripts/bench_rows.py returns a figure in SI where CACE converts
# the unit itself (ns, mV: cace.common.spiceunits) and in the table's unit where it cannot (pJ).
proc cace_unit {row} {
    set r [dict get $::spec $row]
    list [dict get $r unit] [dict get $r limit]
}
proc yq {s} { return "\"[string map {\\ \\\\ \" \\\"} $s]\"" }
# xschem attribute text: a literal " is \\" (a bare \" is taken as a quoting character), braces \{ \}
proc xq {s} {
    if {[string first \\ $s] >= 0} { error "gen_cace: a backslash in bench text is not supported" }
    string map {\" \\\\\" \{ \\\{ \} \\\}} $s
}

# ---- template: the bench deck rendered with CACE variables --------------------------------------
proc render_deck {bench cell topo} {
    global ROOT COND BENCHES chunk
    set fh [open $ROOT/bench/tb_$bench.sp]; set text [read $fh]; close $fh
    set map [list @PDK_ROOT@ CACE{PDK_ROOT} @SECTION@ CACE{corner} @CORNER@ CACE{corner} \
                 @TEMP@ CACE{temperature} @NETLIST@ CACE{DUT_path} @SOURCE@ CACE{netlist_source} \
                 @ROOT@ CACE{root} @OUT@ CACE{simpath}/results.txt @DATA@ CACE{simpath}/data.txt \
                 @TOPO@ $topo @CELL@ $cell]
    dict for {k v} $COND { lappend map @$k@ $v }
    dict for {k v} [dict get $BENCHES $bench keys] {
        switch -- $v {
            @delay { set v [si delay] }
            mc { set v [expr {$k eq "SEED0" ? "CACE\[(CACE{iterations=1} - 1) * $chunk + 1\]" : $chunk}] }
        }
        lappend map @$k@ $v
    }
    set insts {}; set body {}
    foreach line [split $text \n] {
        # the cell instances become symbol instances on the sheet
        if {[regexp -nocase {^(X\S*)\s+(.*\S)\s+@CELL@\s*$} $line -> name nets]} {
            lappend insts $name $nets; continue
        }
        if {[string tolower [string trim $line]] eq ".end"} continue
        # CACE reads its (required) result file; the figures come from results.txt
        if {[string tolower [string trim $line]] eq ".endc"} {
            lappend body "* CACE: CACE's result file (cace/scripts/bench_rows.py reads the figures from results.txt)"
            if {$bench eq "offset_mc"} {
                # the per-seed offsets, header dropped; redirection inside sh -c: ngspice takes a bare '>' itself
                lappend body "shell sh -c \"grep -v ^# CACE{simpath}/data.txt > CACE{simpath}/CACE{filename}_CACE{N}.data\""
            } else {
                lappend body "shell touch CACE{simpath}/CACE{filename}_CACE{N}.data"
            }
        }
        lappend body [string map $map $line]
    }
    if {[llength $insts] == 0} { error "gen_cace: tb_$bench.sp: no cell instance" }
    set wired [wiring_lines $cell $insts]
    if {[llength $wired]} {
        set at [lsearch -regexp $body {(?i)^\s*\.control\s*$}]
        if {$at < 0} { error "gen_cace: tb_$bench.sp: no .control line to put the wiring before" }
        set body [linsert $body $at {*}$wired]
    }
    set body [join $body \n]
    if {[regexp {@[A-Z_0-9]+@} $body m]} { error "gen_cace: tb_$bench.sp: unfilled placeholder $m" }
    list $insts $body
}

# A cell with a target wiring file (the DTC) is judged on its schematic with that wiring on its nodes
# (scripts/netlist.sh, scripts/wire_netlist.tcl). CACE netlists the bare schematic itself, so the
# bench puts the same capacitors on each instance's nodes (wiring::caps): a pin's on the net the
# instance connects it to, an internal net's on INST.NET, each to the instance's VSS net. Every
# internal wired net must be one of the schematic's: on a name ngspice does not know, the capacitor
# would hang on a node of its own and nothing would fail.
proc wiring_lines {cell insts} {
    global ROOT PINS
    set wfile $ROOT/sizer/wiring_[regsub {^comparator_} $cell {}]_target.txt
    if {![file exists $wfile]} { return {} }
    set w [wiring::read $wfile]
    set fh [open $ROOT/xschem/$cell.sch]; set sch [read $fh]; close $fh
    dict for {role nets} $wiring::nets {
        foreach n $nets {
            if {$n ni $PINS && ![regexp "lab=$n\[\\s\}\]" $sch]} {
                error "gen_cace: wiring net $n (role $role) is not a net of xschem/$cell.sch"
            }
        }
    }
    set lines [list "* the cell's target wiring ([file tail $wfile]), as its judged netlist carries it (scripts/netlist.sh)"]
    foreach {name nets} $insts {
        set ports {}
        foreach p $PINS n $nets { dict set ports $p $n }
        lappend lines {*}[wiring::caps $w $name $ports]
    }
    return $lines
}

# pin positions of the cell symbol (B 5 boxes)
proc sym_pins {cell} {
    global ROOT
    set fh [open $ROOT/xschem/$cell.sym]; set pins {}
    while {[gets $fh l] >= 0} {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+)} $l -> x1 y1 x2 y2 n]} {
            lappend pins $n [list [expr {round(($x1+$x2)/2)}] [expr {round(($y1+$y2)/2)}]]
        }
    }
    close $fh; return $pins
}

proc template_sch {bench cell topo} {
    lassign [render_deck $bench $cell $topo] insts body
    set pins [sym_pins $cell]
    set order $::PINS
    set s "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
    append s "T {[xq "CACE bench $bench of $cell: GENERATED by scripts/gen_cace.tcl from bench/tb_$bench.sp, do not edit."]} -600 -420 0 0 0.4 0.4 {}\n"
    append s "T {[xq "IDEAL SOURCES (supply, clock, inputs) are BENCH ONLY and live in the code block below; the cell holds none."]} -600 -380 0 0 0.4 0.4 {}\n"
    set x0 0; set l 0
    foreach {name nets} $insts {
        if {[llength $nets] != 9} { error "gen_cace: tb_$bench.sp: $name has [llength $nets] nets, not 9" }
        append s "C {$cell.sym} $x0 0 0 0 {name=$name}\n"
        foreach p $order n $nets {
            lassign [dict get $pins $p] px py
            set flip [expr {$px > 0 ? 1 : 0}]
            append s "C {lab_pin.sym} [expr {$x0 + $px}] $py 0 $flip {name=l[incr l] sig_type=std_logic lab=$n}\n"
        }
        incr x0 500
    }
    append s "C {code.sym} -600 250 0 0 {name=BENCH only_toplevel=false value=\"[xq $body]\n\"}\n"
    return $s
}

# ---- datasheet -------------------------------------------------------------------------------------
proc cond_yaml {corners temps ind} {
    global KIT
    set k [lmap c $corners {dict get $KIT $c}]
    set d "kit section; project names [join $corners {, }]"
    if {"fnsp" in $corners || "snfp" in $corners} { append d " (fnsp = sf, snfp = fs)" }
    set s "${ind}corner: {display: Corner, description: [yq $d], enumerate: \[[join $k {, }]\]}\n"
    append s "${ind}temperature: {display: Temperature, unit: °C, enumerate: \[[join $temps {, }]\]}\n"
    return $s
}

proc spec_yaml {row ind} {
    set r [dict get $::spec $row]
    lassign [cace_unit $row] u lim
    set s "${ind}$row:\n"
    switch [dict get $r kind] {
        max   { append s "$ind  maximum: {value: [format %g $lim]}\n" }
        min   { append s "$ind  minimum: {value: [format %g $lim]}\n" }
        equal { set t [dict get $r tol]
                append s "$ind  minimum: {value: [format %g [expr {$lim*(1-$t)}]]}\n"
                append s "$ind  maximum: {value: [format %g [expr {$lim*(1+$t)}]]}\n" }
    }
    append s "$ind  unit: $u\n"
    return $s
}

proc row_text {row} {
    set r [dict get $::spec $row]
    dict with r {
        set k [dict get {max "<=" min ">=" equal "="} $kind]
        set t "$param: $k $limit $unit (statement of work: $sow $unit), $cond"
    }
    return $t
}

proc datasheet {cell topo scope relroot} {
    global BENCHES NOT_CACE spec mcseeds chunk
    set s "# CACE datasheet of $cell ($topo). GENERATED by scripts/gen_cace.tcl from spec/comparator.spec\n"
    append s "# and bench/tb_*.sp: do not edit; `make cace-yaml` regenerates it.\n"
    append s "# Limits and figures in the table's units; a failed measurement (NaN) comes back as +-inf so that CACE fails it.\n"
    append s "name: $cell\n"
    append s "description: [yq "Clocked comparator, topology $topo (UbTailSizer). Rows, limits and the statement of work's figures from spec/comparator.spec; stimulus and measurement from bench/tb_*.sp."]\n"
    append s "PDK: sky130A\ncace_format: 5.2\n"
    append s "authorship:\n  designer: UbTailSizer\n  license: Apache-2.0\n"
    append s "paths:\n  root: $relroot\n  schematic: xschem\n  netlist: build/cace/netlist\n"
    append s "  templates: cace/templates/$cell\n  scripts: cace/scripts\n"
    append s "pins:\n"
    foreach {p d} {VDD "supply" VSS "ground" CLK "clock, high = evaluation" INP "input +" INN "input -"
                   OUTP "latch output +" OUTN "latch output -" Q "SR latch output (1: INP > INN)" QB "SR latch output, inverted"} {
        append s "  $p: {description: [yq $d]}\n"
    }
    append s "default_conditions:\n"
    append s "  corner: {display: Corner, typical: tt}\n"
    append s "  temperature: {display: Temperature, unit: °C, typical: 27}\n"
    append s "parameters:\n"
    dict for {bench b} $BENCHES {
        set rows [dict get $b rows]
        set r0 [dict get $spec [lindex $rows 0]]
        set corners [dict get $r0 corners]; set temps [dict get $r0 temps]
        if {$scope eq "typ"} {
            set corners [expr {$bench eq "offset_mc" ? "tt_mm" : "tt"}]; set temps 27
        }
        append s "  $bench:\n"
        append s "    display: [yq "[join $rows {, }] (bench/tb_$bench.sp)"]\n"
        append s "    description: [yq [join [lmap r $rows {row_text $r}] { | }]]\n"
        append s "    spec:\n"
        foreach r $rows { append s [spec_yaml $r "      "] }
        if {$bench eq "offset_mc"} {
            append s "      offset_mean:\n        typical: {value: any}\n        unit: [dict get $spec offset unit]\n"
        }
        append s "    tool:\n      ngspice:\n        template: tb_$bench.sch\n        format: ascii\n        suffix: .data\n"
        append s "        spiceinit_path: cace/spiceinit\n"
        if {$bench eq "offset_mc"} {
            append s "        variables: \[null, offset_run\]\n        collate: iterations\n"
            append s "        script: bench_rows.py\n        script_variables: \[offset, offset_mean\]\n"
        } else {
            append s "        variables: \[\]\n        script: bench_rows.py\n"
            append s "        script_variables: \[[join $rows {, }]\]\n"
        }
        append s "    conditions:\n"
        append s [cond_yaml $corners $temps "      "]
        if {$bench eq "offset_mc"} {
            set n [expr {$mcseeds / $chunk}]
            append s "      iterations: {display: [yq "MC chunk ($chunk fixed seeds each: seeds 1..$mcseeds)"], minimum: 1, maximum: $n, step: linear, stepsize: 1}\n"
        }
    }
    append s "# Rows of spec/comparator.spec that CACE does not drive:\n"
    dict for {row why} $NOT_CACE {
        append s "#   $row ([row_text $row]):\n#     $why\n"
    }
    return $s
}

# ---- write -------------------------------------------------------------------------------------------
proc put {path text} {
    file mkdir [file dirname $path]
    set fh [open $path w]; fconfigure $fh -translation lf; puts -nonewline $fh $text; close $fh
}

# templates: only into a cace/ folder (a --outdir datasheet uses the committed cace/templates)
proc generate {dir relroot {templates 1}} {
    global CELLS BENCHES scope
    set files {}
    foreach {cell topo} $CELLS {
        put $dir/$cell.yaml [datasheet $cell $topo $scope $relroot]; lappend files $cell.yaml
        if {!$templates} continue
        foreach bench [dict keys $BENCHES] {
            put $dir/templates/$cell/tb_$bench.sch [template_sch $bench $cell $topo]
            lappend files templates/$cell/tb_$bench.sch
        }
    }
    return $files
}

if {$check} {
    set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] gen_cace.[pid]]
    set files [generate $tmp/cace ..]
    set stale {}
    foreach f $files {
        set a ""; set b ""
        if {[file exists $ROOT/cace/$f]} { set fh [open $ROOT/cace/$f]; set a [read $fh]; close $fh }
        set fh [open $tmp/cace/$f]; set b [read $fh]; close $fh
        if {$a ne $b} { lappend stale cace/$f }
    }
    file delete -force $tmp
    if {[llength $stale]} { puts "gen_cace: stale (run make cace-yaml): [join $stale { }]"; exit 1 }
    puts "gen_cace: cace/ matches a fresh generation ([llength $files] files)"
    exit 0
}
if {$outdir eq ""} { set outdir $ROOT/cace }
file mkdir $outdir
set outdir [file normalize $outdir]
# root relative to the datasheet's folder
set rel [file split [string range $outdir [string length $ROOT] end]]
set relroot [join [lrepeat [llength [lrange $rel 1 end]] ..] /]
if {$relroot eq ""} { set relroot . }
set files [generate $outdir $relroot [expr {$outdir eq "$ROOT/cace"}]]
puts "gen_cace: wrote [llength $files] files under $outdir"
