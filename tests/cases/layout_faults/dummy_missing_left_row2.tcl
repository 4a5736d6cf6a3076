# check: layout
# expect: no dummy at the left end of row 2 
# the end dummy XMD1_1 (the left end of row 2) deleted; the other three dummies stay.
load dtc_inpair
select cell XMD1_1
delete
save dtc_inpair
