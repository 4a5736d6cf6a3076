# check: layout
# expect: not common-centroid: INN at \(10\.775, 8\.880\) um, INP at \(10\.769, 8\.880\) um
# XM1_1 moved west 6 internal units (30 nm): M1's centroid 6 nm left of M2's (the taken case moves
# it east).
load dtc_inpair
select cell XM1_1
move w 6
save dtc_inpair
