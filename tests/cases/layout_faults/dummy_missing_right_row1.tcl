# check: layout
# expect: no dummy at the right end of row 1 
# the end dummy XMD2_0 (the right end of row 1) deleted; the other three dummies stay.
load dtc_inpair
select cell XMD2_0
delete
save dtc_inpair
