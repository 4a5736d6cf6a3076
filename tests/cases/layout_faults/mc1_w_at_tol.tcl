# check: lvs-clean
# Mc1 drawn 2.02 um wide in place of the schematic's 2 um: 1 %, at the tolerance the kit's netgen
# setup allows on W, so LVS must still match (the other side of mc1_w_past_tol, one step of the
# generator's 0.01 um W grid away).
redraw_units dtc_ctrlpair XMc1 sky130_fd_pr__pfet_g5v0d10v5 2.02
writeall force
