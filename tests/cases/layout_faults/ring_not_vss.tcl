# check: layout
# expect: guard ring of dtc_inpair is not connected to VSS
# the four via1 that take the ring's metal1 up to the VSS tracks (two on each side) erased: the ring
# is closed and contacted, floating.
load dtc_inpair
box values 84 1612 136 1940
erase via1
box values 4174 1612 4226 1940
erase via1
save dtc_inpair
