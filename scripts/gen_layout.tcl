# Generate the DTC comparator layout (Magic Tcl). Sizes come only from the LVS netlist that
# scripts/netlist.sh writes from xschem/comparator_dtc.sch; nothing is retyped here.
# run (see mk/layout.mk):
#   NETLIST=build/layout/comparator_dtc.spice MAGDIR=mag DEVDIR=build/layout/dev \
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc scripts/gen_layout.tcl
#
# Floorplan (docs/layout.md): tiers stacked bottom-up; in each tier one function cell that is
# mirror-symmetric about the layout's vertical axis (left half = one side of the differential
# circuit, right half its mirror), plus, beside it, cells without a differential part (clock
# buffer, tails). Every tier has a gate channel below its device row and a source/drain channel
# above it; a net's metal2 track in a channel runs only as far as its contacts (and its trunk)
# reach, tracks share a row where they do not overlap, and the two nets of a pair take mirrored
# intervals. Nets that leave a channel, and the pins, have a vertical metal3 trunk; the trunks
# of a pair sit mirrored about the axis and are drawn equally long.
# Units: Magic internal units (magscale 1 2: 1 unit = 5 nm).

set ROOT [file normalize [file join [file dirname [info script]] ..]]
set NETLIST [expr {[info exists env(NETLIST)] ? $env(NETLIST) : "$ROOT/build/layout/comparator_dtc.spice"}]
set MAGDIR  [file normalize [expr {[info exists env(MAGDIR)] ? $env(MAGDIR) : "$ROOT/mag"}]]
set DEVDIR  [file normalize [expr {[info exists env(DEVDIR)] ? $env(DEVDIR) : "$ROOT/build/layout/dev"}]]
file mkdir $MAGDIR $DEVDIR
addpath $DEVDIR
addpath $MAGDIR
snap internal

# ---------------------------------------------------------------- geometry constants (5 nm units)
set TW 64      ;# metal2 track width 0.32 (via pads: 0.32 across the track); space 0.28 at the 0.6 pitch
set TP 120     ;# track pitch 0.6 (metal2 space 0.15)
set TSP 60     ;# end-to-end space of two tracks sharing a row 0.3
set V1 52      ;# via1 contact 0.26
set P1 80      ;# metal1/metal2 landing pad 0.40
set V2 56      ;# via2 contact 0.28
set P2 90      ;# metal2/metal3 pad around via2 0.45
set KW 90      ;# metal3 trunk width 0.45 (= the via2 pad: no notches where two pads are close)
set KP 160     ;# trunk pitch 0.8
set CH 40      ;# gap between a device row and its channel
set TIERGAP 20 ;# extra space between the top track of a tier and the bottom track of the next (m1 pads)
set WELLX 60   ;# n-well beyond a pfet's bounding box (which already holds 0.18 of well)
set WELLT 80   ;# n-well beyond an n-tap column
# spacing between neighbouring elements of a row, bounding box to bounding box:
# n/p = transistors, N = p-tap column (substrate, next to nfets), P = n-tap column (in a well)
array set SP {n,n 70 p,p 70 n,p 200 p,n 200 n,N 80 N,n 80 p,P 100 P,p 100
              n,P 200 P,n 200 p,N 200 N,p 200}
set EDGE(n) 60; set EDGE(N) 60; set EDGE(p) 260; set EDGE(P) 280   ;# cell margin (HV wells: 2.0 apart)
set PINS {VDD VSS CLK INP INN OUTP OUTN Q QB}
# pins at the bottom edge (the others at the top): the inputs leave downwards, right out of the
# input pair's gate channel. The outputs leave at the top, through a gap on the axis between the
# clock buffer and the tails (the top tier), so that they pass over neither.
set PINS_BOT {INP INN}
set MIDGAP 560  ;# half-width of that gap: the innermost four trunks (two pairs) and 1 um
# differential pairs of nets (left-half net first) and of devices (mirror images)
set NETPAIRS {FN FP SN SP OUTP OUTN INP INN SP_B SN_B Q QB SRX1 SRX2}
set DEVPAIRS {M1 M2 MD1 MD2 Msw1 Msw2 Mc2 Mc1 M3 M4 MCAP1 MCAP2 MR1 MR2 M7 M8 M9 M10
              MOIP1 MOIP2 MOIN1 MOIN2 MSRP1 MSRP3 MSRP2 MSRP4 MSRN1 MSRN3 MSRN2 MSRN4}
array set MIRN {}; foreach {a b} $NETPAIRS { set MIRN($a) $b; set MIRN($b) $a }
array set MIRD {}; foreach {a b} $DEVPAIRS { set MIRD($a) $b; set MIRD($b) $a }

proc bx {x1 y1 x2 y2} { box values [expr {int($x1)}] [expr {int($y1)}] [expr {int($x2)}] [expr {int($y2)}] }
proc pnt {layer x1 y1 x2 y2} { bx $x1 $y1 $x2 $y2; paint $layer }

# ---------------------------------------------------------------- netlist
proc read_netlist {fn} {
  set f [open $fn]; set txt [read $f]; close $f
  set devs {}
  foreach line [split $txt \n] {
    if {![regexp {^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\S+)\s+(.*)$} $line -> name d g s b model rest]} continue
    set p [dict create L 0 W 0 nf 1 m 1]
    foreach kv $rest { if {[regexp {^(\w+)=(\S+)$} $kv -> k v]} { dict set p $k $v } }
    dict set devs $name [dict create d $d g $g s $s b $b model $model \
        L [dict get $p L] W [dict get $p W] nf [dict get $p nf] m [dict get $p m]]
  }
  return $devs
}
set DEVS [read_netlist $NETLIST]
if {[dict size $DEVS] == 0} { puts stderr "gen_layout: no devices in $NETLIST"; exit 1 }

# Function cells. sym: the left half, outer to inner; the right half is its mirror image.
# row: left to right, no symmetry (cells without a differential part).
set CELLS {
  dtc_inpair   {pair {M1 M2} dummies {MD1 MD2}}
  dtc_ctrlpair {sym {Mc2 Msw1}}
  dtc_reset    {sym {M3 MCAP1 MR1}}
  dtc_latch    {sym {M7 M9}}
  dtc_outsr    {sym {MOIP1 MSRP1 MSRP2 MOIN1 MSRN1 MSRN2}}
  dtc_tails    {row {Mtail1 Mtail2}}
  dtc_clkbuf   {row {MCKN1 MCKN2 MCKP1 MCKP2}}
}
# Tiers bottom-up: {left-side cell, centre (symmetric) cell, right-side cell}; "-" for none.
# The cells without a differential part share the top tier: no trunk of a pair passes them
# (the signal pins leave at the bottom edge), and no track of a pair runs beside them.
set TIERS {
  {- dtc_inpair -}
  {- dtc_ctrlpair -}
  {- dtc_latch -}
  {- dtc_reset -}
  {- dtc_outsr -}
  {dtc_clkbuf - dtc_tails}
}
# the views are drawn from scratch (load would otherwise read the old ones from disk)
foreach c [concat [dict keys $CELLS] comparator_dtc] { file delete $MAGDIR/$c.mag }
set placed {}
dict for {c spec} $CELLS {
  dict for {k lst} $spec { foreach d $lst { lappend placed $d; if {$k in {sym}} { lappend placed $MIRD($d) } } }
}
foreach d [dict keys $DEVS] {
  if {$d ni $placed} { puts stderr "gen_layout: device X$d has no place in the floorplan"; exit 1 }
}
foreach d $placed {
  if {![dict exists $DEVS $d]} { puts stderr "gen_layout: X$d is not in the schematic"; exit 1 }
}

# ---------------------------------------------------------------- device cells (kit generator)
# One generated cell per distinct (model, finger W, L, fingers); renamed to a stable name.
array set DEVCELL {}
proc fmt {v} { string map {. p} [format %g $v] }
proc readmag {fn} {
  set f [open $fn]; set txt [read $f]; close $f
  set r [dict create]; set layer ""
  foreach line [split $txt \n] {
    if {[regexp {^<< (\S+) >>} $line -> layer]} continue
    if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} { dict lappend r $layer [list $a $b $c $d] }
  }
  return $r
}
proc devcell {model w l nf} {
  global DEVCELL DEVDIR
  set key "$model/$w/$l/$nf"
  if {[info exists DEVCELL($key)]} { return $DEVCELL($key) }
  set kind [expr {[string match *pfet* $model] ? "p" : "n"}]
  set name "dtcdev_${kind}_w[fmt $w]_l[fmt $l]_f$nf"
  load dtc_scratch -force
  bx 0 0 0 0
  # guard 0: taps are drawn per row; gate contacts at the bottom only (one per finger)
  magic::gencell sky130::$model GTMP w $w l $l nf $nf m 1 guard 0 topc 0 botc 1 full_metal 1
  set gen [instance list celldef GTMP]
  cellname rename $gen $name
  load $name
  save $DEVDIR/$name
  load dtc_scratch -force
  select cell GTMP; delete
  set g [readmag $DEVDIR/$name.mag]
  set bb {1e9 1e9 -1e9 -1e9}
  dict for {ly rs} $g {
    if {$ly eq "checkpaint"} continue
    foreach r $rs { lassign $r a b c d; lassign $bb x1 y1 x2 y2
      set bb [list [expr {min($x1,$a)}] [expr {min($y1,$b)}] [expr {max($x2,$c)}] [expr {max($y2,$d)}]] }
  }
  # gate contact = viali over polycont; source/drain = the other viali, left to right
  set gates {}; set sds {}
  foreach r [dict get $g viali] {
    lassign $r a b c d
    set isg 0
    foreach q [dict get $g polycont] { lassign $q e f h i; if {$a < $h && $c > $e && $b < $i && $d > $f} { set isg 1 } }
    if {$isg} { lappend gates $r } else { lappend sds $r }
  }
  set DEVCELL($key) [dict create name $name bbox $bb gates $gates sds [lsort -integer -index 0 $sds]]
  return $DEVCELL($key)
}

# ---------------------------------------------------------------- units
# A unit is one generated transistor cell: dict inst ci g sd(list: net of each S/D contact,
# left to right) type(n|p). A device of F fingers drawn as units of f fingers gives F/f units.
# flip: mirror image (the S/D order reversed), used for the right half of a symmetric cell.
proc unit_list {dname fpu flip} {
  global DEVS
  set d [dict get $DEVS $dname]
  set nf [dict get $d nf]
  set n [expr {int($nf * [dict get $d m] / $fpu)}]
  set w [expr {double([dict get $d W]) / $nf}]
  set ci [devcell [dict get $d model] $w [dict get $d L] $fpu]
  set out {}
  for {set i 0} {$i < $n} {incr i} {
    # alternate the source side unit by unit (the mirror image starts on the other side)
    set a [dict get $d s]; set b [dict get $d d]
    if {($i % 2) ^ $flip} { lassign [list $b $a] a b }
    set sd {}
    for {set k 0} {$k <= $fpu} {incr k} { lappend sd [expr {$k % 2 ? $b : $a}] }
    lappend out [dict create inst "X${dname}_$i" ci $ci g [dict get $d g] sd $sd \
        type [expr {[string match *pfet* [dict get $d model]] ? "p" : "n"}]]
  }
  return $out
}
proc cell_units {c spec} {
  global MIRD DEVS
  if {[dict exists $spec sym]} {
    set l {}; set r {}
    foreach d [dict get $spec sym] {
      set l [concat $l [unit_list $d 1 0]]
      set r [concat [unit_list $MIRD($d) 1 1] $r]
    }
    return [list [concat $l $r] 1]
  }
  if {[dict exists $spec row]} {
    set us {}
    foreach d [dict get $spec row] { set us [concat $us [unit_list $d 1 0]] }
    return [list $us 0]
  }
  # the input pair: units of half the fingers, A B B A (common centroid), dummies at both ends
  lassign [dict get $spec pair] a b
  set nf [dict get [dict get $DEVS $a] nf]
  if {$nf != [dict get [dict get $DEVS $b] nf] || $nf % 2} { puts stderr "gen_layout: input pair needs an even, equal finger count"; exit 1 }
  set fpu [expr {$nf / 2}]
  set ua [unit_list $a $fpu 0]; set ub [unit_list $b $fpu 0]
  set ua2 [unit_list $a $fpu 1]; set ub2 [unit_list $b $fpu 1]
  # left half: A B, right half: B A mirrored. With an odd finger count a unit ends in a tail
  # contact on one side and a drain contact on the other; A's tail end faces outwards and B's
  # inwards, so the drains of A and B face each other (A|B boundary: SN|SP) and the tails meet
  # at the centre: the two drain nets see the same neighbours.
  set tail [dict get [dict get $DEVS $a] s]
  proc orient {u tail side} {
    set sd [dict get $u sd]
    if {($side eq "left" && [lindex $sd 0] ne $tail) || ($side eq "right" && [lindex $sd end] ne $tail)} { dict set u sd [lreverse $sd] }
    return $u
  }
  set us [list [orient [lindex $ua 0] $tail left] [orient [lindex $ub 1] $tail right] \
               [orient [lindex $ub2 0] $tail left] [orient [lindex $ua2 1] $tail right]]
  lassign [dict get $spec dummies] d1 d2
  # the dummies are schematic devices (XMD1, XMD2): they must be one finger of the pair's unit
  set pa [dict get $DEVS $a]
  foreach d [list $d1 $d2] {
    set pd [dict get $DEVS $d]
    if {abs([dict get $pd W] - double([dict get $pa W]) / $nf) > 1e-6 || [dict get $pd L] != [dict get $pa L] || [dict get $pd nf] != 1} {
      puts stderr "gen_layout: dummy X$d (W=[dict get $pd W] L=[dict get $pd L] nf=[dict get $pd nf]) is not one finger of X$a (W/nf=[expr {double([dict get $pa W]) / $nf}] L=[dict get $pa L])"; exit 1
    }
    foreach t {d g s b} { if {[dict get $pd $t] ne "VSS"} { puts stderr "gen_layout: dummy X$d has $t on [dict get $pd $t], not VSS"; exit 1 } }
  }
  set dl [unit_list $d1 1 0]; set dr [unit_list $d2 1 1]
  return [list [concat $dl $us $dr] 1]
}

# ---------------------------------------------------------------- x placement of one cell
# Same-type transistors form groups; each group gets one tap column: on its outer side, or in
# its middle when it straddles the cell's centre (so a symmetric cell stays symmetric).
# Returns dict: width, elems (list of {kind x unit}), stubs: {g|s} -> net -> list of x.
proc place_cell {units ring} {
  global SP EDGE
  set N [llength $units]
  set c [expr {($N - 1) / 2.0}]
  set seq {}; set i 0
  while {$i < $N} {
    set t [dict get [lindex $units $i] type]
    set j $i
    while {$j + 1 < $N && [dict get [lindex $units [expr {$j+1}]] type] eq $t} { incr j }
    set tap [expr {$t eq "n" ? "N" : "P"}]
    if {$ring} { set tap "" }
    if {$tap ne "" && $j < $c} { lappend seq [list $tap] }
    for {set k $i} {$k <= $j} {incr k} {
      if {$tap ne "" && $i <= $c && $j >= $c && $k == int(ceil($c)) && $c != int($c)} { lappend seq [list $tap] }
      lappend seq [list $t [lindex $units $k]]
    }
    if {$tap ne "" && $i > $c} { lappend seq [list $tap] }
    if {$tap ne "" && $i <= $c && $j >= $c && $c == int($c)} { lappend seq [list $tap] }
    set i [expr {$j + 1}]
  }
  set x [expr {$ring ? 420 : $EDGE([lindex [lindex $seq 0] 0])}]
  set prev ""; set elems {}
  foreach e $seq {
    set k [lindex $e 0]
    if {$prev ne ""} { incr x $SP($prev,$k) }
    if {$k in {n p}} {
      set bb [dict get [dict get [lindex $e 1] ci] bbox]
      lappend elems [list $k $x [lindex $e 1]]
      incr x [expr {[lindex $bb 2] - [lindex $bb 0]}]
    } else {
      lappend elems [list $k $x {}]
      incr x 100
    }
    set prev $k
  }
  set w [expr {$x + ($ring ? 420 : $EDGE($prev))}]
  if {$w % 2} { incr w }
  return [dict create width $w elems $elems ring $ring]
}
# stub points of a placed cell (cell coordinates): dict {g|s} -> net -> x list
proc cell_stubs {pc} {
  set st [dict create g {} s {}]
  proc addst {v ch n x} { upvar $v st; set d [dict get $st $ch]; dict lappend d $n $x; dict set st $ch $d }
  foreach e [dict get $pc elems] {
    lassign $e k x u
    if {$k eq "N"} { addst st s VSS [expr {$x + 50}]; continue }
    if {$k eq "P"} { addst st s VDD [expr {$x + 50}]; continue }
    set ci [dict get $u ci]; set bb [dict get $ci bbox]
    set dx [expr {$x - [lindex $bb 0]}]
    foreach gr [dict get $ci gates] { lassign $gr a b c d; addst st g [dict get $u g] [expr {$dx + ($a + $c) / 2}] }
    foreach sr [dict get $ci sds] n [dict get $u sd] { lassign $sr a b c d; addst st s $n [expr {$dx + ($a + $c) / 2}] }
  }
  if {[dict get $pc ring]} {
    addst st s VSS [expr {[dict get $pc ringx1] + 50}]
    addst st s VSS [expr {[dict get $pc ringx2] - 50}]
  }
  return $st
}
proc row_height {pc} {
  set h 0
  foreach e [dict get $pc elems] {
    if {[lindex $e 0] in {n p}} { set bb [dict get [dict get [lindex $e 2] ci] bbox]; set h [expr {max($h, [lindex $bb 3] - [lindex $bb 1])}] }
  }
  return $h
}

# ---------------------------------------------------------------- first pass: place every cell
array set PC {}
dict for {c spec} $CELLS {
  lassign [cell_units $c $spec] units sym
  set ring [dict exists $spec pair]
  set pc [place_cell $units $ring]
  if {$ring} {
    set xs [lindex [lindex [dict get $pc elems] 0] 1]
    set last [lindex [dict get $pc elems] end]
    set bb [dict get [dict get [lindex $last 2] ci] bbox]
    dict set pc ringx1 [expr {$xs - 300}]
    dict set pc ringx2 [expr {[lindex $last 1] + [lindex $bb 2] - [lindex $bb 0] + 300}]
  }
  dict set pc sym $sym
  dict set pc rowh [row_height $pc]
  dict set pc stubs [cell_stubs $pc]
  set PC($c) $pc
  puts [format "cell %s: %.2f um wide, row %.2f um" $c [expr {[dict get $pc width]/200.0}] [expr {[dict get $pc rowh]/200.0}]]
}
# tier x positions: centre cells on the axis, side cells beside them
set half 0
foreach t $TIERS {
  lassign $t l m r
  set hw [expr {$m eq "-" ? $MIDGAP : [dict get $PC($m) width] / 2}]
  set hl [expr {$hw + ($l eq "-" ? 0 : [dict get $PC($l) width])}]
  set hr [expr {$hw + ($r eq "-" ? 0 : [dict get $PC($r) width])}]
  set half [expr {max($half, $hl, $hr)}]
}
set X0 $half
set CW [expr {2 * $half}]
array set XOFF {}
foreach t $TIERS {
  lassign $t l m r
  set wm [expr {$m eq "-" ? 2 * $MIDGAP : [dict get $PC($m) width]}]
  if {$m ne "-"} { set XOFF($m) [expr {$X0 - $wm / 2}] }
  if {$l ne "-"} { set XOFF($l) [expr {$X0 - $wm / 2 - [dict get $PC($l) width]}] }
  if {$r ne "-"} { set XOFF($r) [expr {$X0 + $wm / 2}] }
}
# ---------------------------------------------------------------- trunks
# channel usage: net -> number of (tier, channel) it appears in
array set USE {}
set ti 0
foreach t $TIERS {
  foreach ch {g s} {
    set nets {}
    foreach c $t { if {$c eq "-"} continue
      foreach n [dict keys [dict get [dict get $PC($c) stubs] $ch]] { if {$n ni $nets} { lappend nets $n } } }
    foreach n $nets { incr USE($n) }
  }
  incr ti
}
set trunks {}
foreach n [lsort [array names USE]] { if {$USE($n) > 1 || $n in $PINS} { lappend trunks $n } }
foreach n $PINS { if {$n ni $trunks} { puts stderr "gen_layout: pin $n has no connection"; exit 1 } }
# Trunk order, left to right: [nets without a mirror] [VSS] [pair nets, left of each pair]
# | [their mirrors] [VSS~2] [nets without a mirror, again, mirrored]. Every net without a mirror
# (clocks, tails, supplies) has two trunks, mirrored about the axis ("NET" and "NET~2"), so that
# it couples to both nets of a pair alike; a pair's two trunks sit mirrored about the axis.
# The pairs are in the middle, shielded from the single nets by the VSS trunks.
# Left-side pair trunks from the axis outwards: the output pins (they run up through the gap of
# the top tier) innermost, then the inputs, and the internal nodes SN, FN outermost, beside the
# VSS shield, so that FN and SN do not run beside their own mirrors (differential coupling).
set lefts {}; set singles {}
foreach a {Q OUTP INP SP_B SN FN} { if {$a in $trunks && $MIRN($a) in $trunks} { lappend lefts $a } }
foreach {a b} $NETPAIRS { if {$a in $trunks && $b in $trunks && $a ni $lefts} { lappend lefts $a } }
foreach n $trunks { if {$n ni $lefts && !([info exists MIRN($n)] && $MIRN($n) in $lefts) && $n ne "VSS"} { lappend singles $n } }
set order [concat $singles VSS [lreverse $lefts]]  ;# outermost first
foreach a $lefts { lappend order $MIRN($a) }
lappend order VSS~2
foreach n [lreverse $singles] { lappend order $n~2 }
set nk [llength $order]
array set TX {}
set k 0
foreach n $order {
  set TX($n) [expr {(2 * $X0 + (2 * $k - ($nk - 1)) * $KP) / 2}]
  incr k
}
proc trunk_xs {n} { global TX; set r {}; foreach e [array names TX] { if {[regsub {~.*} $e {}] eq $n} { lappend r $TX($e) } }; return [lsort -integer $r] }
if {$TX([lindex $order 0]) < 200 || $TX([lindex $order end]) > $CW - 200} {
  puts stderr "gen_layout: $nk trunks do not fit in width $CW"; exit 1
}

# ---------------------------------------------------------------- channels: pack tracks
# intervals in global x; nets of a pair in a tier with a symmetric centre cell take mirrored
# intervals and, where they do not overlap, the same row.
proc pack {items} {
  # items: {names intervals mode}: mode "same" = all intervals in one row, "stack" = interval k
  # in row r+k. Returns {net -> row, number of rows}.
  global TSP
  set rows {}; set res {}
  foreach it $items {
    lassign $it names ivs mode
    set r 0
    while 1 {
      set ok 1; set k 0
      foreach iv $ivs {
        set rr [expr {$mode eq "stack" ? $r + $k : $r}]; incr k
        lassign $iv lo hi
        foreach o [expr {$rr < [llength $rows] ? [lindex $rows $rr] : {}}] { lassign $o a b
          if {$lo < $b + $TSP && $a < $hi + $TSP} { set ok 0 } }
      }
      if {$ok} break
      incr r
    }
    set k 0
    foreach iv $ivs n $names {
      set rr [expr {$mode eq "stack" ? $r + $k : $r}]; incr k
      while {[llength $rows] <= $rr} { lappend rows {} }
      lset rows $rr [concat [lindex $rows $rr] [list $iv]]
      dict set res $n $rr
    }
  }
  return [list $res [llength $rows]]
}
set TR {}   ;# tier index -> {g|s} -> net -> {row lo hi}
set ti 0
foreach t $TIERS {
  foreach ch {g s} {
    set iv {}
    foreach c $t { if {$c eq "-"} continue
      dict for {n xs} [dict get [dict get $PC($c) stubs] $ch] {
        foreach x $xs { dict lappend iv $n [expr {$x + $XOFF($c)}] }
      }
    }
    set span {}
    dict for {n xs} $iv {
      set xs [concat $xs [trunk_xs $n]]
      dict set span $n [list [expr {[tcl::mathfunc::min {*}$xs] - $TW/2}] [expr {[tcl::mathfunc::max {*}$xs] + $TW/2}]]
    }
    # the two nets of a pair get mirror-image tracks (about the axis): each the hull of its own
    # extent and the mirror of the other's, so both are equally long
    # a net without a mirror gets a track symmetric about the axis (so that both nets of a
    # pair see it alike)
    dict for {n v} $span {
      if {[lindex $t 0] ne "-" || [lindex $t 2] ne "-"} break
      if {[info exists MIRN($n)] && [dict exists $span $MIRN($n)]} continue
      lassign $v lo hi
      dict set span $n [list [expr {min($lo, 2 * $X0 - $hi)}] [expr {max($hi, 2 * $X0 - $lo)}]]
    }
    foreach {a b} $NETPAIRS {
      if {![dict exists $span $a] || ![dict exists $span $b]} continue
      lassign [dict get $span $a] a1 a2; lassign [dict get $span $b] b1 b2
      set lo [expr {min($a1, 2 * $X0 - $b2)}]; set hi [expr {max($a2, 2 * $X0 - $b1)}]
      dict set span $a [list $lo $hi]
      dict set span $b [list [expr {2 * $X0 - $hi}] [expr {2 * $X0 - $lo}]]
    }
    # pairs first, then singles (longest first); deterministic. The two nets of a pair that
    # overlap each other take two adjacent rows between two VSS shield tracks (VSS~..), so that
    # both see the same neighbours.
    set items {}; set done {}; set nsh 0
    set vx [trunk_xs VSS]
    foreach {a b} $NETPAIRS {
      if {![dict exists $span $a] || ![dict exists $span $b]} continue
      lappend done $a $b
      lassign [dict get $span $a] a1 a2; lassign [dict get $span $b] b1 b2
      if {$a1 < $b2 + $TSP && $b1 < $a2 + $TSP} {
        set lo [tcl::mathfunc::min $a1 $b1 {*}$vx]; set hi [tcl::mathfunc::max $a2 $b2 {*}$vx]
        set h [list [expr {$lo - $TW/2}] [expr {$hi + $TW/2}]]
        set s1 VSS~[incr nsh]; set s2 VSS~[incr nsh]
        dict set span $s1 $h; dict set span $s2 $h
        lappend items [list [list $s1 $a $b $s2] [list $h [dict get $span $a] [dict get $span $b] $h] stack]
      } else {
        lappend items [list [list $a $b] [list [dict get $span $a] [dict get $span $b]] same]
      }
    }
    set singles {}
    foreach n [lsort [dict keys $span]] { if {$n ni $done && ![string match *~* $n]} { lassign [dict get $span $n] lo hi; lappend singles [list [expr {$hi - $lo}] $n] } }
    foreach sg [lsort -integer -decreasing -index 0 $singles] { set n [lindex $sg 1]
      lappend items [list [list $n] [list [dict get $span $n]] same] }
    lassign [pack $items] rows nrow
    set d {}
    dict for {n r} $rows { dict set d $n [concat $r [dict get $span $n]] }
    dict set TR $ti $ch $d
    dict set TR $ti n$ch $nrow
  }
  incr ti
}

# ---------------------------------------------------------------- vertical placement
# tier: [gate tracks][CH][device row][CH][s/d tracks]; the pair's ring adds 300 each side.
set y 0
array set TY {}
set ti 0
foreach t $TIERS {
  set ring [expr {"dtc_inpair" in $t}]
  set ng [dict get $TR $ti ng]; set ns [dict get $TR $ti ns]
  set rowh 0
  foreach c $t { if {$c ne "-"} { set rowh [expr {max($rowh, [dict get $PC($c) rowh])}] } }
  set gy0 [expr {$y + 20 + $TW/2}]                      ;# lowest gate track (row ng-1)
  set ybase [expr {$gy0 + ($ng - 1) * $TP + $TW/2 + $CH + ($ring ? 300 : 0)}]
  if {$ng == 0} { set ybase [expr {$y + 20 + ($ring ? 300 : 0)}] }
  set ytop [expr {$ybase + $rowh}]
  set sy0 [expr {$ytop + $CH + ($ring ? 300 : 0) + $TW/2}]
  set ytier [expr {$sy0 + ($ns - 1) * $TP + $TW/2 + 20}]
  # gate row r counts down from the device row, s/d row r counts up from it
  set TY($ti) [dict create y0 $y ybase $ybase ytop $ytop gtop [expr {$gy0 + ($ng - 1) * $TP}] sbot $sy0 y1 $ytier]
  set y [expr {$ytier + $TIERGAP}]
  incr ti
}
set YALL [expr {$y - $TIERGAP}]
proc track_y {ti ch r} {
  global TY TP
  if {$ch eq "g"} { return [expr {[dict get $TY($ti) gtop] - $r * $TP}] }
  return [expr {[dict get $TY($ti) sbot] + $r * $TP}]
}

# ---------------------------------------------------------------- draw the cells
proc via1 {cx cy} {
  global V1 P1 TW
  pnt metal1 [expr {$cx - $P1/2}] [expr {$cy - $P1/2}] [expr {$cx + $P1/2}] [expr {$cy + $P1/2}]
  pnt metal2 [expr {$cx - $P1/2}] [expr {$cy - $TW/2}] [expr {$cx + $P1/2}] [expr {$cy + $TW/2}]
  pnt via1 [expr {$cx - $V1/2}] [expr {$cy - $V1/2}] [expr {$cx + $V1/2}] [expr {$cy + $V1/2}]
}
proc tapcol {ctype x rowb rowt} {
  set w 100
  set sub [expr {$ctype eq "mvpsc" ? "mvpsubdiff" : "mvnsubdiff"}]
  pnt $sub $x $rowb [expr {$x + $w}] $rowt
  pnt locali $x $rowb [expr {$x + $w}] $rowt
  pnt $ctype [expr {$x + 25}] [expr {$rowb + 25}] [expr {$x + $w - 25}] [expr {$rowt - 25}]
  pnt viali [expr {$x + 20}] [expr {$rowb + 30}] [expr {$x + $w - 20}] [expr {$rowt - 30}]
}
# cells are drawn in the tier's coordinates shifted so that the cell's origin is (0, 0):
# cell x = global x - XOFF, cell y = global y - tier y0
proc draw_cell {c ti} {
  global PC XOFF TY TR P1 TW WELLX WELLT CW
  set pc $PC($c)
  set ox $XOFF($c); set oy [dict get $TY($ti) y0]
  set ybase [expr {[dict get $TY($ti) ybase] - $oy}]
  set ytop [expr {[dict get $TY($ti) ytop] - $oy}]
  load $c -force
  set rowt $ybase
  # devices, bottoms aligned
  foreach e [dict get $pc elems] {
    lassign $e k x u
    if {$k ni {n p}} continue
    set ci [dict get $u ci]; set bb [dict get $ci bbox]
    set dx [expr {$x - [lindex $bb 0]}]; set dy [expr {$ybase - [lindex $bb 1]}]
    bx $x $ybase $x $ybase
    getcell [dict get $ci name]
    identify [dict get $u inst]
    set rowt [expr {max($rowt, $ybase + [lindex $bb 3] - [lindex $bb 1])}]
    foreach gr [dict get $ci gates] {
      lassign $gr a b cc d
      set cx [expr {$dx + ($a + $cc) / 2}]
      set ty [expr {[track_y $ti g [lindex [dict get $TR $ti g [dict get $u g]] 0]] - $oy}]
      pnt metal1 [expr {$cx - 23}] [expr {$ty - $P1/2}] [expr {$cx + 23}] [expr {$dy + $d}]
      via1 $cx $ty
    }
    foreach sr [dict get $ci sds] n [dict get $u sd] {
      lassign $sr a b cc d
      set cx [expr {$dx + ($a + $cc) / 2}]
      set ty [expr {[track_y $ti s [lindex [dict get $TR $ti s $n] 0]] - $oy}]
      pnt metal1 [expr {$cx - 23}] [expr {$dy + $b}] [expr {$cx + 23}] [expr {$ty + $P1/2}]
      via1 $cx $ty
    }
  }
  set rowt $ytop
  # taps and wells
  set vss [expr {[track_y $ti s [lindex [dict get $TR $ti s VSS] 0]] - $oy}]
  foreach e [dict get $pc elems] {
    lassign $e k x u
    if {$k eq "N"} { tapcol mvpsc $x $ybase $rowt; set ty $vss }
    if {$k eq "P"} { tapcol mvnsc $x $ybase $rowt; set ty [expr {[track_y $ti s [lindex [dict get $TR $ti s VDD] 0]] - $oy}] }
    if {$k in {N P}} {
      pnt metal1 $x [expr {$ybase + 10}] [expr {$x + 100}] [expr {$ty + $P1/2}]
      via1 [expr {$x + 50}] $ty
    }
  }
  # one n-well per run of p elements (transistors and their n-tap)
  set run {}
  foreach e [concat [dict get $pc elems] [list {end 0 {}}]] {
    lassign $e k x u
    if {$k in {p P}} {
      if {$k eq "p"} { set bb [dict get [dict get $u ci] bbox]; set x2 [expr {$x + [lindex $bb 2] - [lindex $bb 0]}]; set m $WELLX } else { set x2 [expr {$x + 100}]; set m $WELLT }
      if {$run eq ""} { set run [list [expr {$x - $m}] [expr {$x2 + $m}]] } else { lset run 1 [expr {$x2 + $m}] }
      # the left margin of a run is that of its first element
      continue
    }
    if {$run ne ""} {
      pnt nwell [lindex $run 0] [expr {$ybase - $WELLT}] [lindex $run 1] [expr {$rowt + $WELLT}]
      set run {}
    }
  }
  if {[dict get $pc ring]} {
    # p+ guard ring around the pair (tap diffusion + li all round; metal1 on the left and right
    # sides only, so the stubs cross the top and bottom)
    set rw 100
    set x1 [dict get $pc ringx1]; set x2 [dict get $pc ringx2]
    set y1 [expr {$ybase - 300}]; set y2 [expr {$rowt + 300}]
    foreach {a b cc d} [list $x1 $y1 $x2 [expr {$y1+$rw}]  $x1 [expr {$y2-$rw}] $x2 $y2 \
                            $x1 $y1 [expr {$x1+$rw}] $y2  [expr {$x2-$rw}] $y1 $x2 $y2] {
      pnt mvpsubdiff $a $b $cc $d
    }
    foreach {a b cc d} [list [expr {$x1+25}] [expr {$y1+25}] [expr {$x1+$rw-25}] [expr {$y2-25}] \
                            [expr {$x2-$rw+25}] [expr {$y1+25}] [expr {$x2-25}] [expr {$y2-25}] \
                            [expr {$x1+$rw+60}] [expr {$y1+25}] [expr {$x2-$rw-60}] [expr {$y1+$rw-25}] \
                            [expr {$x1+$rw+60}] [expr {$y2-$rw+25}] [expr {$x2-$rw-60}] [expr {$y2-25}]] {
      pnt mvpsc $a $b $cc $d
    }
    pnt locali $x1 $y1 $x2 [expr {$y1+$rw}]; pnt locali $x1 [expr {$y2-$rw}] $x2 $y2
    pnt locali $x1 $y1 [expr {$x1+$rw}] $y2; pnt locali [expr {$x2-$rw}] $y1 $x2 $y2
    foreach xa [list $x1 [expr {$x2-$rw}]] {
      pnt viali [expr {$xa+20}] [expr {$y1+30}] [expr {$xa+$rw-20}] [expr {$y2-30}]
      pnt metal1 $xa $y1 [expr {$xa+$rw}] [expr {$vss + $P1/2}]
      via1 [expr {$xa + $rw/2}] $vss
    }
  }
  # the tracks' parts inside this cell, labelled with their net (first label of a net = port)
  set w [dict get $pc width]
  set lab {}
  foreach ch {g s} {
    foreach n [lsort [dict keys [dict get $TR $ti $ch]]] {
      lassign [dict get $TR $ti $ch $n] r lo hi
      set a [expr {max($lo - $ox, 0)}]; set b [expr {min($hi - $ox, $w)}]
      if {$b <= $a} continue
      set ty [expr {[track_y $ti $ch $r] - $oy}]
      pnt metal2 $a [expr {$ty - $TW/2}] $b [expr {$ty + $TW/2}]
      lappend lab [list [regsub {~.*} $n {}] $a $ty]
    }
  }
  set i 1; set done {}
  foreach l $lab {
    lassign $l n a ty
    bx [expr {$a + 5}] [expr {$ty - 20}] [expr {$a + 45}] [expr {$ty + 20}]
    label $n w metal2
    if {$n ni $done} { port make $i; incr i; lappend done $n }
  }
}
set ti 0
foreach t $TIERS {
  foreach c $t { if {$c ne "-"} { draw_cell $c $ti; load $c; save $MAGDIR/$c } }
  incr ti
}

# ---------------------------------------------------------------- top: cells, gaps of tracks, trunks
load comparator_dtc -force
set ti 0
foreach t $TIERS {
  foreach c $t {
    if {$c eq "-"} continue
    load $c; select top cell; set cb [box values]; load comparator_dtc
    set oy [dict get $TY($ti) y0]
    bx [expr {$XOFF($c) + [lindex $cb 0]}] [expr {$oy + [lindex $cb 1]}] [expr {$XOFF($c) + [lindex $cb 0]}] [expr {$oy + [lindex $cb 1]}]
    getcell $c
    identify [string map {dtc_ X} $c]
  }
  # track parts outside the tier's cells
  set cov {}
  foreach c $t { if {$c ne "-"} { lappend cov [list $XOFF($c) [expr {$XOFF($c) + [dict get $PC($c) width]}]] } }
  set cov [lsort -integer -index 0 $cov]
  foreach ch {g s} {
    dict for {n v} [dict get $TR $ti $ch] {
      lassign $v r lo hi
      set ty [track_y $ti $ch $r]
      set pos $lo
      foreach iv [concat $cov [list [list $hi $hi]]] {
        lassign $iv a b
        if {$a > $pos} { set e [expr {min($a, $hi)}]; if {$e > $pos} { pnt metal2 $pos [expr {$ty - $TW/2}] $e [expr {$ty + $TW/2}] } }
        set pos [expr {max($pos, $b)}]
        if {$pos >= $hi} break
      }
    }
  }
  incr ti
}
# trunk extents: from the lowest to the highest track of the net (pins: to the top edge);
# the two trunks of a pair are drawn over the same height (the union of their extents)
array set TLO {}; array set THI {}; array set TYS {}
foreach e $order {
  set n [regsub {~.*} $e {}]
  set ys {}
  set ti 0
  foreach t $TIERS {
    foreach ch {g s} { dict for {k v} [dict get $TR $ti $ch] { if {[regsub {~.*} $k {}] eq $n} { lappend ys [track_y $ti $ch [lindex $v 0]] } } }
    incr ti
  }
  set TYS($e) $ys
  set TLO($e) [expr {$n in $PINS_BOT ? 0 : [tcl::mathfunc::min {*}$ys] - $P2/2}]
  set THI($e) [expr {$n in $PINS && $n ni $PINS_BOT ? $YALL : [tcl::mathfunc::max {*}$ys] + $P2/2}]
}
foreach {a b} $NETPAIRS {
  if {![info exists TLO($a)] || ![info exists TLO($b)]} continue
  # both span the union of their extents: equally long, crossing the same tracks
  set lo [expr {min($TLO($a), $TLO($b))}]; set hi [expr {max($THI($a), $THI($b))}]
  set TLO($a) $lo; set TLO($b) $lo; set THI($a) $hi; set THI($b) $hi
}
foreach n $order {
  set x $TX($n)

  pnt metal3 [expr {$x - $KW/2}] [expr {max(0, $TLO($n))}] [expr {$x + $KW/2}] $THI($n)
  foreach ty $TYS($n) {
    pnt metal2 [expr {$x - $P2/2}] [expr {$ty - $TW/2}] [expr {$x + $P2/2}] [expr {$ty + $TW/2}]
    pnt metal3 [expr {$x - $P2/2}] [expr {$ty - $P2/2}] [expr {$x + $P2/2}] [expr {$ty + $P2/2}]
    pnt via2 [expr {$x - $V2/2}] [expr {$ty - $V2/2}] [expr {$x + $V2/2}] [expr {$ty + $V2/2}]
  }
  if {$n in $PINS} {
    if {$n in $PINS_BOT} { bx [expr {$x - $KW/2}] 0 [expr {$x + $KW/2}] $KW; label $n s metal3 } else {
      bx [expr {$x - $KW/2}] [expr {$YALL - $KW}] [expr {$x + $KW/2}] $YALL; label $n n metal3 }
  }
}
# ports numbered in the schematic's pin order (ext2spice writes them in this order)
set portno 1
foreach n $PINS {
  set x $TX($n)
  if {$n in $PINS_BOT} { bx [expr {$x - $KW/2}] 0 [expr {$x + $KW/2}] $KW } else {
    bx [expr {$x - $KW/2}] [expr {$YALL - $KW}] [expr {$x + $KW/2}] $YALL }
  port make $portno; incr portno
}
save $MAGDIR/comparator_dtc
# Committed views: no cell paths and no timestamps, so a re-run with the same sizes leaves
# mag/ unchanged (the device cells are found through addpath at load time).
foreach fn [concat [glob $MAGDIR/*.mag] [glob $DEVDIR/*.mag]] {
  set f [open $fn]; set txt [read $f]; close $f
  regsub -all -line {^(use \S+ +\S+) .*$} $txt {\1} txt
  regsub -all -line {^timestamp \d+$} $txt {timestamp 0} txt
  set f [open $fn w]; puts -nonewline $f $txt; close $f
}
# trunk order and the pairs' trunk positions (distance from the axis), for the record
foreach {a b} $NETPAIRS {
  if {[info exists TX($a)] && [info exists TX($b)]} {
    puts [format "TRUNK %s/%s at axis -%.2f/+%.2f um, length %.2f/%.2f um" $a $b \
      [expr {($X0 - $TX($a)) / 200.0}] [expr {($TX($b) - $X0) / 200.0}] \
      [expr {($THI($a) - $TLO($a)) / 200.0}] [expr {($THI($b) - $TLO($b)) / 200.0}]]
  }
}
select top cell
set bb [box values]
set area [expr {([lindex $bb 2] - [lindex $bb 0]) * ([lindex $bb 3] - [lindex $bb 1]) / 40000.0}]
puts [format "LAYOUT comparator_dtc bbox %.2f x %.2f um, area %.0f um2" \
  [expr {([lindex $bb 2] - [lindex $bb 0]) / 200.0}] [expr {([lindex $bb 3] - [lindex $bb 1]) / 200.0}] $area]
quit -noprompt
