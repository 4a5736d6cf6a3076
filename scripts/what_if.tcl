# What-if netlists of a cell for a sizing study (docs/dtc-feasibility.md): the schematic's
# simulation netlist with instance sizes changed and, optionally, the routing capacitance of an
# extraction lumped onto each net. Not a sign-off view: a study of which sizes could hold the
# table once the layout's wiring is on the nodes.
# usage: tclsh scripts/what_if.tcl IN.spice OUT.spice [--caps FILE] [--scale S] [DEV=W[/L[/nf]] ...]
#   --caps FILE  per-net capacitance, "CAP NET fF" lines (scripts/pex_caps.tcl on an extracted
#                netlist); every net but VDD/VSS gets S x that value to VSS inside the subcircuit
#   --scale S    multiple of the extracted routing (default 1; 0.5 = a layout with half the wiring)
#   DEV=...      instance XDEV gets W (and L, nf) as given, e.g. Mtail1=3/0.75 M1=64/0.5/14
# Lumped to VSS, coupling capacitance counts as ground capacitance (no Miller doubling, no
# differential coupling): checked against the C-extracted netlist of the same layout, tt/27 C,
# delay 2.10 vs 2.13 ns, energy 5.40 vs 5.72 pJ (the extraction's clock-pin charge is the rest).
proc usage {} { puts stderr "usage: tclsh scripts/what_if.tcl IN.spice OUT.spice \[--caps FILE\] \[--scale S\] \[DEV=W\[/L\[/nf\]\] ...\]"; exit 2 }
if {[llength $argv] < 2} usage
set rest [lassign $argv in out]
set capsfile ""; set scale 1.0; set sizes {}
while {[llength $rest]} {
    set rest [lassign $rest a]
    switch -glob -- $a {
        --caps  { set rest [lassign $rest capsfile] }
        --scale { set rest [lassign $rest scale]
                  if {![string is double -strict $scale] || $scale < 0} { puts stderr "what_if: bad --scale '$scale'"; exit 1 } }
        *=*     { lassign [split $a =] d v; lassign [split $v /] w l nf
                  foreach x [list $w $l $nf] { if {$x ne "" && ![string is double -strict $x]} { puts stderr "what_if: bad size '$a'"; exit 1 } }
                  dict set sizes $d [list $w $l $nf] }
        default usage
    }
}
set f [open $in]; set t [read $f]; close $f
regsub -all {\n\+} $t { } t   ;# xschem continues long instance lines with "+"
set found {}
set lines {}
foreach l [split $t \n] {
    if {[regexp {^X(\S+) } $l -> d] && [dict exists $sizes $d]} {
        lassign [dict get $sizes $d] w ln nf
        regsub { W=[0-9.]+ } $l " W=$w " l
        if {$ln ne ""} { regsub { L=[0-9.]+ } $l " L=$ln " l }
        if {$nf ne ""} { regsub { nf=[0-9]+ } $l " nf=$nf " l }
        lappend found $d
    }
    lappend lines $l
}
foreach d [dict keys $sizes] { if {$d ni $found} { puts stderr "what_if: no instance X$d in $in"; exit 1 } }
set caps ""
if {$capsfile ne ""} {
    set f [open $capsfile]
    foreach l [split [read $f] \n] {
        if {[regexp {^CAP\s+(\S+)\s+([0-9.eE+-]+)\s+fF} $l -> n c] && $n ni {VDD VSS}} {
            append caps "Cwire_$n $n VSS [format %.4g [expr {$scale * $c}]]f\n"
        }
    }
    close $f
    if {$caps eq ""} { puts stderr "what_if: no CAP lines in $capsfile"; exit 1 }
}
set t [join $lines \n]
if {![regsub {\n\.ends} $t "\n$caps.ends" t]} { puts stderr "what_if: no .ends in $in"; exit 1 }
set f [open $out.tmp w]; puts -nonewline $f $t; close $f
file rename -force $out.tmp $out
