# check: lvs-property
# Mc1 drawn 2.03 um wide in place of the schematic's 2 um: 1.5 %, the first width past the 1 % the
# kit's netgen setup allows on W that the kit's generator draws (it draws W on a 0.01 um step: 2.02
# is at the tolerance, mc1_w_at_tol), every other device as drawn.
redraw_units dtc_ctrlpair XMc1 sky130_fd_pr__pfet_g5v0d10v5 2.03
writeall force
