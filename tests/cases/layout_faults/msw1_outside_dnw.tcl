# check: layout
# expect: XMsw1 \(d=FN g=FP s=SN\) not found in dtc_ctrlpair
# the deep n-well cut back to its right half (x from 11.91 um): Msw2 stays isolated, Msw1's fingers
# sit in the substrate. Their p-well tap then ties SN to the substrate (SN extracts as VSS), so the switch the
# schematic names (source SN) is not there: the check says so before it asks for the deep n-well.
load dtc_ctrlpair
box values 1422 100 2382 2766
erase dnwell
save dtc_ctrlpair
