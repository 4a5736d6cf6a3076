# check: layout
# expect: has no deep n-well
# deep n-well deleted: the isolated p-wells of Msw1/Msw2 become the substrate (their taps then
# short SN and SP to it). The layout check finds the switches outside deep n-well.
load dtc_ctrlpair
select top cell
erase dnwell
save dtc_ctrlpair
