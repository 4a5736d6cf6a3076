# check: layout
# expect: guard ring open on the top side
# a 0.5 um window of the guard ring's tap and contacts erased on its top side (internal units);
# the other three sides closed.
load dtc_inpair
box values 2000 3110 2100 3230
erase mvpsubdiff
erase mvpsubdiffcont
save dtc_inpair
