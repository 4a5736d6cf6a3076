# Procedures shared by the layout fault scripts (sourced before each fault, in the copy's mag/ folder).
# labelbox CELL NAME: the box (internal units) of label NAME in CELL.mag. Read from the file
# because Magic's findlabel needs a window, which -dnull has not.
proc labelbox {cell name} {
  set f [open $cell.mag]; set t [read $f]; close $f
  foreach line [split $t \n] {
    if {[regexp {^[fr]label \S+ (?:\S+ )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> a b c e n] && $n eq $name} {
      return [list $a $b $c $e]
    }
  }
  error "no label $name in $cell"
}
# freespot: a point 6 um left of comparator_dtc's bounding box, at its bottom: nothing of the
# layout is within any rule's reach there, so a shape drawn there meets only what the fault draws.
proc freespot {} {
  load comparator_dtc
  select top cell
  lassign [box values] x1 y1 x2 y2
  list [expr {$x1 - 1200}] $y1
}
# met1_pair GAP: two tied-off metal1 squares (1 x 1 um, each on a local-interconnect pad through
# an mcon, so neither is floating metal) GAP internal units (5 nm) apart, at the free spot.
proc met1_pair {gap} {
  lassign [freespot] x0 y0
  foreach k {0 1} {
    set xa [expr {$x0 + $k * (200 + $gap)}]
    box values $xa $y0 [expr {$xa + 200}] [expr {$y0 + 200}]
    paint metal1
    box values [expr {$xa + 40}] [expr {$y0 + 40}] [expr {$xa + 160}] [expr {$y0 + 160}]
    paint locali
    box values [expr {$xa + 70}] [expr {$y0 + 70}] [expr {$xa + 130}] [expr {$y0 + 130}]
    paint viali
  }
  save comparator_dtc
}
# ring_strip GAP: a 1 um wide p+ tap strip grown from the input pair's guard ring toward the left
# end dummy XMD1_0, ending GAP internal units (5 nm) from the dummy's n+ diffusion (the damage of
# the taken ring_strip_0p265, at other gaps).
proc ring_strip {gap} {
  load dtc_inpair
  select cell XMD1_0
  lassign [box values] x1 y1 x2 y2
  box values [expr {$x1 - $gap - 200}] [expr {$y1 + 200}] [expr {$x1 - $gap}] [expr {$y1 + 400}]
  paint mvpsubdiff
  save dtc_inpair
}
# ntap_pair GAP: in one n-well (3 x 2.5 um) at the free spot, 2.4 um above it, an MV p+ diffusion
# (0.5 x 1 um, as a pFET's source) and an MV n+ tap (the same, contacted on local interconnect)
# GAP internal units (5 nm) apart: the two are bound only by diffusion-to-tap spacing (0.27 um).
proc ntap_pair {gap} {
  lassign [freespot] x0 y0
  set y [expr {$y0 + 2400}]
  box values $x0 $y [expr {$x0 + 600}] [expr {$y + 500}]
  paint nwell
  set xp [expr {$x0 + 66}]
  box values $xp [expr {$y + 66}] [expr {$xp + 100}] [expr {$y + 266}]
  paint mvpdiff
  set xn [expr {$xp + 100 + $gap}]
  box values $xn [expr {$y + 66}] [expr {$xn + 100}] [expr {$y + 266}]
  paint mvnsubdiff
  box values [expr {$xn + 33}] [expr {$y + 140}] [expr {$xn + 67}] [expr {$y + 174}]
  paint mvnsubdiffcont
  box values [expr {$xn + 10}] [expr {$y + 100}] [expr {$xn + 90}] [expr {$y + 240}]
  paint locali
  save comparator_dtc
}
# redraw_units CELL PREFIX MODEL W: every unit PREFIX_k of CELL redrawn by the kit's generator with
# W (um) per finger in place of the schematic's, same L, finger count and gate-contact side (the
# generated cell's name, dtcdev_<n|p>_w.._l<L>_f<nf>[_t], carries them), aligned on that side so
# all wiring still lands.
proc redraw_units {cell prefix model w} {
  load $cell
  foreach inst [lsort [cellname list childinst $cell]] {
    if {![string match ${prefix}_* $inst]} continue
    select cell $inst
    regexp {_l([0-9p]+)_f(\d+)(_t)?$} [instance list celldef $inst] -> l nf top
    set l [string map {p .} $l]
    set top [expr {$top ne ""}]
    lassign [box values] x1 y1 x2 y2
    delete
    box values $x1 $y1 $x1 $y1
    magic::gencell sky130::$model $inst w $w l $l nf $nf m 1 guard 0 topc $top botc [expr {!$top}] full_metal 1
    if {$top} {
      select cell $inst
      lassign [box values] - - - ny2
      move n [expr {$y2 - $ny2}]
    }
  }
}
