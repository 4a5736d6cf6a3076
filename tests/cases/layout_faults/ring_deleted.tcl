# check: layout
# expect: no guard ring
# guard ring deleted: all p+ tap diffusion and its contacts erased from the input-pair cell.
load dtc_inpair
select top cell
erase mvpsubdiff
erase mvpsc
save dtc_inpair
