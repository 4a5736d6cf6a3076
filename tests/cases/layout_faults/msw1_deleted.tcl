# check: layout
# expect: XMsw1 \(d=\S+ g=\S+ s=\S+\) not found in dtc_ctrlpair
# Msw1's two gates (their MV nMOS channel) erased from dtc_ctrlpair: the schematic's switch is not drawn.
load dtc_ctrlpair
box values 1700 380 2100 2420
erase mvnmos
save dtc_ctrlpair
