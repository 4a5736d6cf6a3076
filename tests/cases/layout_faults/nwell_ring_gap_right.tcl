# check: layout
# expect: n-well ring of the deep n-well at \(7\.11, 0\.50\) um open on the right side
# a 0.5 um window of n-well erased across the right side of the deep n-well's n-well ring in dtc_ctrlpair
# (internal units); the other three sides closed.
load dtc_ctrlpair
box values 3100 1400 3500 1500
erase nwell
save dtc_ctrlpair
