# Generate the DTC comparator layout (Magic Tcl). Sizes come only from the LVS netlist that
# scripts/netlist.sh writes from xschem/comparator_dtc.sch; nothing is retyped here.
# run (see mk/layout.mk):
#   NETLIST=build/layout/comparator_dtc.spice MAGDIR=mag DEVDIR=build/layout/dev \
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc scripts/gen_layout.tcl
#
# Floorplan (docs/layout.md): tiers stacked bottom-up; in each tier one function cell that is
# mirror-symmetric about the layout's vertical axis (left half = one side of the differential
# circuit, right half its mirror), or cells without a differential part beside a gap on the axis.
# A tier has a metal2 channel on each side of a device row (the input pair: two rows, three
# channels); a net's track in a channel runs only as far as its contacts (and its trunk) reach,
# tracks share a row where they do not overlap, and the two nets of a pair take mirrored
# intervals. Nets that leave a channel, and the pins, have a vertical metal3 trunk; the trunks
# of a pair sit mirrored about the axis and are drawn equally long.
# The input pair is a two-row common centroid (row 0: A B A B, row 1: B A B A, units abutted on
# their shared tail contacts) with a dummy at both ends of each row, inside one p+ guard ring.
# Devices whose body is not the substrate (Msw1/Msw2: body = source) sit in isolated p-wells: one
# deep n-well under both, an n-well ring (tied to VDD) round its edge and an n-well strip on the
# axis between the two p-wells, a p-tap in each p-well on that device's source net.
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
set TW 64      ;# metal2 track width 0.32 (via pads: 0.32 across the track)
set TP 92      ;# track pitch 0.46 (metal2 space 0.14)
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
set TAPW 100   ;# tap column width 0.5
# the input pair's guard ring
set RW 100     ;# ring width 0.5
set RX 100     ;# ring inner edge to the outer dummies (x) 0.5
set RC 60      ;# ring inner edge to the device rows (y) 0.3
# isolated p-wells (kit rules: nwell.5a/6 n-well 0.4 outside and 1.03 inside the deep n-well edge,
# diff/tap.9 n-diffusion 0.34 from n-well, diff/tap.11 p-tap 0.13 from n-well, nwell.1 0.84)
set HOLE 70    ;# p-well beyond its devices (bounding box) 0.35
set DNWI 206   ;# n-well ring inside the deep n-well edge 1.03
set DNWO 80    ;# n-well ring outside the deep n-well edge 0.4
set RING [expr {$DNWI + $DNWO}]   ;# n-well ring band 1.43 (n-tap column inside, 0.33 from its edges)
set STRIP 200  ;# n-well strip between the two p-wells 1.0
set HVW 400    ;# HV n-well to n-well spacing 2.0 (nwell.8), between tiers
set DNWS 900   ;# deep n-well to an unrelated n-well 4.5 (nwell.7)
# spacing between neighbouring elements of a row, bounding box to bounding box:
# n/p = transistors (i = n-transistor in an isolated p-well), N = p-tap column (substrate),
# P = n-tap column (in a well), R = n-well ring band of the isolated wells (its edge), I = p-tap
# column in an isolated p-well, S = n-well strip between two isolated p-wells
array set SP {n,n 70 p,p 70 n,p 200 p,n 200 n,N 80 N,n 80 p,P 100 P,p 100
              n,P 200 P,n 200 p,N 200 N,p 200 p,R 40 R,p 40 n,R 70 R,n 70 N,R 200 R,N 200
              R,i 70 i,R 70 i,i 70 i,I 80 I,i 80 I,S 30 S,I 30 i,S 70 S,i 70}
array set EDGE {n 60 N 60 p 100 P 120 R 20}   ;# cell margin beyond the first/last element
set PINS {VDD VSS CLK INP INN OUTP OUTN Q QB}
# pins at the bottom edge (the others at the top): the inputs leave downwards, out of the input
# pair's gate channel. The outputs leave at the top, through a gap on the axis in the top tier.
set PINS_BOT {INP INN}
set MIDGAP 560  ;# half-width of that gap: the innermost four trunks (two pairs) and 1 um
# differential pairs of nets (left-half net first) and of devices (mirror images)
set NETPAIRS {FN FP SN SP OUTP OUTN INP INN SP_B SN_B Q QB SRX1 SRX2}
set DEVPAIRS {M1 M2 MD1 MD2 Msw1 Msw2 Mc2 Mc1 M3 M4 MCAP1 MCAP2 MR1 MR2 M7 M8 M9 M10
              MOIP1 MOIP2 MOIN1 MOIN2 MSRP1 MSRP3 MSRP2 MSRP4 MSRN1 MSRN3 MSRN2 MSRN4}
array set MIRN {}; foreach {a b} $NETPAIRS { set MIRN($a) $b; set MIRN($b) $a }
array set MIRD {}; foreach {a b} $DEVPAIRS { set MIRD($a) $b; set MIRD($b) $a }
# trunks of nets without a mirror, from the layout's edges inwards: the tail and the internal clock
# outermost (their devices sit at the ends of the rows, and no tail trunk passes over the pair)
set SINGLE_ORDER {TAIL CLKI VDD CLKB CLK}

proc bx {x1 y1 x2 y2} { box values [expr {int($x1)}] [expr {int($y1)}] [expr {int($x2)}] [expr {int($y2)}] }
proc pnt {layer x1 y1 x2 y2} { bx $x1 $y1 $x2 $y2; paint $layer }
proc die {msg} { puts stderr "gen_layout: $msg"; exit 1 }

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
if {[dict size $DEVS] == 0} { die "no devices in $NETLIST" }
proc dv {d k} { global DEVS; dict get [dict get $DEVS $d] $k }

# Function cells. sym: the left half, outer to inner; the right half is its mirror image (a
# device without a mirror is split into two halves, one on each side). iso: the devices of sym
# that sit in isolated p-wells (the innermost ones). row: left to right, no symmetry.
set CELLS {
  dtc_inpair   {pair {M1 M2} dummies {MD1 MD2}}
  dtc_ctrlpair {sym {Mtail1 M3 Mc2 Msw1} iso {Msw1} flip 1}
  dtc_latch    {sym {MCAP1 MR1 M9 M7 Mtail2}}
  dtc_outsr    {sym {MOIP1 MSRP1 MSRP2 MOIN1 MSRN1 MSRN2}}
  dtc_clkbuf   {row {MCKN1 MCKN2 MCKP1 MCKP2}}
}
# Tiers bottom-up: {left-side cell, centre (symmetric) cell, right-side cell}; "-" for none.
set TIERS {
  {- dtc_inpair -}
  {- dtc_ctrlpair -}
  {- dtc_latch -}
  {- dtc_outsr -}
  {dtc_clkbuf - -}
}
# the views are drawn from scratch (load would otherwise read the old ones from disk)
foreach c [concat [dict keys $CELLS] comparator_dtc] { file delete $MAGDIR/$c.mag }
set placed {}
dict for {c spec} $CELLS {
  dict for {k lst} $spec {
    if {$k ni {sym row pair dummies}} continue
    foreach d $lst { lappend placed $d; if {$k eq "sym" && [info exists MIRD($d)]} { lappend placed $MIRD($d) } }
  }
}
foreach d [dict keys $DEVS] { if {$d ni $placed} { die "device X$d has no place in the floorplan" } }
foreach d $placed { if {![dict exists $DEVS $d]} { die "X$d is not in the schematic" } }
# a body on a net other than the supply of its type: only the isolated devices (nfets), whose
# body is their source
set ISO {}
dict for {c spec} $CELLS { if {[dict exists $spec iso]} { foreach d [dict get $spec iso] { lappend ISO $d; if {[info exists MIRD($d)]} { lappend ISO $MIRD($d) } } } }
foreach d [dict keys $DEVS] {
  set want [expr {[string match *pfet* [dv $d model]] ? "VDD" : "VSS"}]
  if {$d in $ISO} {
    if {$want ne "VSS" || [dv $d b] ne [dv $d s]} { die "X$d in an isolated p-well needs an nfet with its body on its source" }
  } elseif {[dv $d b] ne $want} { die "X$d has its body on [dv $d b]: only nfets listed under iso may" }
}

# ---------------------------------------------------------------- device cells (kit generator)
# One generated cell per distinct (model, finger W, L, fingers, gate contact side); renamed to a
# stable name. top 1: gate contacts at the top of the fingers (the input pair's lower row).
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
proc devcell {model w l nf {top 0}} {
  global DEVCELL DEVDIR
  set key "$model/$w/$l/$nf/$top"
  if {[info exists DEVCELL($key)]} { return $DEVCELL($key) }
  set kind [expr {[string match *pfet* $model] ? "p" : "n"}]
  set name "dtcdev_${kind}_w[fmt $w]_l[fmt $l]_f$nf[expr {$top ? "_t" : ""}]"
  load dtc_scratch -force
  bx 0 0 0 0
  # guard 0: taps are drawn per row; one gate contact per finger, at the bottom (or the top)
  magic::gencell sky130::$model GTMP w $w l $l nf $nf m 1 guard 0 topc $top botc [expr {!$top}] full_metal 1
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
  set DEVCELL($key) [dict create name $name bbox $bb gates [lsort -integer -index 0 $gates] sds [lsort -integer -index 0 $sds]]
  return $DEVCELL($key)
}
proc ci_w {ci} { lassign [dict get $ci bbox] a b c d; expr {$c - $a} }
proc ci_h {ci} { lassign [dict get $ci bbox] a b c d; expr {$d - $b} }

# ---------------------------------------------------------------- units
# A unit is one generated transistor cell: dict inst ci g sd (net of each S/D contact, left to
# right) type (n|p) iso (0|1) src (the device's source net). unit_list draws device dname as units
# of fpu fingers (source first in even units); mirror gives the mirror image of a unit (S/D order
# reversed) drawn for another device (its mirror) or for the other half of the same device.
proc mkunit {dname inst fpu sd {top 0} {w ""}} {
  set nf [dv $dname nf]
  if {$w eq ""} { set w [expr {double([dv $dname W]) / $nf}] }
  set ci [devcell [dv $dname model] $w [dv $dname L] $fpu $top]
  dict create inst $inst ci $ci g [dv $dname g] sd $sd src [dv $dname s] iso 0 top $top \
      type [expr {[string match *pfet* [dv $dname model]] ? "p" : "n"}]
}
# a unit's bounding box above its row's base: cells with gate contacts at the top are aligned on
# the row's top edge, the others on its base
proc unit_off {u rowh} { expr {[dict get $u top] ? $rowh - [ci_h [dict get $u ci]] : 0} }
proc alt_sd {a b n} { set sd {}; for {set k 0} {$k <= $n} {incr k} { lappend sd [expr {$k % 2 ? $b : $a}] }; return $sd }
proc unit_list {dname fpu {top 0}} {
  set tot [expr {[dv $dname nf] * [dv $dname m]}]
  if {$tot % $fpu} { die "X$dname: $tot fingers do not split into units of $fpu" }
  set out {}
  for {set i 0} {$i < $tot / $fpu} {incr i} {
    set a [dv $dname s]; set b [dv $dname d]
    if {$i % 2} { lassign [list $b $a] a b }
    lappend out [mkunit $dname "X${dname}_$i" $fpu [alt_sd $a $b $fpu] $top]
  }
  return $out
}
proc mirror_of {u dname inst mdname} {
  # the mirror image of unit u (of device dname), drawn as unit inst of device mdname (its mirror
  # device, or dname itself for the other half of a device without a mirror): S/D order reversed
  set map [dict create [dv $dname s] [dv $mdname s] [dv $dname d] [dv $mdname d]]
  set sd {}
  foreach n [lreverse [dict get $u sd]] { lappend sd [dict get $map $n] }
  dict set u sd $sd
  dict set u inst $inst
  dict set u g [dv $mdname g]
  dict set u src [dv $mdname s]
  return $u
}

# ---------------------------------------------------------------- element rows of the cells
# A cell's row is a list of elements {kind x unit row}: kind n|p|i (transistor), N|P|I (tap
# column), R (n-well ring band), S (n-well strip); x = left edge of its bounding box (cell
# coordinates); row = 0 (the lower row) or 1 (the input pair's upper row).
proc elem_w {kind u} {
  global TAPW RING STRIP
  switch -- $kind { n - p - i { return [ci_w [dict get $u ci]] } N - P - I { return $TAPW } R { return $RING } S { return $STRIP } }
}
# lay a sequence {kind unit} out left to right: spacing from the SP table, margins from EDGE
proc lay_seq {seq {row 0}} {
  global SP EDGE
  set first [lindex $seq 0 0]
  set x [expr {[info exists EDGE($first)] ? $EDGE($first) : 60}]
  set prev ""; set elems {}
  foreach e $seq {
    lassign $e k u
    if {$prev ne ""} {
      if {![info exists SP($prev,$k)]} { die "no spacing rule for $prev next to $k" }
      incr x $SP($prev,$k)
    }
    lappend elems [list $k $x $u $row]
    incr x [elem_w $k $u]
    set prev $k
  }
  set w [expr {$x + ([info exists EDGE($prev)] ? $EDGE($prev) : 60)}]
  if {$w % 2} { incr w }
  return [list $w $elems]
}
# consecutive units of one kind (n, p, or i = isolated) form a group: {kind {units}}
proc groups_of {units} {
  set gs {}
  foreach u $units {
    set k [expr {[dict get $u iso] ? "i" : [dict get $u type]}]
    if {[llength $gs] && [lindex $gs end 0] eq $k} { lset gs end 1 [concat [lindex $gs end 1] [list $u]] } else { lappend gs [list $k [list $u]] }
  }
  return $gs
}
# the n-tap column inside an n-well ring band: 0.33 um from its inner edge (the p-well side)
proc rtap_x {x side} { global RING TAPW; expr {$side eq "left" ? $x + $RING - 66 - $TAPW : $x + 66} }
proc tapkind {k} { expr {$k eq "n" ? "N" : "P"} }
# symmetric cell: left-half units L (outer to inner), R[k] the mirror image of L[k]. Each group
# gets its tap column on its outer side; the innermost group straddles the axis (one tap column
# on the axis, shared by its mirror image). A p group next to the isolated wells uses the n-well
# ring's taps. The isolated group: [R] devices [I] ... [S] on the axis ... [I] devices [R].
proc sym_seq {L R} {
  set gs [groups_of $L]
  set seq {}; set centre {}; set ng [llength $gs]; set k 0
  for {set gi 0} {$gi < $ng} {incr gi} {
    lassign [lindex $gs $gi] kind us
    set last [expr {$gi == $ng - 1}]
    set nextk [expr {$last ? "" : [lindex $gs [expr {$gi + 1}] 0]}]
    if {$kind eq "i"} {
      if {!$last} { die "devices in isolated p-wells must be the innermost of their cell" }
      lappend seq [list R left -1]
      foreach u $us { lappend seq [list i $u $k]; incr k }
      lappend seq [list I [lindex $us end] [expr {$k - 1}]]
      set centre [list S {} -1]
      continue
    }
    if {!$last && !($kind eq "p" && $nextk eq "i")} { lappend seq [list [tapkind $kind] {} -1] }
    foreach u $us { lappend seq [list $kind $u $k]; incr k }
    if {$last} { set centre [list [tapkind $kind] {} -1] }
  }
  set full {}
  foreach e $seq { lappend full [lrange $e 0 1] }
  lappend full [lrange $centre 0 1]
  foreach e [lreverse $seq] { lassign $e kd u i; lappend full [list $kd [expr {$i >= 0 ? [lindex $R $i] : ($kd eq "R" ? "right" : {})}]] }
  return $full
}
# row cell (no symmetry): groups in the left half get their tap on the left, the others on the right
proc row_seq {units} {
  set gs [groups_of $units]; set seq {}; set n 0; set N [llength $units]
  foreach g $gs {
    lassign $g kind us
    set left [expr {$n + [llength $us] / 2.0 <= $N / 2.0}]
    if {$left} { lappend seq [list [tapkind $kind] {}] }
    foreach u $us { lappend seq [list $kind $u] }
    if {!$left} { lappend seq [list [tapkind $kind] {}] }
    incr n [llength $us]
  }
  return $seq
}
proc sym_units {spec} {
  global MIRD
  set iso [expr {[dict exists $spec iso] ? [dict get $spec iso] : {}}]
  set top [expr {[dict exists $spec flip] && [dict get $spec flip]}]
  set L {}; set R {}
  foreach d [dict get $spec sym] {
    if {[info exists MIRD($d)]} {
      set k 0
      foreach u [unit_list $d [dv $d nf] $top] {
        dict set u iso [expr {$d in $iso}]
        lappend L $u; lappend R [mirror_of $u $d "X$MIRD($d)_$k" $MIRD($d)]; incr k
      }
    } else {
      # a device without a mirror: its two halves, mirror images of each other
      set tot [expr {[dv $d nf] * [dv $d m]}]
      if {$tot % 2} { die "X$d has no mirror and an odd finger count ($tot): it cannot be split over both halves" }
      set u [lindex [unit_list $d [expr {$tot / 2}] $top] 0]
      dict set u iso [expr {$d in $iso}]
      lappend L $u; lappend R [mirror_of $u $d "X${d}_1" $d]
    }
  }
  return [list $L $R]
}

# The input pair: two rows, each A_p B_q A_q B_p (row 1: A and B swapped; p + q = nf/2 fingers
# per row and device), so that the centroids coincide on both axes and the x-mirror maps A onto
# B. The units of a row abut on their shared tail contacts (every inner unit has an even finger
# count, a tail contact at both ends; an odd unit sits at a row end, its drain facing the dummy).
# The lower row has its gate contacts at the top, the upper row at the bottom: one gate channel
# between the rows; the source/drain channels below and above. One dummy at both ends of each
# row (XMD1 on the left, XMD2 on the right); one p+ guard ring round both rows.
proc pair_place {spec} {
  global SP RW RX
  lassign [dict get $spec pair] a b
  lassign [dict get $spec dummies] d1 d2
  set nf [dv $a nf]
  if {$nf != [dv $b nf] || $nf % 2 || [dv $a m] != 1 || [dv $b m] != 1} { die "the input pair needs an even, equal finger count (m=1)" }
  if {[dv $a s] ne [dv $b s]} { die "X$a and X$b do not share their source" }
  set nr [expr {$nf / 2}]
  if {$nr % 2} {
    set c1 [expr {($nr + 1) / 2}]; set p [expr {$c1 % 2 ? $c1 : $nr - $c1}]
  } elseif {($nr / 2) % 2} { set p [expr {$nr / 2 + 1}] } else { set p [expr {$nr / 2}] }
  set q [expr {$nr - $p}]
  if {$p < 2} { die "input pair too small for the two-row layout (nf=$nf)" }
  set tail [dv $a s]
  # the dummies: one finger of the pair's width at each row end; a dummy device of one finger
  # covers both rows' ends on its side with half its width each (LVS: parallel devices add up)
  foreach d [list $d1 $d2] {
    if {abs(double([dv $d W]) / [dv $d nf] - double([dv $a W]) / $nf) > 0.006 || [dv $d L] != [dv $a L]} {
      die "dummy X$d (W=[dv $d W] nf=[dv $d nf] L=[dv $d L]) is not one finger of X$a (W/nf=[expr {double([dv $a W]) / $nf}] L=[dv $a L])"
    }
    foreach t {d g s b} { if {[dv $d $t] ne "VSS"} { die "dummy X$d has $t on [dv $d $t], not VSS" } }
  }
  set rows {}
  foreach r {0 1} {
    set top [expr {$r == 0}]
    set pat [expr {$r == 0 ? [list $a $p $b $q $a $q $b $p] : [list $b $p $a $q $b $q $a $p]}]
    set us {}; set slot 0; array unset cnt
    foreach {d f} $pat {
      if {$f == 0} { incr slot; continue }
      set dr [dv $d d]
      # tail contacts on the inner ends; an odd unit's drain faces the row end
      set sd [alt_sd $tail $dr $f]
      if {$f % 2 && $slot == 0} { set sd [lreverse $sd] }
      if {![info exists cnt($d)]} { set cnt($d) 0 }
      set inst "X${d}_[expr {$r * 2 + $cnt($d)}]"; incr cnt($d)
      set u [mkunit $d $inst $f $sd $top]
      dict set u slot $slot
      lappend us $u; incr slot
    }
    lappend rows $us
  }
  # dummy units
  set dm {}
  foreach d [list $d1 $d2] {
    set F [expr {[dv $d nf] * [dv $d m]}]
    if {$F == 2} { set dw [expr {double([dv $d W]) / [dv $d nf]}] } elseif {$F == 1} { set dw [expr {double([dv $d W]) / 2}] } else {
      die "dummy X$d has $F fingers: one per row end (2) or one split over both rows (1)" }
    if {$dw < 0.42} { die "dummy X$d: $dw um per row end is below the minimum width" }
    dict set dm $d $dw
  }
  set elems {}
  foreach r {0 1} {
    set top [expr {$r == 0}]
    set x [expr {60 + $RW + $RX}]
    set du [mkunit $d1 "X${d1}_$r" 1 {VSS VSS} $top [dict get $dm $d1]]
    dict set du slot -1
    lappend elems [list n $x $du $r]
    incr x [expr {[ci_w [dict get $du ci]] + $SP(n,n)}]
    set prev {}
    foreach u [lindex $rows $r] {
      set ci [dict get $u ci]
      if {$prev ne ""} {
        # abut: this unit's first contact centre on the previous unit's last one
        set pci [dict get $prev ci]
        lassign [lindex [dict get $pci sds] end] e1 - e2
        lassign [lindex [dict get $ci sds] 0] f1 - f2
        lassign [dict get $pci bbox] pb1; lassign [dict get $ci bbox] cb1
        set x [expr {$px + (($e1 + $e2) / 2 - $pb1) - (($f1 + $f2) / 2 - $cb1)}]
        if {[lindex [dict get $prev sd] end] ne [lindex [dict get $u sd] 0]} { die "pair units do not share their end contact" }
      }
      lappend elems [list n $x $u $r]
      set px $x; set prev $u
      set x [expr {$x + [ci_w $ci]}]
    }
    incr x $SP(n,n)
    set du [mkunit $d2 "X${d2}_$r" 1 {VSS VSS} $top [dict get $dm $d2]]
    dict set du slot 4
    lappend elems [list n $x $du $r]
    set xend [expr {$x + [ci_w [dict get $du ci]]}]
  }
  set ringx1 60; set ringx2 [expr {$xend + $RX + $RW}]
  return [dict create width [expr {$ringx2 + 60}] elems $elems ringx1 $ringx1 ringx2 $ringx2 nrow 2 p $p q $q]
}

# ---------------------------------------------------------------- stubs: where a net leaves a row
# A stub: {ch net x row y1 y2 kind}: channel ch, x (cell coordinates), the contact's y range
# relative to its row's base, kind dev|tap|ring. Rows with one channel each side: gates -> g
# (below), sources/drains and taps -> s (above). The input pair: lower row's sources/drains -> s
# (below it), both rows' gates -> g (between the rows; one contact per unit, the units' gate pads
# joined in metal1), upper row's sources/drains -> t (above it).
proc pair_gate_index {u} {
  # which gate contact of a pair unit takes the stub: the two rows' units over each other use
  # contacts one finger apart, mirror-symmetric about the axis
  set n [llength [dict get [dict get $u ci] gates]]
  set base [expr {($n - 1) / 2}]
  set right [expr {[dict get $u slot] >= 2}]
  set up [expr {[dict get $u row1]}]
  if {!$right} { return [expr {$base + $up}] }
  return [expr {$n - 1 - $base - $up}]
}
proc cell_stubs {pc} {
  global TAPW RING
  set st {}
  set pair [dict exists $pc ringx1]
  foreach e [dict get $pc elems] {
    lassign $e k x u row
    switch -- $k {
      N { lappend st [list s VSS [expr {$x + $TAPW / 2}] 0 0 0 tap]; continue }
      P { lappend st [list s VDD [expr {$x + $TAPW / 2}] 0 0 0 tap]; continue }
      R { lappend st [list s VDD [expr {[rtap_x $x $u] + $TAPW / 2}] 0 0 0 tap]; continue }
      I { lappend st [list s [dict get $u src] [expr {$x + $TAPW / 2}] 0 0 0 tap]; continue }
      S { continue }
    }
    if {$pair && [dict get $u slot] in {-1 4}} continue   ;# dummies: tied to the ring in the cell
    set ci [dict get $u ci]; lassign [dict get $ci bbox] bx1 by1
    set dx [expr {$x - $bx1}]
    set by1 [expr {$by1 - [unit_off $u [dict get $pc rowh$row]]}]
    set gs [dict get $ci gates]
    if {$pair} {
      dict set u row1 $row
      set gs [list [lindex $gs [pair_gate_index $u]]]
    }
    foreach gr $gs { lassign $gr a b c d
      lappend st [list g [dict get $u g] [expr {$dx + ($a + $c) / 2}] $row [expr {$b - $by1}] [expr {$d - $by1}] dev] }
    set sch [expr {$pair && $row == 1 ? "t" : "s"}]
    foreach sr [dict get $ci sds] n [dict get $u sd] { lassign $sr a b c d
      lappend st [list $sch $n [expr {$dx + ($a + $c) / 2}] $row [expr {$b - $by1}] [expr {$d - $by1}] dev] }
  }
  if {$pair} {
    lappend st [list g VSS [expr {[dict get $pc ringx1] + 50}] 0 0 0 ring]
    lappend st [list g VSS [expr {[dict get $pc ringx2] - 50}] 0 0 0 ring]
  }
  return $st
}
proc row_height {pc r} {
  set h 0
  foreach e [dict get $pc elems] {
    if {[lindex $e 0] in {n p i} && [lindex $e 3] == $r} { set h [expr {max($h, [ci_h [dict get [lindex $e 2] ci]])}] }
  }
  return $h
}
# n-well / deep n-well of a cell, relative to (cell x, row-0 base): list of {layer x1 y1 x2 y2 tag}
# tag: run (a run of p elements), ring (the isolated wells' n-well), dnw, hole (a p-well)
# vertical extent of a cell's isolated devices above its row's base
proc iso_y {pc} {
  set y1 1e9; set y2 -1e9
  foreach e [dict get $pc elems] { lassign $e k x u
    if {$k ne "i"} continue
    set off [unit_off $u [dict get $pc rowh0]]
    set y1 [expr {min($y1, $off)}]; set y2 [expr {max($y2, $off + [ci_h [dict get $u ci]])}] }
  return [list $y1 $y2]
}
proc cell_wells {pc} {
  global WELLX WELLT RING DNWI DNWO HOLE
  set rowh [dict get $pc rowh0]
  set out {}
  # the isolated block: from the left R to the right R
  set rs {}
  foreach e [dict get $pc elems] { lassign $e k x; if {$k eq "R"} { lappend rs $x } }
  if {[llength $rs] == 2} {
    lassign $rs r1 r2
    lassign [iso_y $pc] iy1 iy2
    set hy1 [expr {$iy1 - $HOLE}]; set hy2 [expr {$iy2 + $HOLE}]
    set sx {}
    foreach e [dict get $pc elems] { lassign $e k x; if {$k eq "S"} { set sx $x } }
    set sw [elem_w S {}]
    lappend out [list hole [expr {$r1 + $RING}] $hy1 $sx $hy2]
    lappend out [list hole [expr {$sx + $sw}] $hy1 $r2 $hy2]
    lappend out [list dnwell [expr {$r1 + $DNWO}] [expr {$hy1 - $DNWI}] [expr {$r2 + $RING - $DNWO}] [expr {$hy2 + $DNWI}]]
    lappend out [list ring $r1 [expr {$hy1 - $RING}] [expr {$r2 + $RING}] [expr {$hy2 + $RING}]]
    set ry1 [expr {$hy1 - $RING}]; set ry2 [expr {$hy2 + $RING}]
  }
  # one n-well per run of p elements (transistors, n-taps); a run that meets the ring takes its height
  set run {}; set meet 0
  foreach e [concat [dict get $pc elems] [list {end 0 {} 0}]] {
    lassign $e k x u
    if {$k in {p P}} {
      if {$k eq "p"} { set x2 [expr {$x + [elem_w p $u]}]; set m $WELLX } else { set x2 [expr {$x + 100}]; set m $WELLT }
      if {$run eq ""} { set run [list [expr {$x - $m}] [expr {$x2 + $m}]] } else { lset run 1 [expr {$x2 + $m}] }
      continue
    }
    if {$k eq "R"} { set meet 1 }
    if {$run ne ""} {
      if {$meet} { lappend out [list run [lindex $run 0] $ry1 [lindex $run 1] $ry2] } else {
        lappend out [list run [lindex $run 0] -$WELLT [lindex $run 1] [expr {$rowh + $WELLT}]] }
      set run {}
    }
    set meet [expr {$k eq "R"}]
  }
  return $out
}

# ---------------------------------------------------------------- first pass: place every cell
array set PC {}
dict for {c spec} $CELLS {
  if {[dict exists $spec pair]} {
    set pc [pair_place $spec]
  } elseif {[dict exists $spec sym]} {
    lassign [sym_units $spec] L R
    lassign [lay_seq [sym_seq $L $R]] w elems
    set pc [dict create width $w elems $elems nrow 1]
  } else {
    set us {}
    set top [expr {[dict exists $spec flip] && [dict get $spec flip]}]
    foreach d [dict get $spec row] { set us [concat $us [unit_list $d [dv $d nf] $top]] }
    foreach u $us { dict set u iso 0 }
    lassign [lay_seq [row_seq $us]] w elems
    set pc [dict create width $w elems $elems nrow 1]
  }
  dict set pc flip [expr {[dict exists $spec flip] && [dict get $spec flip]}]
  dict set pc rowh0 [row_height $pc 0]
  dict set pc rowh1 [row_height $pc 1]
  dict set pc stubs [cell_stubs $pc]
  dict set pc wells [cell_wells $pc]
  set PC($c) $pc
  puts [format "cell %s: %.2f um wide, row %.2f um" $c [expr {[dict get $pc width]/200.0}] [expr {[dict get $pc rowh0]/200.0}]]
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
# channels of a tier, bottom-up, with the side of the row they lie on
proc tier_bands {t} {
  set pair 0
  foreach c $t { if {$c ne "-" && [dict exists $::PC($c) ringx1]} { set pair 1 } }
  if {$pair} { return {{ch s down} {row 0} {ch g up} {row 1} {ch t up}} }
  foreach c $t { if {$c ne "-" && [dict get $::PC($c) flip]} { return {{ch s down} {row 0} {ch g up}} } }
  return {{ch g down} {row 0} {ch s up}}
}
proc tier_chans {t} { set l {}; foreach b [tier_bands $t] { if {[lindex $b 0] eq "ch"} { lappend l [lindex $b 1] } }; return $l }
# stubs of a tier channel: net -> global x list
proc chan_stubs {t ch} {
  set iv {}
  foreach c $t { if {$c eq "-"} continue
    foreach s [dict get $::PC($c) stubs] { if {[lindex $s 0] eq $ch} { dict lappend iv [lindex $s 1] [expr {[lindex $s 2] + $::XOFF($c)}] } } }
  return $iv
}
proc sym_tier {t} { expr {[lindex $t 0] eq "-" && [lindex $t 2] eq "-"} }

# ---------------------------------------------------------------- trunks
# channel usage: net -> number of (tier, channel) it appears in
array set USE {}
foreach t $TIERS { foreach ch [tier_chans $t] { foreach n [dict keys [chan_stubs $t $ch]] { incr USE($n) } } }
set trunks {}
foreach n [lsort [array names USE]] { if {$USE($n) > 1 || $n in $PINS} { lappend trunks $n } }
foreach n $PINS { if {$n ni $trunks} { die "pin $n has no connection" } }
# Trunk order, left to right: [nets without a mirror, from the edge] ... [VSS] [pair nets, left
# of each pair] | [their mirrors] [VSS~2] ... [nets without a mirror, mirrored]. Every net without
# a mirror (clocks, tails, supplies) has two trunks, mirrored about the axis ("NET" and "NET~2"),
# so that it couples to both nets of a pair alike; a pair's two trunks sit mirrored about the axis.
# The pairs are in the middle, shielded from the single nets by the VSS trunks. Left-side pair
# trunks from the axis outwards: the output pins (they run up through the gap of the top tier)
# innermost, then the inputs, and the internal nodes SN, FN outermost, beside the VSS shield, so
# that FN and SN do not run beside their own mirrors (differential coupling).
set lefts {}; set singles {}
foreach a {Q OUTP INP SP_B SN FN} { if {$a in $trunks && $MIRN($a) in $trunks} { lappend lefts $a } }
foreach {a b} $NETPAIRS { if {$a in $trunks && $b in $trunks && $a ni $lefts} { lappend lefts $a } }
foreach n $SINGLE_ORDER { if {$n in $trunks} { lappend singles $n } }
foreach n $trunks { if {$n ni $lefts && $n ni $singles && !([info exists MIRN($n)] && $MIRN($n) in $lefts) && $n ne "VSS"} { lappend singles $n } }
set centre [concat VSS [lreverse $lefts]]
foreach a $lefts { lappend centre $MIRN($a) }
lappend centre VSS~2
set nc [llength $centre]
array set TX {}
set k 0
foreach n $centre { set TX($n) [expr {(2 * $X0 + (2 * $k - ($nc - 1)) * $KP) / 2}]; incr k }
set k 0
foreach n $singles { set TX($n) [expr {$KW / 2 + 20 + $k * $KP}]; set TX($n~2) [expr {$CW - $TX($n)}]; incr k }
if {[llength $singles] && $TX([lindex $singles end]) + $KP > $TX(VSS)} { die "[expr {[llength $singles] * 2 + $nc}] trunks do not fit in width $CW" }
set order [concat $singles $centre]
foreach n [lreverse $singles] { lappend order $n~2 }
proc trunk_xs {n} { global TX; set r {}; foreach e [array names TX] { if {[regsub {~.*} $e {}] eq $n} { lappend r $TX($e) } }; return [lsort -integer $r] }

# ---------------------------------------------------------------- channels: pack tracks
# Spans in global x. A pair's nets take mirror-image tracks (each the hull of its own extent and
# the mirror of the other's); where they overlap they take two adjacent rows between two VSS
# shield tracks (VSS~k), so that both see the same neighbours; a VSS contact in such a channel
# lands on the shield nearest the row. A net without a mirror that has two trunks is joined
# (one track from trunk to trunk) in the one channel where that costs the least wire, and split
# elsewhere into a left part (to the left trunk) and its mirror image (NET@R, to the right trunk).
proc hull {xs} { list [expr {[tcl::mathfunc::min {*}$xs] - $::TW / 2}] [expr {[tcl::mathfunc::max {*}$xs] + $::TW / 2}] }
proc mirror_pair_spans {span a b} {
  global X0
  lassign [dict get $span $a] a1 a2; lassign [dict get $span $b] b1 b2
  set lo [expr {min($a1, 2 * $X0 - $b2)}]; set hi [expr {max($a2, 2 * $X0 - $b1)}]
  dict set span $a [list $lo $hi]
  dict set span $b [list [expr {2 * $X0 - $hi}] [expr {2 * $X0 - $lo}]]
  return $span
}
# pair nets of a channel, their spans and whether they need a shielded stack
proc pair_spans {t ch} {
  global NETPAIRS TX
  set iv [chan_stubs $t $ch]
  set span {}; set stacks {}
  foreach {a b} $NETPAIRS {
    if {![dict exists $iv $a] || ![dict exists $iv $b]} continue
    foreach n [list $a $b] {
      set xs [dict get $iv $n]
      if {[info exists TX($n)]} { lappend xs $TX($n) }
      dict set span $n [hull $xs]
    }
    if {[sym_tier $t]} { set span [mirror_pair_spans $span $a $b] }
    lassign [dict get $span $a] a1 a2; lassign [dict get $span $b] b1 b2
    if {$a1 < $b2 + $::TSP && $b1 < $a2 + $::TSP} { lappend stacks [list $a $b] }
  }
  return [list $span $stacks]
}
# joined channel of each single net with two trunks
array set JOIN {}
foreach n $singles {
  set best {}; set bestx 1e9
  set ti 0
  foreach t $TIERS {
    foreach ch [tier_chans $t] {
      set iv [chan_stubs $t $ch]
      if {![dict exists $iv $n]} continue
      set xs [dict get $iv $n]
      set xl {}; set xr {}
      foreach x $xs { if {$x < $X0} { lappend xl $x } else { lappend xr $x } }
      set j [concat $xs $TX($n) $TX($n~2)]
      set extra [expr {[tcl::mathfunc::max {*}$j] - [tcl::mathfunc::min {*}$j]}]
      foreach side [list [concat $xl $TX($n)] [concat $xr $TX($n~2)]] {
        set extra [expr {$extra - ([tcl::mathfunc::max {*}$side] - [tcl::mathfunc::min {*}$side])}]
      }
      if {$extra < $bestx} { set bestx $extra; set best [list $ti $ch] }
    }
    incr ti
  }
  set JOIN($n) $best
}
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
set TR {}   ;# tier index -> ch -> track -> {row lo hi}; tier index -> n<ch> -> number of rows
array set STACKN {}
set ti 0
foreach t $TIERS {
  foreach ch [tier_chans $t] {
    set iv [chan_stubs $t $ch]
    lassign [pair_spans $t $ch] span stacks
    set mpairs {}
    foreach {a b} $NETPAIRS { if {[dict exists $span $a]} { lappend mpairs $a $b } }
    # shields of the stacked pairs
    set nsh 0; set vx [trunk_xs VSS]; set shields {}
    foreach st $stacks {
      lassign $st a b
      lassign [dict get $span $a] a1 a2; lassign [dict get $span $b] b1 b2
      lappend shields [list VSS~[incr nsh] VSS~[incr nsh] [tcl::mathfunc::min $a1 $b1 {*}$vx] [tcl::mathfunc::max $a2 $b2 {*}$vx]]
    }
    set others {}
    dict for {n xs} $iv {
      if {[dict exists $span $n]} continue
      if {$n eq "VSS" && [llength $shields]} {
        # the shields take the VSS contacts (both shields of the first stack span them)
        lassign [lindex $shields 0] s1 s2 lo hi
        lset shields 0 [list $s1 $s2 [tcl::mathfunc::min $lo {*}$xs] [tcl::mathfunc::max $hi {*}$xs]]
        continue
      }
      if {[info exists JOIN($n)]} {
        if {$JOIN($n) eq [list $ti $ch]} {
          set h [hull [concat $xs $TX($n) $TX($n~2)]]
          lassign $h lo hi
          dict set span $n [list [expr {min($lo, 2 * $X0 - $hi)}] [expr {max($hi, 2 * $X0 - $lo)}]]
          lappend others $n
        } else {
          set xl {}; set xr {}
          foreach x $xs { if {$x < $X0} { lappend xl $x } else { lappend xr $x } }
          if {[llength $xl]} { dict set span $n [hull [concat $xl $TX($n)]] }
          if {[llength $xr]} { dict set span $n@R [hull [concat $xr $TX($n~2)]] }
          if {[llength $xl] && [llength $xr]} {
            if {[sym_tier $t]} { set span [mirror_pair_spans $span $n $n@R] }
            lappend mpairs $n $n@R
          } else { lappend others {*}[expr {[llength $xl] ? $n : "$n@R"}] }
        }
        continue
      }
      set h [hull [concat $xs [expr {[info exists TX($n)] ? $TX($n) : {}}]]]
      if {[sym_tier $t]} { lassign $h lo hi; set h [list [expr {min($lo, 2 * $X0 - $hi)}] [expr {max($hi, 2 * $X0 - $lo)}]] }
      dict set span $n $h
      lappend others $n
    }
    # pairs first (stacked ones between their shields), then the others, longest first
    set items {}
    foreach {a b} $mpairs {
      set si [lsearch -index 0 $stacks $a]
      if {$si >= 0} {
        lassign [lindex $shields $si] s1 s2 lo hi
        dict set span $s1 [list [expr {$lo - $TW / 2}] [expr {$hi + $TW / 2}]]; dict set span $s2 [dict get $span $s1]
        # successive stacks of a pair alternate which of its nets lies next to the row
        if {[incr STACKN($a)] % 2 == 0} { lassign [list $b $a] a b }
        lappend items [list [list $s1 $a $b $s2] [list [dict get $span $s1] [dict get $span $a] [dict get $span $b] [dict get $span $s2]] stack]
      } else {
        lappend items [list [list $a $b] [list [dict get $span $a] [dict get $span $b]] same]
      }
    }
    set sg {}
    foreach n $others { lassign [dict get $span $n] lo hi; lappend sg [list [expr {$hi - $lo}] $n] }
    foreach s [lsort -integer -decreasing -index 0 [lsort -index 1 $sg]] { set n [lindex $s 1]
      lappend items [list [list $n] [list [dict get $span $n]] same] }
    lassign [pack $items] rows nrow
    set d {}
    dict for {n r} $rows { dict set d $n [concat $r [dict get $span $n]] }
    dict set TR $ti $ch $d
    dict set TR $ti n$ch $nrow
  }
  incr ti
}
# the track a stub of net n at global x lands on
proc stub_track {ti ch n x} {
  global TR X0
  set d [dict get $TR $ti $ch]
  if {$n eq "VSS" && ![dict exists $d VSS]} { return VSS~1 }
  if {$x >= $X0 && [dict exists $d $n@R]} { return $n@R }
  return $n
}

# ---------------------------------------------------------------- vertical placement
# A tier, bottom-up: its bands (channels and rows), each channel [margin][tracks][CH] before a
# row and [CH][tracks][margin] after one. Track r of a channel counts away from the row it serves
# (the lower row for the channel between the input pair's rows). A tier is raised where its wells
# would come closer than the kit allows to the wells of the tiers below (HV n-wells 2.0 um,
# deep n-well to another n-well 4.5 um), except where an n-well run lies over the isolated wells'
# n-well ring of the tier just below: there the two are joined by an n-well slab (drawn in the
# top cell; it crosses only the two tiers' channels).
proc tier_layout {ti t} {
  global TR TP TW CH PC
  set bands [tier_bands $t]
  set y 0; set nb [llength $bands]; set lay [dict create]; set i 0
  foreach b $bands {
    incr i
    if {[lindex $b 0] eq "row"} {
      set r [lindex $b 1]; set h 0
      foreach c $t { if {$c ne "-"} { set h [expr {max($h, [dict get $PC($c) rowh$r])}] } }
      dict set lay ybase$r $y; incr y $h; dict set lay ytop$r $y
      continue
    }
    lassign $b - ch dir
    set n [dict get $TR $ti n$ch]
    set m1 [expr {$i == 1 ? 20 : $CH}]; set m2 [expr {$i == $nb ? 20 : $CH}]
    if {$n == 0} { incr y [expr {$i == 1 || $i == $nb ? 20 : $CH}]; dict set lay chan$ch [list $y 1]; continue }
    set lowc [expr {$y + $m1 + $TW / 2}]
    set highc [expr {$lowc + ($n - 1) * $TP}]
    dict set lay chan$ch [expr {$dir eq "down" ? [list $highc -1] : [list $lowc 1]}]
    set y [expr {$highc + $TW / 2 + $m2}]
  }
  dict set lay y1 $y
  # room below the first row and above the last one for wells and the guard ring
  set need0 20; set need1 20
  set last [expr {[dict exists $lay ytop1] ? 1 : 0}]
  foreach c $t { if {$c eq "-"} continue
    if {[dict exists $PC($c) ringx1]} { set need0 [expr {max($need0, $::RC + $::RW + 20)}]; set need1 [expr {max($need1, $::RC + $::RW + 20)}] }
    foreach w [dict get $PC($c) wells] { lassign $w tag x1 y1 x2 y2
      set need0 [expr {max($need0, 20 - $y1)}]; set need1 [expr {max($need1, $y2 - [dict get $PC($c) rowh0] + 20)}] }
  }
  set lo [expr {$need0 - [dict get $lay ybase0]}]
  set hi [expr {$need1 - ([dict get $lay y1] - [dict get $lay ytop$last])}]
  if {$lo > 0} {
    foreach k [dict keys $lay] { if {$k ne "y1"} { set v [dict get $lay $k]; dict set lay $k [lreplace $v 0 0 [expr {[lindex $v 0] + $lo}]] } }
    dict set lay y1 [expr {[dict get $lay y1] + $lo}]
  }
  if {$hi > 0} { dict set lay y1 [expr {[dict get $lay y1] + $hi}] }
  return $lay
}
# wells of a tier in tier coordinates (x global, y relative to the tier's origin)
proc tier_wells {t lay} {
  set out {}
  foreach c $t { if {$c eq "-"} continue
    foreach w [dict get $::PC($c) wells] { lassign $w tag x1 y1 x2 y2
      lappend out [list $tag [expr {$x1 + $::XOFF($c)}] [expr {$y1 + [dict get $lay ybase0]}] [expr {$x2 + $::XOFF($c)}] [expr {$y2 + [dict get $lay ybase0]}]] } }
  return $out
}
set y 0
array set TY {}
set WELLS {}    ;# placed wells, global: {tag x1 y1 x2 y2 tier}
set SLABS {}    ;# n-well slabs joining a run to the isolated wells' ring
set ti 0
foreach t $TIERS {
  set lay [tier_layout $ti $t]
  set tw [tier_wells $t $lay]
  # the lowest origin that keeps this tier's wells far enough from those below; a run that lies
  # over an isolated block's ring is joined to it by a slab (and so faces neither ring nor deep n-well)
  set y0 $y; set bridges {}
  foreach b $tw {
    lassign $b tb bx1 by1 bx2 by2
    if {$tb ni {run ring}} continue
    set br {}
    foreach a $WELLS { lassign $a ta ax1 ay1 ax2 ay2 wt
      if {$ta eq "ring" && $wt == $ti - 1 && $tb eq "run" && $bx1 >= $ax1 && $bx2 <= $ax2} { set br $a } }
    foreach a $WELLS {
      lassign $a ta ax1 ay1 ax2 ay2
      if {$ta ni {run ring dnwell}} continue
      if {$br ne "" && $ta in {ring dnwell} && $ax1 >= [lindex $br 1] && $ax2 <= [lindex $br 3]} continue
      set d [expr {$ta eq "dnwell" ? $DNWS : $HVW}]
      if {$bx1 >= $ax2 + $d || $ax1 >= $bx2 + $d} continue
      set y0 [expr {max($y0, $ay2 + $d - $by1)}]
    }
    if {$br ne ""} { lappend bridges [list $bx1 [lindex $br 4] $bx2 $by1] }
  }
  foreach s $bridges { lassign $s x1 ya x2 yb; lappend SLABS [list $x1 $ya $x2 [expr {$yb + $y0}]] }
  foreach w $tw { lassign $w tag x1 y1 x2 y2; lappend WELLS [list $tag $x1 [expr {$y1 + $y0}] $x2 [expr {$y2 + $y0}] $ti] }
  set TY($ti) [dict create y0 $y0]
  foreach k [dict keys $lay] {
    set v [dict get $lay $k]
    dict set TY($ti) $k [lreplace $v 0 0 [expr {[lindex $v 0] + $y0}]]
  }
  set y [expr {[dict get $TY($ti) y1] + $TIERGAP}]
  incr ti
}
set YALL [expr {$y - $TIERGAP}]
proc track_y {ti ch r} {
  global TY TP
  lassign [dict get $TY($ti) chan$ch] y0 dir
  return [expr {$y0 + $dir * $r * $TP}]
}

# ---------------------------------------------------------------- draw the cells
proc via1 {cx cy} {
  global V1 P1 TW
  pnt metal1 [expr {$cx - $P1/2}] [expr {$cy - $P1/2}] [expr {$cx + $P1/2}] [expr {$cy + $P1/2}]
  pnt metal2 [expr {$cx - $P1/2}] [expr {$cy - $TW/2}] [expr {$cx + $P1/2}] [expr {$cy + $TW/2}]
  pnt via1 [expr {$cx - $V1/2}] [expr {$cy - $V1/2}] [expr {$cx + $V1/2}] [expr {$cy + $V1/2}]
}
proc tapcol {ctype x rowb rowt} {
  global TAPW
  set sub [expr {$ctype eq "mvpsc" ? "mvpsubdiff" : "mvnsubdiff"}]
  pnt $sub $x $rowb [expr {$x + $TAPW}] $rowt
  pnt locali $x $rowb [expr {$x + $TAPW}] $rowt
  pnt $ctype [expr {$x + 25}] [expr {$rowb + 25}] [expr {$x + $TAPW - 25}] [expr {$rowt - 25}]
  pnt viali [expr {$x + 20}] [expr {$rowb + 30}] [expr {$x + $TAPW - 20}] [expr {$rowt - 30}]
}
proc net_of {track} { regsub {[~@].*} $track {} }
# cells are drawn in the tier's coordinates shifted so that the cell's origin is (0, 0):
# cell x = global x - XOFF, cell y = global y - tier y0
proc draw_cell {c ti} {
  global PC XOFF TY TR P1 TW TAPW RING RW RC HOLE
  set pc $PC($c)
  set ox $XOFF($c); set oy [dict get $TY($ti) y0]
  foreach r {0 1} { if {[dict exists $TY($ti) ybase$r]} { set yb($r) [expr {[dict get $TY($ti) ybase$r] - $oy}]; set yt($r) [expr {[dict get $TY($ti) ytop$r] - $oy}] } }
  set pair [dict exists $pc ringx1]
  load $c -force
  # devices, bottoms aligned on their row; isolated ones flattened into this cell (their body is
  # the p-well drawn here, which a subcell's substrate terminal would not see)
  foreach e [dict get $pc elems] {
    lassign $e k x u row
    if {$k ni {n p i}} continue
    set ci [dict get $u ci]; lassign [dict get $ci bbox] bx1 by1
    set off [unit_off $u [dict get $pc rowh$row]]
    set dx [expr {$x - $bx1}]; set dy [expr {$yb($row) + $off - $by1}]
    bx $x [expr {$yb($row) + $off}] $x [expr {$yb($row) + $off}]
    getcell [dict get $ci name]
    identify [dict get $u inst]
    if {$k eq "i"} { select cell [dict get $u inst]; flatten -doinplace }
    if {$pair} {
      set gs [dict get $ci gates]
      lassign [lindex $gs 0] a1 b1; lassign [lindex $gs end] - - c2 d2
      if {[dict get $u slot] ni {-1 4}} {
        # the unit's gate pads joined in metal1 (one stub per unit)
        pnt metal1 [expr {$dx + $a1 - 12}] [expr {$dy + $b1 - 6}] [expr {$dx + $c2 + 12}] [expr {$dy + $d2 + 6}]
      } else {
        # a dummy: gate and both source/drain contacts tied to the ring's metal1 column
        set left [expr {[dict get $u slot] == -1}]
        set sds [dict get $ci sds]
        set xa [expr {$left ? [dict get $pc ringx1] : $dx + [lindex $sds 0 0] - 6}]
        set xb [expr {$left ? $dx + [lindex $sds end 2] + 6 : [dict get $pc ringx2]}]
        set ya [expr {$dy + $b1 - 6}]; set yc [expr {$dy + $d2 + 6}]
        pnt metal1 $xa $ya $xb $yc
        foreach sr $sds { lassign $sr a b cc d
          if {$ya > $dy + $d} { pnt metal1 [expr {$dx + $a - 6}] [expr {$dy + $d}] [expr {$dx + $cc + 6}] $yc } else {
            pnt metal1 [expr {$dx + $a - 6}] $ya [expr {$dx + $cc + 6}] [expr {$dy + $b}] } }
      }
    }
  }
  # stubs: metal1 from the contact (or the tap column) to the net's track, via1 on the track
  foreach s [dict get $pc stubs] {
    lassign $s ch n x row y1 y2 kind
    if {$kind eq "ring"} continue
    set tr [stub_track $ti $ch $n [expr {$x + $ox}]]
    set ty [expr {[track_y $ti $ch [lindex [dict get $TR $ti $ch $tr] 0]] - $oy}]
    if {$kind eq "tap" && $ty < $yb(0)} {
      pnt metal1 [expr {$x - $TAPW / 2}] [expr {$ty - $P1/2}] [expr {$x + $TAPW / 2}] [expr {$yt(0) - 10}]
    } elseif {$kind eq "tap"} {
      pnt metal1 [expr {$x - $TAPW / 2}] [expr {$yb(0) + 10}] [expr {$x + $TAPW / 2}] [expr {$ty + $P1/2}]
    } elseif {$ty > $yb($row) + $y2} {
      pnt metal1 [expr {$x - 23}] [expr {$yb($row) + $y1}] [expr {$x + 23}] [expr {$ty + $P1/2}]
    } else {
      pnt metal1 [expr {$x - 23}] [expr {$ty - $P1/2}] [expr {$x + 23}] [expr {$yb($row) + $y2}]
    }
    via1 $x $ty
  }
  # taps
  foreach e [dict get $pc elems] {
    lassign $e k x u
    switch -- $k {
      N { tapcol mvpsc $x $yb(0) $yt(0) }
      P { tapcol mvnsc $x $yb(0) $yt(0) }
      R { lassign [iso_y $pc] iy1 iy2; tapcol mvnsc [rtap_x $x $u] [expr {$yb(0) + $iy1}] [expr {$yb(0) + $iy2}] }
      I { lassign [iso_y $pc] iy1 iy2; tapcol mvpsc $x [expr {$yb(0) + $iy1}] [expr {$yb(0) + $iy2}] }
    }
  }
  # wells: n-well runs and the isolated block (n-well ring and strip, p-wells, deep n-well)
  set wl [dict get $pc wells]
  foreach w $wl { lassign $w tag x1 y1 x2 y2; if {$tag in {run ring}} { pnt nwell $x1 [expr {$y1 + $yb(0)}] $x2 [expr {$y2 + $yb(0)}] } }
  foreach w $wl { lassign $w tag x1 y1 x2 y2; if {$tag eq "hole"} { bx $x1 [expr {$y1 + $yb(0)}] $x2 [expr {$y2 + $yb(0)}]; erase nwell } }
  foreach w $wl { lassign $w tag x1 y1 x2 y2; if {$tag eq "dnwell"} { pnt dnwell $x1 [expr {$y1 + $yb(0)}] $x2 [expr {$y2 + $yb(0)}] } }
  if {$pair} {
    # p+ guard ring round both rows (tap diffusion + li all round; metal1 on the left and right
    # sides only, so that the stubs cross the top and bottom), tied to every VSS track it crosses
    set x1 [dict get $pc ringx1]; set x2 [dict get $pc ringx2]
    set y1 [expr {$yb(0) - $RC - $RW}]; set y2 [expr {$yt(1) + $RC + $RW}]
    foreach {a b cc d} [list $x1 $y1 $x2 [expr {$y1+$RW}]  $x1 [expr {$y2-$RW}] $x2 $y2 \
                            $x1 $y1 [expr {$x1+$RW}] $y2  [expr {$x2-$RW}] $y1 $x2 $y2] {
      pnt mvpsubdiff $a $b $cc $d
    }
    foreach {a b cc d} [list [expr {$x1+25}] [expr {$y1+25}] [expr {$x1+$RW-25}] [expr {$y2-25}] \
                            [expr {$x2-$RW+25}] [expr {$y1+25}] [expr {$x2-25}] [expr {$y2-25}] \
                            [expr {$x1+$RW+60}] [expr {$y1+25}] [expr {$x2-$RW-60}] [expr {$y1+$RW-25}] \
                            [expr {$x1+$RW+60}] [expr {$y2-$RW+25}] [expr {$x2-$RW-60}] [expr {$y2-25}]] {
      pnt mvpsc $a $b $cc $d
    }
    pnt locali $x1 $y1 $x2 [expr {$y1+$RW}]; pnt locali $x1 [expr {$y2-$RW}] $x2 $y2
    pnt locali $x1 $y1 [expr {$x1+$RW}] $y2; pnt locali [expr {$x2-$RW}] $y1 $x2 $y2
    foreach xa [list $x1 [expr {$x2-$RW}]] {
      pnt viali [expr {$xa+20}] [expr {$y1+30}] [expr {$xa+$RW-20}] [expr {$y2-30}]
      pnt metal1 $xa $y1 [expr {$xa+$RW}] $y2
      foreach ch [tier_chans [lindex $::TIERS $ti]] {
        dict for {tr v} [dict get $TR $ti $ch] {
          lassign $v r lo hi
          set ty [expr {[track_y $ti $ch $r] - $oy}]
          if {[net_of $tr] eq "VSS" && $ty - $P1/2 > $y1 && $ty + $P1/2 < $y2 && $lo - $ox <= $xa + $RW/2 && $hi - $ox >= $xa + $RW/2} { via1 [expr {$xa + $RW/2}] $ty }
        }
      }
    }
  }
  # the tracks' parts inside this cell, labelled with their net (first label of a net = port)
  set w [dict get $pc width]
  set lab {}
  foreach ch [tier_chans [lindex $::TIERS $ti]] {
    foreach tr [lsort [dict keys [dict get $TR $ti $ch]]] {
      lassign [dict get $TR $ti $ch $tr] r lo hi
      set a [expr {max($lo - $ox, 0)}]; set b [expr {min($hi - $ox, $w)}]
      if {$b <= $a} continue
      set ty [expr {[track_y $ti $ch $r] - $oy}]
      pnt metal2 $a [expr {$ty - $TW/2}] $b [expr {$ty + $TW/2}]
      lappend lab [list [net_of $tr] $a $ty]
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
  foreach ch [tier_chans $t] {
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
# n-well slabs joining a run over the isolated wells' ring to the ring
foreach s $SLABS { lassign $s x1 ya x2 yb; pnt nwell $x1 [expr {$ya - 10}] $x2 [expr {$yb + 10}] }
# trunk extents: from the lowest to the highest track it has a via on (pins: to the edge); the
# two trunks of a pair, and of a net without a mirror, span the same height (their union)
array set TLO {}; array set THI {}; array set TYS {}
foreach e $order {
  set n [net_of $e]
  set ys {}
  set ti 0
  foreach t $TIERS {
    foreach ch [tier_chans $t] { dict for {k v} [dict get $TR $ti $ch] {
      lassign $v r lo hi
      if {[net_of $k] eq $n && $lo <= $TX($e) && $hi >= $TX($e)} { lappend ys [track_y $ti $ch $r] } } }
    incr ti
  }
  if {![llength $ys]} { die "trunk $e meets no track" }
  set TYS($e) $ys
  set TLO($e) [expr {$n in $PINS_BOT ? 0 : [tcl::mathfunc::min {*}$ys] - $P2/2}]
  set THI($e) [expr {$n in $PINS && $n ni $PINS_BOT ? $YALL : [tcl::mathfunc::max {*}$ys] + $P2/2}]
}
set tpairs $NETPAIRS
foreach n [concat $singles VSS] { lappend tpairs $n $n~2 }
foreach {a b} $tpairs {
  if {![info exists TLO($a)] || ![info exists TLO($b)]} continue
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
