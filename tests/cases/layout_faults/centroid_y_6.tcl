# check: layout
# expect: not common-centroid: INN at \(10\.775, 8\.880\) um, INP at \(10\.775, 8\.886\) um
# common centroid just past its limit on the y axis: XM1_1 moved north 6 internal units (30 nm):
# M1's centroid 6 nm above M2's, x unchanged.
load dtc_inpair
select cell XM1_1
move n 6
save dtc_inpair
