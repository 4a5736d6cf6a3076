# check: layout
# expect: p-well is extracted on .*, not on its source
# the tap of Msw1's isolated p-well (its p+ tap and contacts) erased: the p-well floats, off SN.
load dtc_ctrlpair
box values 2152 376 2252 2490
erase mvpsubdiff
erase mvpsubdiffcont
save dtc_ctrlpair
