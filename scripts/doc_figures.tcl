#!/usr/bin/env tclsh
# The measured figures the documents state, held against what the flow prints for the landed design.
#   tclsh scripts/doc_figures.tcl figures [--build DIR]          every figure the flow's outputs give
#   tclsh scripts/doc_figures.tcl check   [--build DIR] FILE...  each tagged figure against the flow's
#   tclsh scripts/doc_figures.tcl write   [--build DIR] FILE...  rewrite each tagged figure in place
# A document states a figure of the landed design as `<!--fig:NAME-->VALUE` (the comment does not
# render): NAME says where the flow prints it, VALUE is the figure as this script formats it. `check`
# fails a tag whose value differs from the flow's, whose name the flow does not print, whose source
# the build does not hold (the check cannot run), or that is garbled (no value after it); a file
# without a tag fails (nothing would be checked). A section whose heading carries `<!-- flow -->`
# states only the flow's figures: a number with a unit in it that is not tagged fails too (a figure
# measured at another time is stated in another section, with its date and what it was measured on).
# Sources (under DIR, default build/; spec/ and tests/cases/ under the project):
#   layout   layout/gen.log: the generator's LAYOUT line        layout.w layout.h layout.area (um, um2)
#            + the area row's limit                              layout.margin (% under the limit)
#   sch      layout/comparator_dtc.spice: the schematic's LVS netlist, per device (M1, MD1, Msw1 ...)
#                                                                sch.DEV.w .l .nf .m .fw (W per finger)
#   check    layout/check/summary.txt: the layout check          check.pair.units .fingers .fw .rows,
#                                                                check.dummy.n .w
#   drc      drc/summary.txt                                     drc.magic drc.klayout (error counts)
#   pex      pex/summary.txt, pex/caps_c.txt                     pex.w pex.h pex.area, pex.cap.NET (fF),
#            pex.c.pair.NET pex.rc.pair.NET (fF), pex.rc_over_c, pex.rc.merged .dropped .resistors
#   fault    tests/cases/layout_faults/NAME.tcl, its redraw_units line   fault.NAME.w (um), .err (% off
#            the schematic's finger width)
#   wiring   sizer/wiring_dtc_target.txt: the wiring the DTC is sized for      wiring.ROLE (fF)
#   ci       results/short.txt: CI's judged records              ci.TOPO.SOURCE.ROW.CORNER_TEMP in the
#            row's unit; .ATTR for a record's key=value (mu, mu0, memory_v, mean: mV; d_*: ns; cm: V)
#   cace     cace/agree.txt: make cace-agree's printout           cace.TOPO.ROW, as CACE shows it
#   bandfull docs/band-full.txt: the full band run's committed report (scripts/band_report.tcl)
#                                                                bandfull.points .in .out, .out.TOPO,
#            .out_cm.CM, .out_od.MV, .out_1mv, .out_1mv.TOPO, .out_1mv_cm.CM (counts of points)
#   spec     spec/comparator.spec                                spec.ROW.limit (the row's unit),
#            spec.delay.overdrive (mV), spec.kickback.source_cap (fF)
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts check_spec.tcl]
source [file join $root scripts band_report.tcl]
namespace eval docfig {
    # a tag and the figure after it: {name value}
    variable tag_re {<!--fig:([A-Za-z0-9_.+-]+)-->(NaN|-?[0-9]+(?:\.[0-9]+)?)}
    # display digits per row (the spec's unit); a row not named here prints %g
    variable digits {delay 3 noise 1 offset 2 energy 2 kickback 0 area 0}
    # record attributes shown in another unit than their row's: scale (display per SI), digits
    variable attrs {mu {1e3 2} mu0 {1e3 2} memory_v {1e3 2} mean {1e3 2}
                    d_low {1e9 3} d_mid {1e9 3} d_high {1e9 3} cm {1 ""} wrong {1 ""} se_sigma {1e6 1}
                    sigma_noise_analysis {1e6 1}}
}

# a number as the documents write it: fixed digits, or %g; NaN stays NaN
proc docfig::fmt {v {d ""}} {
    if {[spec::isnan $v]} { return NaN }
    if {$d eq ""} { return [format %g [expr {round($v * 1e4) / 1e4}]] }
    set s [format %.${d}f $v]
    # (no expr on the way out: it would read "0.10" back as the number 0.1)
    if {$s eq "-[format %.${d}f 0]"} { return [format %.${d}f 0] }
    return $s
}

# "<LEAD> bbox W x H um, area A um2", the form the generator's and the extraction's lines share:
# PREFIX.w .h .area (LINE names the line in the error when there is none)
proc docfig::bbox {text lead prefix line} {
    if {![regexp -line "^$lead bbox (\[0-9.\]+) x (\[0-9.\]+) um, area (\[0-9.\]+) um2" $text -> w h a]} {
        error "no $line line"
    }
    dict create $prefix.w $w $prefix.h $h $prefix.area $a
}

proc docfig::from_layout_log {text} { bbox $text {LAYOUT \S+} layout LAYOUT }

proc docfig::from_netlist {text} {
    set f {}
    foreach line [split [regsub -all {\n\+} $text " "] \n] {
        if {![regexp {^X(\S+)\s} $line -> dev] || ![regexp {\ssky130_fd_pr__\S+} $line]} continue
        set p {nf 1 m 1}
        foreach {- k v} [regexp -all -inline {\s([A-Za-z]+)=(\S+)} $line] { dict set p [string tolower $k] $v }
        if {![dict exists $p w] || ![dict exists $p l]} { error "device $dev without W or L" }
        foreach k {w l nf m} { dict set f sch.$dev.$k [fmt [dict get $p $k]] }
        dict set f sch.$dev.fw [fmt [expr {[dict get $p w] / double([dict get $p nf])}]]
    }
    if {![dict size $f]} { error "no devices" }
    return $f
}

proc docfig::from_check {text} {
    if {![regexp -line {^CHECK PASS \S+: .* (\d+)\+\d+ units \((\d+)\+\d+ fingers of ([0-9./]+) um\) in (\d+) rows, .*dummies at both ends of every row \((\d+) x ([0-9./]+) um\)} \
              $text -> u nf fw r dn dw]} {
        error "no passing input-pair line"
    }
    dict create check.pair.units $u check.pair.fingers $nf check.pair.fw $fw check.pair.rows $r \
        check.dummy.n $dn check.dummy.w $dw
}

proc docfig::from_drc {text} {
    set f {}
    foreach deck {magic klayout} {
        if {![regexp -line "^DRC $deck (\\d+)\$" $text -> n]} { error "no count from $deck" }
        dict set f drc.$deck $n
    }
    return $f
}

proc docfig::from_pex {summary caps} {
    set f [bbox $summary {PEX layout:} pex {PEX layout}]
    foreach {- n c} [regexp -all -line -inline {^CAP\s+(\S+)\s+([0-9.]+) fF} $caps] { dict set f pex.cap.$n $c }
    if {[dict size $f] == 3} { error "no CAP lines" }
    # the R+C netlist: the resistors the merge drops and keeps, and its capacitance on the
    # differential nets against the C netlist's
    if {[regexp -line {^PEX rc: RMERGE (\d+) nodes merged .*, (\d+) elements dropped, (\d+) resistors left} $summary -> m d k]} {
        dict set f pex.rc.merged $m; dict set f pex.rc.dropped $d; dict set f pex.rc.resistors $k
    }
    set sum {c 0.0 rc 0.0}
    foreach {- x a b p q} [regexp -all -line -inline {^PEX (c|rc) pair (\S+)\s+(\S+)\s+([0-9.]+)\s+([0-9.]+) fF} $summary] {
        dict set f pex.$x.pair.$a $p; dict set f pex.$x.pair.$b $q
        dict set sum $x [expr {[dict get $sum $x] + $p + $q}]
    }
    if {[dict get $sum c] > 0} { dict set f pex.rc_over_c [fmt [expr {[dict get $sum rc] / [dict get $sum c]}] 2] }
    return $f
}

proc docfig::from_faults {dir} {
    set f {}
    foreach p [lsort [glob -nocomplain -directory $dir *.tcl]] {
        set fh [open $p]; set t [read $fh]; close $fh
        if {[regexp -line {^redraw_units\s+\S+\s+X(\S+)\s+\S+\s+([0-9.]+)} $t -> dev w]} {
            set n fault.[file rootname [file tail $p]]
            dict set f $n.w [fmt $w]
            dict set f $n.dev $dev
        }
    }
    return $f
}

# the wiring the DTC is sized for (fF per node role)
proc docfig::from_wiring {text} {
    set f {}
    foreach {- r c} [regexp -all -line -inline {^(\w+)\s+([0-9.]+)} $text] { dict set f wiring.$r [fmt $c] }
    if {![dict size $f]} { error "no wiring figures" }
    return $f
}

proc docfig::from_spec {spec} {
    set f {}
    dict for {id row} $spec {
        dict set f spec.$id.limit [fmt [dict get $row limit]]
        # the conditions the statement writes with a figure (SI in the table): mV and fF
        if {[dict exists $row overdrive]} { dict set f spec.$id.overdrive [fmt [expr {[dict get $row overdrive] * 1e3}]] }
        if {[dict exists $row source_cap]} { dict set f spec.$id.source_cap [fmt [expr {[dict get $row source_cap] * 1e15}]] }
    }
    return $f
}

# CI's judged records: TOPO CORNER TEMP SOURCE ROW VALUE key=value...
proc docfig::from_results {text spec} {
    variable digits; variable attrs
    set f {}
    # the records as the checker reads them (a file it would refuse gives no figure)
    dict for {key vx} [dict get [check::parse $text $spec results] figures] {
        lassign $key t c k src row
        lassign $vx v extras
        set n ci.$t.$src.$row.${c}_$k
        set d [expr {[dict exists $digits $row] ? [dict get $digits $row] : ""}]
        # (an expr whose result is NaN raises an error: NaN never enters one)
        if {[spec::isnan $v]} { dict set f $n NaN } else { dict set f $n [fmt [expr {$v / [dict get $spec $row scale]}] $d] }
        dict for {a x} [check::notes $extras] {
            if {![dict exists $attrs $a]} continue
            lassign [dict get $attrs $a] sc dd
            if {[spec::isnan $x]} { dict set f $n.$a NaN } else { dict set f $n.$a [fmt [expr {$x * $sc}] $dd] }
        }
    }
    return $f
}

# CACE's typical datasheet figures as make cace-agree printed them beside CI's ("AGREE DTC delay
# tt/27: CACE 3.851 ns, judged ..."): cace.TOPO.ROW, as CACE shows it
proc docfig::from_agree {text} {
    set f {}
    foreach {- t row v} [regexp -all -line -inline {^(?:AGREE|DISAGREE) (\S+) (\S+) \S+: CACE (\S+) } $text] {
        dict set f cace.$t.$row $v
    }
    if {![dict size $f]} { error "no CACE figures" }
    return $f
}

# the full band run's report: its counts (a report that fails its own check gives none)
proc docfig::from_bandfull {text} {
    set f {}
    dict for {k v} [band::counts [band::check_report $text band-full.txt]] { dict set f bandfull.$k $v }
    return $f
}

proc docfig::read_or {path} {
    if {![file readable $path]} { error "no $path" }
    set fh [open $path]; set t [read $fh]; close $fh; return $t
}

# every figure: {figs DICT missing DICT} where missing maps a source's prefix to why it is absent
proc docfig::collect {build root} {
    set figs {}; set missing {}
    set spec [spec::read]
    set figs [from_spec $spec]
    foreach {prefixes script} {
        {layout}    { from_layout_log [read_or $build/layout/gen.log] }
        {sch}       { from_netlist [read_or $build/layout/comparator_dtc.spice] }
        {check}     { from_check [read_or $build/layout/check/summary.txt] }
        {drc}       { from_drc [read_or $build/drc/summary.txt] }
        {pex}       { from_pex [read_or $build/pex/summary.txt] [read_or $build/pex/caps_c.txt] }
        {ci}        { from_results [read_or $build/results/short.txt] $spec }
        {cace}      { from_agree [read_or $build/cace/agree.txt] }
        {bandfull}  { from_bandfull [read_or [file join $root docs band-full.txt]] }
        {wiring}    { from_wiring [read_or [file join $root sizer wiring_dtc_target.txt]] }
    } {
        if {[catch $script f]} {
            foreach p $prefixes { dict set missing $p $f }
        } else { set figs [dict merge $figs $f] }
    }
    set figs [dict merge $figs [from_faults [file join $root tests cases layout_faults]]]
    # a redrawn device's error against the schematic's finger width, in %
    dict for {k v} $figs {
        if {![regexp {^(fault\.\S+)\.dev$} $k -> n]} continue
        if {[dict exists $figs sch.$v.fw]} {
            set fw [dict get $figs sch.$v.fw]
            dict set figs $n.err [fmt [expr {100.0 * ([dict get $figs $n.w] - $fw) / $fw}] 1]
        } elseif {[dict exists $missing sch]} {
            dict set missing fault "[dict get $missing sch] (a fault's error is taken against the schematic)"
        }
        dict unset figs $k
    }
    # the area's margin under its row, from the generator's box (not its rounded area)
    if {[dict exists $figs layout.w]} {
        set a [expr {[dict get $figs layout.w] * [dict get $figs layout.h]}]
        set lim [dict get $spec area limit]
        dict set figs layout.margin [fmt [expr {100.0 * ($lim - $a) / $lim}] 1]
    }
    list $figs $missing
}

# the tags of a text: {line name value} each; a tag without a value gives value ""
proc docfig::tags {text} {
    variable tag_re
    set out {}; set n 0
    foreach line [split $text \n] {
        incr n
        # a tag quoted in a code span is text, not a tag
        foreach r [regexp -all -indices -inline {`[^`]*`} $line] {
            set line [string replace $line {*}$r [string repeat " " [expr {[lindex $r 1] - [lindex $r 0] + 1}]]]
        }
        set i 0
        while {[set a [string first "<!--fig:" $line $i]] >= 0} {
            set rest [string range $line $a end]
            if {[regexp "^$tag_re" $rest all name val]} {
                lappend out [list $n $name $val]
                set i [expr {$a + [string length $all]}]
            } else {
                regexp {^<!--fig:([^ >]*)} $rest -> name
                set name [regsub {\-\-$} $name ""]
                lappend out [list $n $name ""]
                set i [expr {$a + 8}]
            }
        }
    }
    return $out
}

# numbers with a unit in the flow sections that no tag states: {line text} each
proc docfig::untagged {text} {
    set out {}; set n 0; set flow 0; set fence 0
    foreach line [split $text \n] {
        incr n
        if {[string match "```*" $line]} { set fence [expr {!$fence}]; continue }
        if {$fence} continue
        if {[regexp {^#+ } $line]} { set flow [string match "*<!-- flow -->*" $line]; continue }
        if {!$flow} continue
        set s [regsub -all {<!--fig:[^>]*-->(NaN|-?[0-9]+(\.[0-9]+)?)} $line "#"]
        set s [regsub -all {`[^`]*`} $s ""]
        set s [regsub -all {<!--.*?-->} $s ""]
        foreach {m} [regexp -all -inline {(?:^|[^A-Za-z0-9_.#])-?[0-9]+(?:\.[0-9]+)?\s*(?:um2|µm²|um|µm|fF|ns|µV|uV|mV|pJ|V|MHz|%|fingers|units)(?![A-Za-z0-9])} $s] {
            lappend out [list $n [string trim $m " (|,;:+"]]
        }
    }
    return $out
}

# check one file's text: a list of {verdict line message}
proc docfig::check_text {file text figs missing} {
    set out {}
    set tags [tags $text]
    if {![llength $tags]} { lappend out [list FAIL 0 "$file: no figure tags (nothing the flow prints is checked)"] }
    foreach t $tags {
        lassign $t n name val
        set where "$file:$n $name"
        if {$val eq ""} { lappend out [list FAIL $n "$where: garbled tag (no figure after it)"]; continue }
        if {[dict exists $figs $name]} {
            set want [dict get $figs $name]
            if {$val eq $want} {
                lappend out [list PASS $n "$where = $val"]
            } else {
                lappend out [list FAIL $n "$where: the document says $val, the flow prints $want"]
            }
            continue
        }
        set p [lindex [split $name .] 0]
        if {[dict exists $missing $p]} {
            lappend out [list FAIL $n "$where: cannot check ([dict get $missing $p])"]
        } else {
            lappend out [list FAIL $n "$where: the flow prints no such figure"]
        }
    }
    foreach u [untagged $text] {
        lassign $u n m
        lappend out [list FAIL $n "$file:$n: not tagged in a section of the flow's figures: '$m'"]
    }
    return $out
}

# the text with every tag's value set to the flow's; {text unknown-tags}
proc docfig::rewrite {text figs} {
    variable tag_re
    set unknown {}
    set out ""
    set i 0
    while {[regexp -indices -start $i $tag_re $text all nm vl]} {
        set name [string range $text {*}$nm]
        append out [string range $text $i [expr {[lindex $vl 0] - 1}]]
        if {[dict exists $figs $name]} { append out [dict get $figs $name] } else {
            append out [string range $text {*}$vl]; lappend unknown $name }
        set i [expr {[lindex $vl 1] + 1}]
    }
    append out [string range $text $i end]
    list $out $unknown
}

proc docfig::main {argv} {
    global root
    set mode [lindex $argv 0]
    set argv [lrange $argv 1 end]
    set build [file join $root build]
    if {[lindex $argv 0] eq "--build"} { set build [lindex $argv 1]; set argv [lrange $argv 2 end] }
    if {$mode ni {figures check write} || ($mode ne "figures" && ![llength $argv])} {
        puts stderr "usage: tclsh scripts/doc_figures.tcl figures|check|write \[--build DIR\] FILE..."
        return 2
    }
    lassign [collect $build $root] figs missing
    if {$mode eq "figures"} {
        dict for {k v} $figs { puts "$k $v" }
        dict for {k v} $missing { puts "$k.* missing: $v" }
        return [expr {[dict size $missing] ? 1 : 0}]
    }
    set np 0; set nf 0; set rc 0
    foreach file $argv {
        if {![file readable $file]} { puts "FAIL $file: cannot read"; incr nf; continue }
        set fh [open $file]; set text [read $fh]; close $fh
        if {$mode eq "write"} {
            lassign [rewrite $text $figs] new unknown
            if {$new ne $text} { set fh [open $file w]; puts -nonewline $fh $new; close $fh; puts "doc_figures: $file rewritten" }
            foreach u $unknown { puts "doc_figures: $file: $u not known (its source is not built, or no such figure)"; set rc 1 }
            continue
        }
        foreach r [check_text $file $text $figs $missing] {
            lassign $r v n msg
            puts "$v $msg"
            if {$v eq "PASS"} { incr np } else { incr nf }
        }
    }
    if {$mode eq "write"} { return $rc }
    puts "doc_figures: $np PASS, $nf FAIL"
    expr {$nf || !$np ? 1 : 0}
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [docfig::main $argv]
}
