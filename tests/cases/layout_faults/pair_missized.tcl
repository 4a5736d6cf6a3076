# check: lvs-property
# input-pair finger width wrong: every unit of XM1 redrawn by the kit's generator with W=4.2 per
# finger in place of the schematic's, same finger count, aligned on its gate-contact side (the
# lower row's units have their gate contacts at the top), so all wiring still lands.
redraw_units dtc_inpair XM1 sky130_fd_pr__nfet_g5v0d10v5 4.2
writeall force
