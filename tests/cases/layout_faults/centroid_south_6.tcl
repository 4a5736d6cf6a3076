# check: layout
# expect: not common-centroid: INN at \(10\.775, 8\.880\) um, INP at \(10\.775, 8\.874\) um
# the same past the limit the other way (30 nm south): the check takes the distance, not its sign.
load dtc_inpair
select cell XM1_1
move s 6
save dtc_inpair
