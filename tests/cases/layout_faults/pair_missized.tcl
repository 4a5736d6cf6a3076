# check: lvs-property
# input-pair finger width wrong: every unit of XM1 redrawn by the kit's generator with
# W=4.2 per finger in place of the schematic's, same finger count (bottom-aligned, so all wiring
# still lands).
load dtc_inpair
foreach inst [lsort [cellname list childinst dtc_inpair]] {
  if {![string match XM1_* $inst]} continue
  select cell $inst
  # the finger count is in the generated cell's name (dtcdev_n_w.._l.._fN)
  regexp {_f(\d+)$} [instance list celldef $inst] -> nf
  lassign [box values] x1 y1 x2 y2
  delete
  box values $x1 $y1 $x1 $y1
  magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 $inst w 4.2 l 0.5 nf $nf m 1 guard 0 topc 0 botc 1 full_metal 1
}
writeall force
