# check: layout
# expect: guard ring open on the bottom side
# a 0.5 um window of the guard ring's tap and contacts erased on its bottom side (internal units);
# the other three sides closed.
load dtc_inpair
box values 2000 320 2100 440
erase mvpsubdiff
erase mvpsubdiffcont
save dtc_inpair
