# check: layout
# expect: transistor XMD1_0 is outside the guard ring
# the left end dummy of row 1 moved 3 um west, clear of the guard ring: still the row's end, outside.
load dtc_inpair
select cell XMD1_0
move w 600
save dtc_inpair
