** a two-device cell in xschem's netlist form (long lines continued with "+")
.subckt cell VDD VSS A Y
XM1 Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' m=1
XM2 Y A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=2 m=1
.ends
