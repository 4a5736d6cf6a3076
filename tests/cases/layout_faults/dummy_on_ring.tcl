# check: layout
# expect: tap overlaps transistor XMD1_0
# the left end dummy of row 1 moved 1.25 um west, onto the guard ring's left side.
load dtc_inpair
select cell XMD1_0
move w 250
save dtc_inpair
