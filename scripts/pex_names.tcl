# Give an extracted (flat) netlist the schematic's names, so that benches that probe internal
# nodes (x1.fn, x1.clki) or devices (x1.xm1) run on it as on the schematic netlist:
#   - nets: the hierarchical prefix Magic adds to a subcell's net (Xctrlpair.FN, Xctrlpair.FN.t2)
#     is dropped (FN, FN.t2); the flat names are unique in this cell.
#   - devices: each extracted transistor is matched to the schematic device with the same model,
#     gate and source/drain nets (either order) and L; the units of a multi-finger device are
#     named XM1, XM1_1, XM1_2 ... in netlist order. An unmatched device keeps its name.
# usage: tclsh scripts/pex_names.tcl IN.spice SCHEMATIC_LVS.spice OUT.spice
lassign $argv fin fsch fout
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; regsub -all {\n\+} $t { } t; return $t }
proc base {n} { regsub {\.[nt]\d+$} $n {} b; return $b }
# schematic devices: key -> list of names
array set SCH {}
foreach l [split [slurp $fsch] \n] {
  if {![regexp {^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_\S+)\s+(.*)$} $l -> name d g s b model rest]} continue
  regexp {\mL=(\S+)} $rest -> L
  set sd [lsort [list $d $s]]
  lappend SCH([list $model $g {*}$sd [expr {double($L)}]]) $name
}
set out {}; array set used {}; set nmatch 0; set ndev 0
foreach l [split [slurp $fin] \n] {
  # nets: drop the hierarchical prefix of every node token (subckt header, devices, R, C)
  if {[regexp {^(\.subckt|[XRC])} $l]} {
    set toks {}
    foreach t [split $l " "] {
      if {$t ne "" && ![string match *=* $t] && [regexp {^X[^.\s]+\.(\S+)$} $t -> rest]} { set t $rest }
      lappend toks $t
    }
    set l [join $toks " "]
  }
  if {[regexp {^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_\S+)\s+(.*)$} $l -> name d g s b model rest]} {
    incr ndev
    set L 0; regexp {\ml=(\S+)} $rest -> L
    set sd [lsort [list [base $d] [base $s]]]
    set key [list $model [base $g] {*}$sd [expr {double($L)}]]
    if {[info exists SCH($key)]} {
      # the schematic devices with this key, in turn (two dummies share one key)
      set names $SCH($key)
      set k [expr {[info exists used($key)] ? $used($key) : 0}]
      set used($key) [expr {$k + 1}]
      set sname [lindex $names [expr {$k % [llength $names]}]]
      set unit [expr {$k / [llength $names]}]
      set new "X$sname[expr {$unit ? "_$unit" : ""}]"
      set l "$new $d $g $s $b $model $rest"
      incr nmatch
    }
  }
  lappend out $l
}
set h [open $fout w]; puts -nonewline $h [join $out \n]; close $h
puts "NAMES $nmatch of $ndev devices named after the schematic"
