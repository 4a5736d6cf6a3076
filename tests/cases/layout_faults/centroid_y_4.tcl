# check: layout-clean
# common centroid inside its limit on the other axis: one unit of M1 (XM1_1, 4 of its 20 equal
# fingers) moved north 4 internal units (20 nm); M1's centroid moves 20 / 5 = 4 nm, under the check's 5 nm.
load dtc_inpair
select cell XM1_1
move n 4
save dtc_inpair
