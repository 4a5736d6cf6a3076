# Layout check of the DTC input pair, read from the layout itself (not from the generator):
#   1. a p+ substrate guard ring (tap diffusion with contacts) closes around every transistor of
#      the pair cell;
#   2. the active units form two groups (by gate net) of equal count and width whose centroids
#      coincide (common centroid, both axes, to 5 nm);
#   3. both ends of the row are dummies: transistors with gate, source and drain on VSS;
#   4. the ring is tied to VSS (its contacts, li, metal1 and via1 reach a metal2 track labelled VSS).
# Connectivity comes from Magic's extraction of the cell, positions from the placed instances,
# the ring from the cell's paint.
# run: MAGDIR=mag DEVDIR=build/layout/dev OUT=build/layout/check \
#      magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc scripts/check_layout.tcl
# Prints "CHECK PASS ..." and exits 0, or "CHECK FAIL: reason" and exits 1.
set ROOT [file normalize [file join [file dirname [info script]] ..]]
set MAGDIR [file normalize [expr {[info exists env(MAGDIR)] ? $env(MAGDIR) : "$ROOT/mag"}]]
set DEVDIR [file normalize [expr {[info exists env(DEVDIR)] ? $env(DEVDIR) : "$ROOT/build/layout/dev"}]]
set OUT    [file normalize [expr {[info exists env(OUT)] ? $env(OUT) : "$ROOT/build/layout/check"}]]
set CELL   [expr {[info exists env(PAIRCELL)] ? $env(PAIRCELL) : "dtc_inpair"}]
file mkdir $OUT
addpath $DEVDIR
addpath $MAGDIR

proc fail {msg} { puts "CHECK FAIL: $msg"; flush stdout; exit 1 }

if {![file exists $MAGDIR/$CELL.mag]} { fail "no $CELL.mag in $MAGDIR" }
load $CELL
select top cell

# ---- connectivity: extract the cell, read the hierarchical netlist
extract path $OUT
extract all
ext2spice lvs
ext2spice -p $OUT -o $OUT/$CELL.spice
set f [open $OUT/$CELL.spice]; set txt [read $f]; close $f
regsub -all {\n\+} $txt " " txt   ;# continuation lines
set sub ""; array set ports {}; array set body {}
foreach line [split $txt \n] {
  if {[regexp {^\.subckt (\S+) (.*)$} $line -> sub p]} { set ports($sub) $p; set body($sub) {}; continue }
  if {[regexp {^\.ends} $line]} { set sub ""; continue }
  if {$sub ne "" && [regexp {^X} $line]} { lappend body($sub) $line }
}
if {![info exists body($CELL)]} { fail "extraction of $CELL gave no subcircuit" }
# resolve a subcircuit instance down to its transistor: {d g s w l} in terms of the caller's nets
proc resolve {cell nets} {
  global ports body
  if {![info exists body($cell)]} { return {} }
  array set map {}
  foreach p $ports($cell) n $nets { set map($p) $n }
  set out {}
  foreach line $body($cell) {
    set t [split [regsub -all {\s+} [string trim $line] " "]]
    set model ""; set w 0; set l 0; set pins {}
    foreach tok [lrange $t 1 end] {
      if {[regexp {^w=(\S+)} $tok -> w] || [regexp {^l=(\S+)} $tok -> l] || [regexp {=} $tok]} continue
      if {$model eq "" && ([string match sky130_* $tok] || [info exists body($tok)])} { set model $tok; continue }
      if {$model eq ""} { lappend pins $tok }
    }
    set mapped {}
    foreach p $pins { lappend mapped [expr {[info exists map($p)] ? $map($p) : "?$p"}] }
    if {[string match sky130_fd_pr__* $model]} {
      lassign $mapped d g s b
      lappend out [list $d $g $s $w $l]
    } else {
      set out [concat $out [resolve $model $mapped]]
    }
  }
  return $out
}

# ---- instances: nets from the netlist, positions from Magic
set units {}
foreach line $body($CELL) {
  set t [split [regsub -all {\s+} [string trim $line] " "]]
  set inst [string range [lindex $t 0] 1 end]
  set cellname [lindex $t end]
  set devs [resolve $cellname [lrange $t 1 end-1]]
  if {[llength $devs] == 0} continue
  select cell $inst
  set bb [box values]
  if {[llength $bb] != 4} { fail "cannot locate instance $inst" }
  # a unit may hold several fingers (one generated cell): one gate net, widths added; drain and
  # source of the unit are "VSS" only if every finger's are
  set gs {}; set wsum 0.0; set dd VSS; set ss VSS; set l 0
  foreach dv $devs { lassign $dv d g s w l
    if {$g ni $gs} { lappend gs $g }
    set wsum [expr {$wsum + $w}]
    if {$d ne "VSS"} { set dd $d }
    if {$s ne "VSS"} { set ss $s } }
  if {[llength $gs] != 1} { fail "unit $inst has fingers on different gate nets: $gs" }
  lappend units [list $inst $dd [lindex $gs 0] $ss $wsum $l {*}$bb [llength $devs]]
}
if {[llength $units] < 4} { fail "found [llength $units] transistors in $CELL, expected an input pair" }
set units [lsort -integer -index 6 $units]

# ---- 3. dummies at both ends
proc isdummy {u} { lassign $u inst d g s; expr {$d eq "VSS" && $g eq "VSS" && $s eq "VSS"} }
foreach end {0 end} side {left right} {
  set u [lindex $units $end]
  if {![isdummy $u]} { fail "no dummy at the $side end of $CELL ([lindex $u 0]: d=[lindex $u 1] g=[lindex $u 2] s=[lindex $u 3])" }
}

# ---- 2. common centroid of the two active groups
array set grp {}
foreach u $units { if {![isdummy $u]} { lappend grp([lindex $u 2]) $u } }
set gates [array names grp]
if {[llength $gates] != 2} { fail "expected two input gate nets in the pair, found: $gates" }
lassign $gates ga gb
if {[llength $grp($ga)] != [llength $grp($gb)]} { fail "unequal unit counts: $ga [llength $grp($ga)], $gb [llength $grp($gb)]" }
foreach n $gates {
  set sw 0.0; set sx 0.0; set sy 0.0
  foreach u $grp($n) {
    lassign $u inst d g s w l x1 y1 x2 y2
    set sw [expr {$sw + $w}]
    set sx [expr {$sx + $w * ($x1 + $x2) / 2.0}]
    set sy [expr {$sy + $w * ($y1 + $y2) / 2.0}]
  }
  set W($n) $sw; set CX($n) [expr {$sx / $sw}]; set CY($n) [expr {$sy / $sw}]
}
if {abs($W($ga) - $W($gb)) > 1e-6} { fail "unequal total width: $ga $W($ga), $gb $W($gb)" }
if {abs($CX($ga) - $CX($gb)) > 1 || abs($CY($ga) - $CY($gb)) > 1} {
  fail [format "not common-centroid: %s at (%.3f, %.3f) um, %s at (%.3f, %.3f) um" \
    $ga [expr {$CX($ga)/200}] [expr {$CY($ga)/200}] $gb [expr {$CX($gb)/200}] [expr {$CY($gb)/200}]]
}

# ---- 1. guard ring: tap paint of the cell (read from the saved view)
set f [open $MAGDIR/$CELL.mag]; set mag [read $f]; close $f
set taps {}; set conts {}; set layer ""
foreach line [split $mag \n] {
  if {[regexp {^<< (\S+) >>} $line -> layer]} continue
  if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c e]} {
    if {$layer in {mvpsubdiff psubdiff mvpsubdiffcont psubdiffcont}} { lappend taps [list $a $b $c $e] }
    if {$layer in {mvpsubdiffcont psubdiffcont}} { lappend conts [list $a $b $c $e] }
  }
}
if {[llength $taps] == 0} { fail "no guard ring: $CELL has no p+ tap diffusion" }
if {[llength $conts] == 0} { fail "guard ring has no contacts" }
set R {1e9 1e9 -1e9 -1e9}
foreach r $taps { lassign $r a b c e; lassign $R x1 y1 x2 y2
  set R [list [expr {min($x1,$a)}] [expr {min($y1,$b)}] [expr {max($x2,$c)}] [expr {max($y2,$e)}]] }
lassign $R rx1 ry1 rx2 ry2
# every side of the ring's outline must be covered without a gap
proc covered {rects axis at lo hi} {
  set iv {}
  foreach r $rects {
    lassign $r a b c e
    if {$axis eq "x"} { if {$a <= $at && $at < $c} { lappend iv [list $b $e] } } else { if {$b <= $at && $at < $e} { lappend iv [list $a $c] } }
  }
  set pos $lo
  foreach i [lsort -integer -index 0 $iv] { lassign $i p q; if {$p > $pos} { return $pos }; if {$q > $pos} { set pos $q } }
  return [expr {$pos >= $hi ? "ok" : $pos}]
}
foreach {side axis at lo hi} [list left x $rx1 $ry1 $ry2 right x [expr {$rx2-1}] $ry1 $ry2 \
                                   bottom y $ry1 $rx1 $rx2 top y [expr {$ry2-1}] $rx1 $rx2] {
  set c [covered $taps $axis $at $lo $hi]
  if {$c ne "ok"} { fail [format "guard ring open on the %s side at %.3f um" $side [expr {$c/200.0}]] }
}
# the ring's inner edge: every transistor must lie inside it
foreach u $units {
  lassign $u inst d g s w l x1 y1 x2 y2
  foreach r $taps {
    lassign $r a b c e
    if {$a < $x2 && $c > $x1 && $b < $y2 && $e > $y1} { fail "tap overlaps transistor $inst" }
  }
  if {!($x1 > $rx1 && $x2 < $rx2 && $y1 > $ry1 && $y2 < $ry2)} { fail "transistor $inst is outside the guard ring" }
}
# ---- 4. the ring is tied to VSS: ring tap -> (li, mcon) -> metal1 -> via1 -> metal2 labelled
# VSS, followed through the cell's paint (rectangles that touch are connected)
proc touch {p q} { lassign $p a b c e; lassign $q f g h i; expr {$a <= $h && $f <= $c && $b <= $i && $g <= $e} }
proc component {rects seeds} {
  # rectangles of `rects` connected (touching) to any of `seeds`
  set in {}; set todo $seeds
  while {[llength $todo]} {
    set nxt {}
    foreach r $rects { if {$r in $in} continue
      foreach q $todo { if {[touch $r $q]} { lappend in $r; lappend nxt $r; break } } }
    set todo $nxt
  }
  return $in
}
array set LR {}; set labs {}
foreach line [split $mag \n] {
  if {[regexp {^<< (\S+) >>} $line -> layer]} continue
  if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c e]} { lappend LR($layer) [list $a $b $c $e] }
  if {[regexp {^[fr]label (\S+) (?:\S+ )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> ly a b c e n]} { lappend labs [list $ly $a $b $c $e $n] }
}
foreach ly {locali viali metal1 via1 metal2} { if {![info exists LR($ly)]} { set LR($ly) {} } }
set li [component $LR(locali) $conts]
set m1 [component $LR(metal1) [component $LR(viali) $li]]
set v1 {}; foreach r $LR(via1) { foreach q $m1 { if {[touch $r $q]} { lappend v1 $r; break } } }
set m2 [component $LR(metal2) $v1]
set vssok 0
foreach lb $labs { lassign $lb ly a b c e n
  if {$ly eq "metal2" && $n eq "VSS"} { foreach q $m2 { if {[touch [list $a $b $c $e] $q]} { set vssok 1 } } } }
if {!$vssok} { fail "guard ring of $CELL is not connected to VSS" }

set na [llength $grp($ga)]
set nfa 0; foreach u $grp($ga) { incr nfa [lindex $u end] }
puts [format "CHECK PASS %s: guard ring closed and on VSS, %d+%d units (%d+%d fingers) common-centroid (%s/%s at x=%.3f um), dummies at both ends" \
  $CELL $na $na $nfa $nfa $ga $gb [expr {$CX($ga)/200}]]
quit -noprompt
