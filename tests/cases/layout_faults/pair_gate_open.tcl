# check: layout
# expect: expected two input gate nets in the pair
# the via1 that takes one M1 unit's gate (XM1_1) up to the INP track erased: that gate floats, a third
# gate net in the pair.
load dtc_inpair
box values 2524 1704 2576 1756
erase via1
save dtc_inpair
