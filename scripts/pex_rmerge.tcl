# Merge the tiny resistors of Magic's R+C netlist (extresist writes many of a few milliohm: vias
# and contacts in parallel, short metal pieces). A resistor below RMIN ohm joins its two nodes;
# the node kept is a subcircuit pin if one of the two is, else the shorter name. Resistors that
# end on one node after merging are dropped; capacitors and devices are renamed.
# Milliohm branches next to kilohm device and gate resistances change no figure, but they make
# the circuit matrix ill-conditioned (the transient stops with "timestep too small").
# usage: tclsh scripts/pex_rmerge.tcl IN.spice OUT.spice [RMIN=1]
lassign $argv fin fout rmin
if {$rmin eq ""} { set rmin 1.0 }
set f [open $fin]; set txt [read $f]; close $f
regsub -all {\n\+} $txt { } txt
set lines [split $txt \n]
set pins {}
foreach l $lines { if {[regexp {^\.subckt\s+\S+\s+(.*)$} $l -> p]} { set pins $p } }
array set up {}
proc find {n} { global up; while {[info exists up($n)] && $up($n) ne $n} { set n $up($n) }; return $n }
proc val {s} {
  if {[regexp -nocase {^([0-9.eE+-]+)(meg|[fpnumk]?)$} $s -> v u]} {
    set m [dict create "" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6]
    return [expr {$v * [dict get $m [string tolower $u]]}]
  }
  return 1e30
}
set nm 0
foreach l $lines {
  if {![regexp {^R\S*\s+(\S+)\s+(\S+)\s+(\S+)} $l -> a b v]} continue
  if {[val $v] >= $rmin} continue
  set ra [find $a]; set rb [find $b]
  if {$ra eq $rb} continue
  # keep a pin, else the shorter (then alphabetically first) name
  set keep $ra; set drop $rb
  if {$rb in $pins && $ra ni $pins} { set keep $rb; set drop $ra } elseif {!($ra in $pins) && !($rb in $pins)} {
    if {[string length $rb] < [string length $ra] || ([string length $rb] == [string length $ra] && [string compare $rb $ra] < 0)} { set keep $rb; set drop $ra }
  }
  set up($drop) $keep; set up($keep) $keep
  incr nm
}
set out {}; set nr 0; set nd 0
foreach l $lines {
  if {[regexp {^([RCX]\S*)\s+(.*)$} $l -> name rest]} {
    set t [split [regsub -all {\s+} [string trim $rest] " "]]
    set kind [string index $name 0]
    set nn [expr {$kind eq "X" ? 4 : 2}]
    if {$kind eq "X"} {
      # device: the node list ends before the model name
      set nn 0; foreach tok $t { if {[string match sky130_* $tok] || [string match *=* $tok]} break; incr nn }
    }
    set nodes {}
    foreach n [lrange $t 0 [expr {$nn - 1}]] { lappend nodes [find $n] }
    if {$kind eq "R" && [val [lindex $t 2]] < $rmin} { incr nd; continue }
    if {$kind in {R C} && [lindex $nodes 0] eq [lindex $nodes 1]} { incr nd; continue }
    lappend out "$name [join $nodes { }] [join [lrange $t $nn end] { }]"
    if {$kind eq "R"} { incr nr }
  } else {
    lappend out $l
  }
}
set f [open $fout w]; puts -nonewline $f [join $out \n]; close $f
puts "RMERGE $nm nodes merged (R < $rmin ohm), $nd elements dropped, $nr resistors left"
