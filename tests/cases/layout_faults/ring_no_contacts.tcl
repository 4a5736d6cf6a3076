# check: layout
# expect: guard ring has no contacts
# the guard ring's contacts erased: its p+ tap stays, closed, but nothing ties it down.
load dtc_inpair
select top cell
erase mvpsubdiffcont
save dtc_inpair
