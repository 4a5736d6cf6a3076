* check_models case: one nfet_g5v0d10v5 20/0.5 in 4 fingers (xschem's junction expressions),
* the comparators' pins. 4 fingers of 5 um: the kit's bin (15-20 um) refuses it (Pclm < 0).
.subckt fingers_bad VDD VSS CLK INP INN OUTP OUTN Q QB
XMsw1 OUTP INP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=20 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends
