# check: layout
# expect: no dummy at the right end of row 2 
# the end dummy XMD2_1 (the right end of row 2) deleted; the other three dummies stay.
load dtc_inpair
select cell XMD2_1
delete
save dtc_inpair
