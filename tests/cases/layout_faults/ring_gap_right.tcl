# check: layout
# expect: guard ring open on the right side
# a 0.5 um window of the guard ring's tap and contacts erased on its right side (internal units);
# the other three sides closed.
load dtc_inpair
box values 4140 1700 4260 1800
erase mvpsubdiff
erase mvpsubdiffcont
save dtc_inpair
