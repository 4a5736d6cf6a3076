# check: layout
# expect: n-well ring of the deep n-well at .* is not tied to VDD
# the two via1 that take the n-well ring's taps up to the VDD track erased: tapped, floating.
load dtc_ctrlpair
box values 1486 186 1538 238
erase via1
box values 3226 186 3278 238
erase via1
save dtc_ctrlpair
