# check: layout
# expect: n-well ring of the deep n-well at \(7\.11, 0\.50\) um open on the top side
# the n-well ring's top side one 5 nm grid step short of its 0.4 um outside the deep n-well (0.395 um):
# its outer edge moved 1 internal unit in over 6.5 um of the side, clear of the corners.
load dtc_ctrlpair
box values 1700 2845 3000 2846
erase nwell
save dtc_ctrlpair
