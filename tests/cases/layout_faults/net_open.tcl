# check: lvs
# a net opened: every via2 of the INP trunk is removed in the top cell, so the INP pin no longer
# reaches the input pair's gate track.
load comparator_dtc
lassign [labelbox comparator_dtc INP] lx1 ly1 lx2 ly2
set cx [expr {($lx1 + $lx2) / 2}]
select top cell
lassign [box values] x1 y1 x2 y2
box values [expr {$cx - 30}] $y1 [expr {$cx + 30}] $y2
erase via2
save comparator_dtc
