# check: layout
# expect: unequal total width
# every unit of M1 redrawn one 10 nm step (the generator's grid) narrower per finger (4.79 um against 4.8): 95.8 um
# against M2's 96 um, inside LVS's 1 % tolerance, not a matched pair.
redraw_units dtc_inpair XM1 sky130_fd_pr__nfet_g5v0d10v5 4.79
writeall force
