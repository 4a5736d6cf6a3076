# check: layout
# expect: n-well ring of the deep n-well at \(7\.11, 0\.50\) um open on the left side
# a 0.5 um window of n-well erased across the left side of the deep n-well's n-well ring in dtc_ctrlpair
# (internal units); the other three sides closed.
load dtc_ctrlpair
box values 1300 1400 1700 1500
erase nwell
save dtc_ctrlpair
