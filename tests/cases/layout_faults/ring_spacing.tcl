# check: drc
# magic: diff/tap.3
# klayout: difftap.3
# guard-ring spacing cut: the ring's left side grows inward to 0.1 um from the left dummy (XMD1)'s diffusion.
load dtc_inpair
select cell XMD1_0
lassign [box values] x1 y1 x2 y2
box values [expr {$x1 - 220}] [expr {$y1 + 200}] [expr {$x1 - 20}] [expr {$y1 + 400}]
paint mvpsubdiff
save dtc_inpair
