# check: layout
# expect: n-well ring of the deep n-well at \(7\.11, 0\.50\) um open on the left side
# the n-well ring's left side one 5 nm grid step short of its 1.03 um inside the deep n-well (1.025 um):
# its inner edge moved 1 internal unit out along the side's whole height; the rest as drawn.
load dtc_ctrlpair
box values 1627 306 1628 2560
erase nwell
save dtc_ctrlpair
