# tcltest suite: every term of the layout check (scripts/check_layout.tcl) has a planted layout
# fault that fails on it while the rest hold (scripts/layout_faults.sh, make layout-faults; the
# faults run in CI there), and every term with a limit has a case on each side of it. This suite
# holds the cases against the check's text: a term added without a case, a case whose "# expect:"
# no longer names its term, or a limit with a case on one side only fails here.
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }

# The terms: a message the check prints for each, and the faults that must fail on it, each with the
# message it fails with (its "# expect:" line must match it, and it must be this term's); a term no
# layout damage can reach alone says why instead.
set terms {
    {no dtc_inpair.mag in /x/mag}                                   {} {the cell file missing: no layout to damage (make check-layout on a copy without it)}
    {extraction of dtc_inpair gave no subcircuit}                   {} {Magic wrote a netlist without the cell's subcircuit: not a layout a copy can hold}
    {extraction of dtc_inpair wrote no netlist (an empty or unreadable cell)} {
        inpair_emptied {extraction of dtc_inpair wrote no netlist (an empty or unreadable cell)}} {}
    {cannot locate instance XM1_0}                                  {} {Magic cannot select an instance it extracted}
    {unit XM1_0 has fingers on different gate nets: INP INN}        {} {a generated device cell has one gate net}
    {found 3 transistors in dtc_inpair, expected an input pair}     {} {reached only through an emptied cell, which stops at its extraction first}
    {no guard ring: dtc_inpair has no p+ tap diffusion} {
        ring_deleted  {no guard ring: dtc_inpair has no p+ tap diffusion}
        ring_stripped {no guard ring: dtc_inpair has no p+ tap diffusion}} {}
    {guard ring has no contacts} {ring_no_contacts {guard ring has no contacts}} {}
    {guard ring open on the left side at 8.500 um} {
        ring_gap        {guard ring open on the left side at 8.500 um}
        ring_gap_right  {guard ring open on the right side at 8.500 um}
        ring_gap_top    {guard ring open on the top side at 10.000 um}
        ring_gap_bottom {guard ring open on the bottom side at 10.000 um}} {}
    {tap overlaps transistor XMD1_0} {dummy_on_ring {tap overlaps transistor XMD1_0}} {}
    {transistor XMD1_0 is outside the guard ring} {dummy_outside_ring {transistor XMD1_0 is outside the guard ring}} {}
    {guard ring of dtc_inpair is not connected to VSS} {ring_not_vss {guard ring of dtc_inpair is not connected to VSS}} {}
    {no dummy at the left end of row 1 of dtc_inpair (XM1_0: d=SN g=INP s=TAIL)} {
        one_dummy_missing        {no dummy at the left end of row 1 of dtc_inpair (XM1_0: d=SN g=INP s=TAIL)}
        dummy_missing_right_row1 {no dummy at the right end of row 1 of dtc_inpair (XM2_1: d=SP g=INN s=TAIL)}
        dummy_missing_left_row2  {no dummy at the left end of row 2 of dtc_inpair (XM2_2: d=SP g=INN s=TAIL)}
        dummy_missing_right_row2 {no dummy at the right end of row 2 of dtc_inpair (XM1_3: d=SN g=INP s=TAIL)}} {}
    {expected two input gate nets in the pair, found: INN m1_2188_1510# INP} {
        pair_gate_open {expected two input gate nets in the pair, found: INN m1_2188_1510# INP}} {}
    {unequal unit counts: INN 4, INP 3} {pair_count_unequal {unequal unit counts: INN 4, INP 3}} {}
    {unequal total width: INN 96.0, INP 95.8} {pair_width_unequal {unequal total width: INN 96.0, INP 95.8}} {}
    {not common-centroid: INN at (10.775, 8.880) um, INP at (10.781, 8.880) um} {
        centroid_shift_6 {not common-centroid: INN at (10.775, 8.880) um, INP at (10.781, 8.880) um}
        centroid_west_6  {not common-centroid: INN at (10.775, 8.880) um, INP at (10.769, 8.880) um}
        centroid_y_6     {not common-centroid: INN at (10.775, 8.880) um, INP at (10.775, 8.886) um}
        centroid_south_6 {not common-centroid: INN at (10.775, 8.880) um, INP at (10.775, 8.874) um}} {}
    {no schematic netlist /x/comparator_dtc.spice}                  {} {the schematic's netlist missing: not a layout}
    {no dtc_ctrlpair.mag in /x/mag}                                 {} {the cell file missing: no layout to damage}
    {dtc_ctrlpair has no deep n-well} {dnw_removed {dtc_ctrlpair has no deep n-well}} {}
    {XMsw1: body SN is not its source FN}                           {} {a schematic's body net, read from its netlist: not a layout}
    {XMsw1 (finger at 8.78, 2.01 um) is not inside deep n-well}     {} {a finger outside the deep n-well ties its p-well tap's net to the substrate, so the switch is first not found (msw1_outside_dnw)}
    {XMsw1 (finger at 9.57, 2.01 um) lies in n-well, not in a p-well} {
        nwell_over_pwell {XMsw1 (finger at 9.57, 2.01 um) lies in n-well, not in a p-well}} {}
    {XMsw1: its p-well is extracted on w_1628_306#, not on its source SN (no tap on SN, or not isolated)} {
        pwell_tap_removed {XMsw1: its p-well is extracted on w_1628_306#, not on its source SN (no tap on SN, or not isolated)}} {}
    {XMsw1 (d=FN g=FP s=SN) not found in dtc_ctrlpair} {
        msw1_deleted     {XMsw1 (d=FN g=FP s=SN) not found in dtc_ctrlpair}
        msw1_outside_dnw {XMsw1 (d=FN g=FP s=SN) not found in dtc_ctrlpair}} {}
    {n-well ring of the deep n-well at (7.11, 0.50) um open on the left side at 7.000 um} {
        nwell_ring_gap_left   {n-well ring of the deep n-well at (7.11, 0.50) um open on the left side at 7.000 um}
        nwell_ring_gap_right  {n-well ring of the deep n-well at (7.11, 0.50) um open on the right side at 7.000 um}
        nwell_ring_gap_top    {n-well ring of the deep n-well at (7.11, 0.50) um open on the top side at 9.500 um}
        nwell_ring_gap_bottom {n-well ring of the deep n-well at (7.11, 0.50) um open on the bottom side at 9.500 um}
        nwell_band_inner_left {n-well ring of the deep n-well at (7.11, 0.50) um open on the left side at 1.530 um}
        nwell_band_outer_top  {n-well ring of the deep n-well at (7.11, 0.50) um open on the top side at 8.500 um}} {}
    {the n-well ring of the deep n-well at (7.11, 0.5) um has no n-tap} {
        nwell_ring_no_tap {the n-well ring of the deep n-well at (7.11, 0.5) um has no n-tap}} {}
    {the n-well ring of the deep n-well at (7.11, 0.5) um is not tied to VDD} {
        nwell_ring_not_vdd {the n-well ring of the deep n-well at (7.11, 0.5) um is not tied to VDD}} {}
}
# the limits: term -> faults inside it (layout-clean) and just past it (layout)
set limits {
    centroid {inside {centroid_shift_4 centroid_y_4} past {centroid_shift_6 centroid_west_6 centroid_y_6 centroid_south_6}}
}

# every fail call of the check, as a pattern of the message it prints ($var, [cmd], %s -> .*)
proc fail_patterns {} {
    set out {}
    foreach line [split [slurp [file join $::root scripts check_layout.tcl]] \n] {
        if {![regexp {\mfail (?:\[format )?"((?:[^"\\]|\\.)*)"} $line -> m]} continue
        if {[string match "proc fail*" [string trim $line]]} continue
        # every substitution (format field, [command], $variable) a marker, the rest literal
        set m [regsub -all {%[-0-9.]*[sdgf]} $m \x01]
        set m [regsub -all {\[[^]]*\]} $m \x01]
        set m [regsub -all {\$[A-Za-z_:]+(?:\([^)]*\))?} $m \x01]
        set re [string map {\x01 .*} [regsub -all {[][\\^$.|?*+(){}]} $m {\\&}]]
        lappend out "^$re\$"
    }
    return $out
}
# a fault's file, its check and expect lines
proc fault {name} {
    foreach d [list [file join $::here cases layout_faults] [file join $::here fixtures layout_faults]] {
        foreach e {tcl awk} {
            set f [file join $d $name.$e]
            if {![file exists $f]} continue
            set t [slurp $f]; set check ""; set expect ""
            regexp -line {^# check: *(\S+)} $t -> check
            regexp -line {^# expect: *(.*\S)} $t -> expect
            return [list $f $check $expect]
        }
    }
    return {}
}

test terms-1 {every message the check can fail with is a term of this table} -body {
    set msgs [lmap {m f w} $terms {set m}]
    set orphan {}
    foreach re [fail_patterns] {
        set hit 0
        foreach m $msgs { if {[regexp -- $re $m]} { set hit 1; break } }
        if {!$hit} { lappend orphan $re }
    }
    list [llength [fail_patterns]] $orphan
} -result {28 {}}

test terms-2 {each term of the table is a message the check prints} -body {
    set pats [fail_patterns]
    set bad {}
    foreach {m f w} $terms {
        set hit 0
        foreach re $pats { if {[regexp -- $re $m]} { set hit 1; break } }
        if {!$hit} { lappend bad $m }
    }
    set bad
} -result {}

# the fail pattern a message is printed by
proc term_of {msg} { foreach re [fail_patterns] { if {[regexp -- $re $msg]} { return $re } }; return "" }
test terms-3 {each term has a fault that fails on it (its expect line matches its message, one of this term's), or says why none can} -body {
    set bad {}
    foreach {m faults why} $terms {
        if {![llength $faults] && $why eq ""} { lappend bad "$m: no fault and no reason" }
        foreach {n msg} $faults {
            lassign [fault $n] f check expect
            if {$f eq ""} { lappend bad "$n: no such fault"; continue }
            if {$check ne "layout"} { lappend bad "$n: check '$check', not layout"; continue }
            if {$expect eq ""} { lappend bad "$n: no expect line"; continue }
            if {![regexp -- $expect $msg]} { lappend bad "$n: '$expect' does not match '$msg'" }
            if {[term_of $msg] ne [term_of $m]} { lappend bad "$n: '$msg' is not the term '$m'" }
        }
    }
    set bad
} -result {}

test terms-4 {every layout fault is in the table (a fault that names no term would test nothing stated)} -body {
    set listed [concat {*}[lmap {m f w} $terms {dict keys $f}] {*}[lmap {k v} $limits {concat [dict get $v inside] [dict get $v past]}]]
    set missing {}
    foreach f [glob -nocomplain [file join $here cases layout_faults *.tcl] [file join $here cases layout_faults *.awk] \
                   [file join $here fixtures layout_faults *.tcl] [file join $here fixtures layout_faults *.awk]] {
        set n [file rootname [file tail $f]]
        lassign [fault $n] - check
        if {$check in {layout layout-clean} && $n ni $listed} { lappend missing $n }
    }
    lsort $missing
} -result {}

test terms-5 {the centroid's 5 nm: cases inside it must pass, cases past it fail on it, on both axes and both signs} -body {
    set r {}
    foreach n [dict get $limits centroid inside] { lappend r $n [lindex [fault $n] 1] }
    foreach n [dict get $limits centroid past] { lappend r $n [lindex [fault $n] 1] }
    set r
} -result {centroid_shift_4 layout-clean centroid_y_4 layout-clean centroid_shift_6 layout centroid_west_6 layout centroid_y_6 layout centroid_south_6 layout}

test terms-6 {the centroid's limit in the check is the 5 nm its header states (1 internal unit), on both axes} -body {
    set t [slurp [file join $root scripts check_layout.tcl]]
    list [regexp {coincide \(common centroid, both axes, to 5 nm\)} $t] \
         [regexp {abs\(\$CX\(\$ga\) - \$CX\(\$gb\)\) > 1 \|\| abs\(\$CY\(\$ga\) - \$CY\(\$gb\)\) > 1\M} $t]
} -result {1 1}

cleanupTests
