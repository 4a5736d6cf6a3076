# file: dtc_inpair.mag
# check: layout
# expect: extraction of dtc_inpair wrote no netlist
# the input pair's cell garbled: every line after its header dropped (a file cut short on
# writing), so the check has no pair to judge and must say so, not pass.
NR <= 3 { print }
