# check: drc
# magic: nwell.4
# klayout: none
# an n-well (2 x 2 um) without an n+ tap, in free space beside the layout: Magic's drc(full) must
# report nwell.4, a rule its drc(fast) style does not check; the kit's KLayout deck has no such
# rule and reports nothing.
lassign [freespot] x0 y0
box values $x0 [expr {$y0 + 1400}] [expr {$x0 + 400}] [expr {$y0 + 1800}]
paint nwell
save comparator_dtc
