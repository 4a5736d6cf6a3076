# check: layout
# expect: n-well ring of the deep n-well at .* has no n-tap
# the n-well ring's n+ tap contacts erased: the ring is closed, untapped.
load dtc_ctrlpair
select top cell
erase mvnsubdiffcont
save dtc_ctrlpair
