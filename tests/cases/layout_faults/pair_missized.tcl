# check: lvs-property
# input-pair finger width wrong: every unit of XM1 redrawn by the kit's generator with W=4.2 per
# finger in place of the schematic's, same finger count, aligned on its gate-contact side (the
# lower row's units have their gate contacts at the top), so all wiring still lands.
load dtc_inpair
foreach inst [lsort [cellname list childinst dtc_inpair]] {
  if {![string match XM1_* $inst]} continue
  select cell $inst
  # finger count and gate-contact side are in the generated cell's name (dtcdev_n_w.._l.._fN[_t])
  regexp {_f(\d+)(_t)?$} [instance list celldef $inst] -> nf top
  set top [expr {$top ne ""}]
  lassign [box values] x1 y1 x2 y2
  delete
  box values $x1 $y1 $x1 $y1
  magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 $inst w 4.2 l 0.5 nf $nf m 1 guard 0 topc $top botc [expr {!$top}] full_metal 1
  if {$top} {
    select cell $inst
    lassign [box values] - - - ny2
    move n [expr {$y2 - $ny2}]
  }
}
writeall force
