# Layout check of the DTC, read from the layout itself (not from the generator).
# The input pair (cell PAIRCELL, default dtc_inpair):
#   1. a p+ substrate guard ring (tap diffusion with contacts) closes around every transistor of
#      the pair cell;
#   2. the active units form two groups (by gate net) of equal count and width whose centroids
#      coincide (common centroid, both axes, to 5 nm), in one or more rows;
#   3. both ends of every row are dummies: transistors with gate, source and drain on VSS;
#   4. the ring is tied to VSS (its contacts, li, metal1 and via1 reach a metal2 track labelled VSS).
# The isolated p-wells (cell ISOCELL, default dtc_ctrlpair): every nfet of the schematic (NETLIST,
# default build/layout/comparator_dtc.spice) whose body is not VSS
#   5. is drawn (gate and source/drain nets as in the schematic), inside deep n-well and outside
#      n-well, and its body (the p-well it sits in) is extracted on the schematic's body net,
#      which is its source: the p-well's tap is on that net, and not on the substrate;
#   6. each deep n-well has its n-well ring: n-well over the band from 0.4 um outside to 1.03 um
#      inside its edge, closed all round, with n-taps that reach a metal2 track labelled VDD.
# Connectivity comes from Magic's extraction of the cells, positions from the placed instances
# and the extracted devices, wells and rings from the cells' paint. The ring (1, 4) is judged before
# the rows (3) and the centroid (2): the dummies are tied to VSS through it, so a ring cut from VSS
# would otherwise read as dummies missing.
# run: MAGDIR=mag DEVDIR=build/layout/dev OUT=build/layout/check \
#      magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc scripts/check_layout.tcl
# Prints "CHECK PASS ..." per part and exits 0, or "CHECK FAIL: reason" and exits 1. A whole run
# ends on "CHECK PASS isolated wells": Magic exits 0 after a Tcl error in this script, so a caller
# takes a run without that line as one that could not run (mk/layout.mk, scripts/layout_faults.sh).
set ROOT [file normalize [file join [file dirname [info script]] ..]]
set MAGDIR [file normalize [expr {[info exists env(MAGDIR)] ? $env(MAGDIR) : "$ROOT/mag"}]]
set DEVDIR [file normalize [expr {[info exists env(DEVDIR)] ? $env(DEVDIR) : "$ROOT/build/layout/dev"}]]
set OUT    [file normalize [expr {[info exists env(OUT)] ? $env(OUT) : "$ROOT/build/layout/check"}]]
set CELL   [expr {[info exists env(PAIRCELL)] ? $env(PAIRCELL) : "dtc_inpair"}]
set ISOCELL [expr {[info exists env(ISOCELL)] ? $env(ISOCELL) : "dtc_ctrlpair"}]
set NETLIST [expr {[info exists env(NETLIST)] ? $env(NETLIST) : "$ROOT/build/layout/comparator_dtc.spice"}]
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
if {![file exists $OUT/$CELL.spice]} { fail "extraction of $CELL wrote no netlist (an empty or unreadable cell)" }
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
# a cell's paint: dict layer -> rects, and its labels {layer x1 y1 x2 y2 text}
proc read_paint {fn} {
  set f [open $fn]; set mag [read $f]; close $f
  set LR {}; set labs {}; set layer ""
  foreach line [split $mag \n] {
    if {[regexp {^<< (\S+) >>} $line -> layer]} continue
    if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c e]} { dict lappend LR $layer [list $a $b $c $e] }
    if {[regexp {^[fr]label (\S+) (?:\S+ )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> ly a b c e n]} { lappend labs [list $ly $a $b $c $e $n] }
  }
  foreach ly {locali viali metal1 via1 metal2 nwell dnwell mvnsubdiffcont} { if {![dict exists $LR $ly]} { dict set LR $ly {} } }
  return [list $LR $labs]
}
# the metal2 labels that tap contacts reach: contact -> li -> viali -> metal1 -> via1 -> metal2
# (a contact layer holds both its metals: Magic stores the contact in place of them)
proc among {rs of} { set out {}; foreach r $rs { if {$r in $of} { lappend out $r } }; return $out }
proc tap_labels {LR labs conts} {
  set vli [dict get $LR viali]; set v1 [dict get $LR via1]
  set li [component [concat [dict get $LR locali] $vli] $conts]
  set m1 [component [concat [dict get $LR metal1] $vli $v1] [among $li $vli]]
  set m2 [component [concat [dict get $LR metal2] $v1] [among $m1 $v1]]
  set names {}
  foreach lb $labs { lassign $lb ly a b c e n
    if {$ly eq "metal2" && $n ni $names} { foreach q $m2 { if {[touch [list $a $b $c $e] $q]} { lappend names $n; break } } } }
  return $names
}
lassign [read_paint $MAGDIR/$CELL.mag] LR labs
if {"VSS" ni [tap_labels $LR $labs $conts]} { fail "guard ring of $CELL is not connected to VSS" }

# ---- 3. rows (units whose vertical extents overlap), dummies at both ends
proc isdummy {u} { lassign $u inst d g s; expr {$d eq "VSS" && $g eq "VSS" && $s eq "VSS"} }
set rows {}
foreach u [lsort -integer -index 7 $units] {
  lassign $u - - - - - - x1 y1 x2 y2
  if {[llength $rows] && $y1 < [lindex $rows end 0]} {
    lset rows end 0 [expr {max([lindex $rows end 0], $y2)}]
    lset rows end 1 [concat [lindex $rows end 1] [list $u]]
  } else { lappend rows [list $y2 [list $u]] }
}
set nrow 0
foreach r $rows {
  set us [lsort -integer -index 6 [lindex $r 1]]
  incr nrow
  foreach end {0 end} side {left right} {
    set u [lindex $us $end]
    if {![isdummy $u]} { fail "no dummy at the $side end of row $nrow of $CELL ([lindex $u 0]: d=[lindex $u 1] g=[lindex $u 2] s=[lindex $u 3])" }
  }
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

set na [llength $grp($ga)]
set nfa 0; foreach u $grp($ga) { incr nfa [lindex $u end] }
# the drawn widths (from the cell's extraction): the pair's finger, each dummy's (docs/layout.md
# states them, scripts/doc_figures.tcl reads them from this line)
proc widths {us {per_finger 0}} {
  set ws {}
  foreach u $us { set w [expr {[lindex $u 4] / ($per_finger ? [lindex $u end] : 1)}]
    set w [format %g [expr {round($w * 1000) / 1000.0}]]; if {$w ni $ws} { lappend ws $w } }
  join [lsort -real $ws] /
}
set dums {}; foreach u $units { if {[isdummy $u]} { lappend dums $u } }
puts [format "CHECK PASS %s: guard ring closed and on VSS, %d+%d units (%d+%d fingers of %s um) in %d rows, common centroid (%s/%s at x=%.3f y=%.3f um), dummies at both ends of every row (%d x %s um)" \
  $CELL $na $na $nfa $nfa [widths [concat $grp($ga) $grp($gb)] 1] $nrow $ga $gb [expr {$CX($ga)/200}] [expr {$CY($ga)/200}] \
  [llength $dums] [widths $dums]]

# ---- 5, 6. isolated p-wells
if {![file exists $NETLIST]} { fail "no schematic netlist $NETLIST" }
set f [open $NETLIST]; set sch [read $f]; close $f
set isol {}
foreach line [split $sch \n] {
  if {![regexp {^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__nfet\S+)} $line -> name d g s b model]} continue
  if {$b ne "VSS"} { lappend isol [list $name $d $g $s $b $model] }
}
if {![llength $isol]} { puts "CHECK PASS isolated wells: none in the schematic"; quit -noprompt }
if {![file exists $MAGDIR/$ISOCELL.mag]} { fail "no $ISOCELL.mag in $MAGDIR" }
load $ISOCELL
select top cell
extract path $OUT
extract all
# extracted devices: model, a point of the gate, body (substrate terminal), gate, sources/drains
set f [open $OUT/$ISOCELL.ext]; set ext [read $f]; close $f
set ldev {}
foreach line [split $ext \n] {
  if {![regexp {^device \S+ (\S+) (-?\d+) (-?\d+) -?\d+ -?\d+ (.*)$} $line -> model x y rest]} continue
  set q {}; foreach {- n} [regexp -all -inline {"([^"]*)"} $rest] { lappend q $n }
  lappend ldev [list $model $x $y [lindex $q 0] [lindex $q 1] [lsort [lrange $q 2 end]]]
}
lassign [read_paint $MAGDIR/$ISOCELL.mag] ILR ilabs
proc inside {x y rects} { foreach r $rects { lassign $r a b c e; if {$a <= $x && $x < $c && $b <= $y && $y < $e} { return 1 } }; return 0 }
set dnw [dict get $ILR dnwell]; set nw [dict get $ILR nwell]
if {![llength $dnw]} { fail "$ISOCELL has no deep n-well" }
set found {}
foreach sd $isol {
  lassign $sd name d g s b model
  if {$b ne $s} { fail "X$name: body $b is not its source $s" }
  set n 0
  foreach ld $ldev {
    lassign $ld m x y lb lg lsd
    if {$m ne $model || $lg ne $g || $lsd ne [lsort [list $d $s]]} continue
    incr n
    if {![inside $x $y $dnw]} { fail "X$name (finger at [expr {$x/200.0}], [expr {$y/200.0}] um) is not inside deep n-well" }
    if {[inside $x $y $nw]} { fail "X$name (finger at [expr {$x/200.0}], [expr {$y/200.0}] um) lies in n-well, not in a p-well" }
    if {$lb ne $b} { fail "X$name: its p-well is extracted on $lb, not on its source $s (no tap on $s, or not isolated)" }
  }
  if {!$n} { fail "X$name (d=$d g=$g s=$s) not found in $ISOCELL" }
  lappend found "$name ($n fingers, p-well on $b)"
}
# every deep n-well: its n-well ring (0.4 um outside to 1.03 um inside the edge) closed, on VDD
foreach r $dnw {
  lassign $r x1 y1 x2 y2
  set X1 [expr {$x1 - 80}]; set Y1 [expr {$y1 - 80}]; set X2 [expr {$x2 + 80}]; set Y2 [expr {$y2 + 80}]
  # sampled along the band's outer edge (0.4 um out), the deep n-well's edge and the band's last
  # 5 nm inside (1.025 um in): a band short of either edge by one grid step is open there
  foreach o {0 80 285} {
    foreach {side axis at lo hi} [list left x [expr {$X1 + $o}] $Y1 $Y2 right x [expr {$X2 - 1 - $o}] $Y1 $Y2 \
                                       bottom y [expr {$Y1 + $o}] $X1 $X2 top y [expr {$Y2 - 1 - $o}] $X1 $X2] {
      set c [covered $nw $axis $at $lo $hi]
      if {$c ne "ok"} { fail [format "n-well ring of the deep n-well at (%.2f, %.2f) um open on the %s side at %.3f um" [expr {$x1/200.0}] [expr {$y1/200.0}] $side [expr {$c/200.0}]] }
    }
  }
  set conts {}
  foreach t [dict get $ILR mvnsubdiffcont] { lassign $t a b c e
    set cx [expr {($a + $c) / 2}]; set cy [expr {($b + $e) / 2}]
    if {$cx >= $X1 && $cx < $X2 && $cy >= $Y1 && $cy < $Y2 && [inside $cx $cy $nw]} { lappend conts $t } }
  if {![llength $conts]} { fail "the n-well ring of the deep n-well at ([expr {$x1/200.0}], [expr {$y1/200.0}]) um has no n-tap" }
  if {"VDD" ni [tap_labels $ILR $ilabs $conts]} { fail "the n-well ring of the deep n-well at ([expr {$x1/200.0}], [expr {$y1/200.0}]) um is not tied to VDD" }
}
puts "CHECK PASS isolated wells ($ISOCELL): [join $found {, }] inside deep n-well; n-well ring closed and on VDD"
quit -noprompt
