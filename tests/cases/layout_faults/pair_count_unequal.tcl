# check: layout
# expect: unequal unit counts: INN 4, INP 3|unequal unit counts: INP 3, INN 4
# one unit of M1 (XM1_1) deleted: three units of INP against four of INN, the row ends still dummies.
load dtc_inpair
select cell XM1_1
delete
save dtc_inpair
