# check: layout
# expect: X\S+ \(finger at .*\) lies in n-well, not in a p-well
# n-well painted over the isolated p-well of Msw1 (between the n-well ring's left side and its middle
# strip): the switch sits in n-well.
load dtc_ctrlpair
box values 1628 306 2282 2560
paint nwell
save dtc_ctrlpair
