# check: drc
# magic: none
# klayout: m2.x
# a floating metal2 square (1 x 1 um, no via) in free space beside the layout: the KLayout deck's
# floating-metal check (floating_met) must report it; Magic has no such rule and reports nothing.
lassign [freespot] x0 y0
box values $x0 [expr {$y0 + 600}] [expr {$x0 + 200}] [expr {$y0 + 800}]
paint metal2
save comparator_dtc
