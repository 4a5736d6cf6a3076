v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator_st: StrongARM latch comparator (3.3 V, sky130 g5v0d10v5)} -560 -260 0 0 0.8 0.8 {}
T {Input pair M1/M2 + clocked tail Mtail (bottom); cross-coupled M3-M6 (top);} -560 -200 0 0 0.35 0.35 {}
T {reset pfets MR1-MR4 precharge OUTN/OUTP/XN/XP to VDD while CLK is low.} -560 -178 0 0 0.35 0.35 {}
T {Outputs rest HIGH: after the inverters MOIx (SP_B=~OUTP, SN_B=~OUTN, rest LOW)} -560 -156 0 0 0.35 0.35 {}
T {the hold latch is a NOR SR latch (same MSR names): SN_B high sets Q=1.} -560 -134 0 0 0.35 0.35 {}
T {core: latch on top, input stage at bottom} -20 -120 0 0 0.45 0.45 {layer=4}
T {output inverters (equal load on OUTP/OUTN)} 1980 -120 0 0 0.45 0.45 {layer=4}
T {hold latch (NOR SR, transistor level)} 2680 -120 0 0 0.45 0.45 {layer=4}
T {clock buffer: CLK -> CLKB -> CLKI} 1980 400 0 0 0.45 0.45 {layer=4}
C {iopin.sym} -500 20 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 60 0 0 {name=p2 lab=VSS}
C {ipin.sym} -500 100 0 0 {name=p3 lab=CLK}
C {ipin.sym} -500 140 0 0 {name=p4 lab=INP}
C {ipin.sym} -500 180 0 0 {name=p5 lab=INN}
C {opin.sym} -500 220 0 0 {name=p6 lab=OUTP}
C {opin.sym} -500 260 0 0 {name=p7 lab=OUTN}
C {opin.sym} -500 300 0 0 {name=p8 lab=Q}
C {opin.sym} -500 340 0 0 {name=p9 lab=QB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MR3 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 20 -30 60 -30 {lab=VDD}
C {lab_pin.sym} 60 -30 0 1 {name=l_MR3_0 sig_type=std_logic lab=VDD}
N 20 0 60 0 {lab=VDD}
C {lab_pin.sym} 60 0 0 1 {name=l_MR3_30 sig_type=std_logic lab=VDD}
N 20 30 60 30 {lab=XN}
C {lab_pin.sym} 60 30 0 1 {name=l_MR3_60 sig_type=std_logic lab=XN}
N -20 0 -60 0 {lab=CLKI}
C {lab_pin.sym} -60 0 0 0 {name=l_MR3_g sig_type=std_logic lab=CLKI}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 280 0 0 0 {name=MR1 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 300 -30 340 -30 {lab=VDD}
C {lab_pin.sym} 340 -30 0 1 {name=l_MR1_0 sig_type=std_logic lab=VDD}
N 300 0 340 0 {lab=VDD}
C {lab_pin.sym} 340 0 0 1 {name=l_MR1_30 sig_type=std_logic lab=VDD}
N 300 30 340 30 {lab=OUTN}
C {lab_pin.sym} 340 30 0 1 {name=l_MR1_60 sig_type=std_logic lab=OUTN}
N 260 0 220 0 {lab=CLKI}
C {lab_pin.sym} 220 0 0 0 {name=l_MR1_g sig_type=std_logic lab=CLKI}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 0 0 0 {name=M5 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 580 -30 620 -30 {lab=VDD}
C {lab_pin.sym} 620 -30 0 1 {name=l_M5_0 sig_type=std_logic lab=VDD}
N 580 0 620 0 {lab=VDD}
C {lab_pin.sym} 620 0 0 1 {name=l_M5_30 sig_type=std_logic lab=VDD}
N 580 30 620 30 {lab=OUTN}
C {lab_pin.sym} 620 30 0 1 {name=l_M5_60 sig_type=std_logic lab=OUTN}
N 540 0 500 0 {lab=OUTP}
C {lab_pin.sym} 500 0 0 0 {name=l_M5_g sig_type=std_logic lab=OUTP}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 0 0 0 {name=M6 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 860 -30 900 -30 {lab=VDD}
C {lab_pin.sym} 900 -30 0 1 {name=l_M6_0 sig_type=std_logic lab=VDD}
N 860 0 900 0 {lab=VDD}
C {lab_pin.sym} 900 0 0 1 {name=l_M6_30 sig_type=std_logic lab=VDD}
N 860 30 900 30 {lab=OUTP}
C {lab_pin.sym} 900 30 0 1 {name=l_M6_60 sig_type=std_logic lab=OUTP}
N 820 0 780 0 {lab=OUTN}
C {lab_pin.sym} 780 0 0 0 {name=l_M6_g sig_type=std_logic lab=OUTN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1120 0 0 0 {name=MR2 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 1140 -30 1180 -30 {lab=VDD}
C {lab_pin.sym} 1180 -30 0 1 {name=l_MR2_0 sig_type=std_logic lab=VDD}
N 1140 0 1180 0 {lab=VDD}
C {lab_pin.sym} 1180 0 0 1 {name=l_MR2_30 sig_type=std_logic lab=VDD}
N 1140 30 1180 30 {lab=OUTP}
C {lab_pin.sym} 1180 30 0 1 {name=l_MR2_60 sig_type=std_logic lab=OUTP}
N 1100 0 1060 0 {lab=CLKI}
C {lab_pin.sym} 1060 0 0 0 {name=l_MR2_g sig_type=std_logic lab=CLKI}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 0 0 0 {name=MR4 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 1420 -30 1460 -30 {lab=VDD}
C {lab_pin.sym} 1460 -30 0 1 {name=l_MR4_0 sig_type=std_logic lab=VDD}
N 1420 0 1460 0 {lab=VDD}
C {lab_pin.sym} 1460 0 0 1 {name=l_MR4_30 sig_type=std_logic lab=VDD}
N 1420 30 1460 30 {lab=XP}
C {lab_pin.sym} 1460 30 0 1 {name=l_MR4_60 sig_type=std_logic lab=XP}
N 1380 0 1340 0 {lab=CLKI}
C {lab_pin.sym} 1340 0 0 0 {name=l_MR4_g sig_type=std_logic lab=CLKI}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 170 0 0 {name=M3 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 580 140 620 140 {lab=OUTN}
C {lab_pin.sym} 620 140 0 1 {name=l_M3_0 sig_type=std_logic lab=OUTN}
N 580 170 620 170 {lab=VSS}
C {lab_pin.sym} 620 170 0 1 {name=l_M3_30 sig_type=std_logic lab=VSS}
N 580 200 620 200 {lab=XN}
C {lab_pin.sym} 620 200 0 1 {name=l_M3_60 sig_type=std_logic lab=XN}
N 540 170 500 170 {lab=OUTP}
C {lab_pin.sym} 500 170 0 0 {name=l_M3_g sig_type=std_logic lab=OUTP}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 170 0 0 {name=M4 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 860 140 900 140 {lab=OUTP}
C {lab_pin.sym} 900 140 0 1 {name=l_M4_0 sig_type=std_logic lab=OUTP}
N 860 170 900 170 {lab=VSS}
C {lab_pin.sym} 900 170 0 1 {name=l_M4_30 sig_type=std_logic lab=VSS}
N 860 200 900 200 {lab=XP}
C {lab_pin.sym} 900 200 0 1 {name=l_M4_60 sig_type=std_logic lab=XP}
N 820 170 780 170 {lab=OUTN}
C {lab_pin.sym} 780 170 0 0 {name=l_M4_g sig_type=std_logic lab=OUTN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 340 0 0 {name=M1 L=0.5 W=48 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 580 310 620 310 {lab=XN}
C {lab_pin.sym} 620 310 0 1 {name=l_M1_0 sig_type=std_logic lab=XN}
N 580 340 620 340 {lab=VSS}
C {lab_pin.sym} 620 340 0 1 {name=l_M1_30 sig_type=std_logic lab=VSS}
N 580 370 620 370 {lab=TAIL}
C {lab_pin.sym} 620 370 0 1 {name=l_M1_60 sig_type=std_logic lab=TAIL}
N 540 340 500 340 {lab=INP}
C {lab_pin.sym} 500 340 0 0 {name=l_M1_g sig_type=std_logic lab=INP}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 340 0 0 {name=M2 L=0.5 W=48 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 860 310 900 310 {lab=XP}
C {lab_pin.sym} 900 310 0 1 {name=l_M2_0 sig_type=std_logic lab=XP}
N 860 340 900 340 {lab=VSS}
C {lab_pin.sym} 900 340 0 1 {name=l_M2_30 sig_type=std_logic lab=VSS}
N 860 370 900 370 {lab=TAIL}
C {lab_pin.sym} 900 370 0 1 {name=l_M2_60 sig_type=std_logic lab=TAIL}
N 820 340 780 340 {lab=INN}
C {lab_pin.sym} 780 340 0 0 {name=l_M2_g sig_type=std_logic lab=INN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 510 0 0 {name=Mtail L=0.5 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 720 480 760 480 {lab=TAIL}
C {lab_pin.sym} 760 480 0 1 {name=l_Mtail_0 sig_type=std_logic lab=TAIL}
N 720 510 760 510 {lab=VSS}
C {lab_pin.sym} 760 510 0 1 {name=l_Mtail_30 sig_type=std_logic lab=VSS}
N 720 540 760 540 {lab=VSS}
C {lab_pin.sym} 760 540 0 1 {name=l_Mtail_60 sig_type=std_logic lab=VSS}
N 680 510 640 510 {lab=CLKI}
C {lab_pin.sym} 640 510 0 0 {name=l_Mtail_g sig_type=std_logic lab=CLKI}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 510 0 0 {name=MCKP1 L=0.5 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 2120 480 2160 480 {lab=VDD}
C {lab_pin.sym} 2160 480 0 1 {name=l_MCKP1_0 sig_type=std_logic lab=VDD}
N 2120 510 2160 510 {lab=VDD}
C {lab_pin.sym} 2160 510 0 1 {name=l_MCKP1_30 sig_type=std_logic lab=VDD}
N 2120 540 2160 540 {lab=CLKB}
C {lab_pin.sym} 2160 540 0 1 {name=l_MCKP1_60 sig_type=std_logic lab=CLKB}
N 2080 510 2040 510 {lab=CLK}
C {lab_pin.sym} 2040 510 0 0 {name=l_MCKP1_g sig_type=std_logic lab=CLK}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 680 0 0 {name=MCKN1 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 2120 650 2160 650 {lab=CLKB}
C {lab_pin.sym} 2160 650 0 1 {name=l_MCKN1_0 sig_type=std_logic lab=CLKB}
N 2120 680 2160 680 {lab=VSS}
C {lab_pin.sym} 2160 680 0 1 {name=l_MCKN1_30 sig_type=std_logic lab=VSS}
N 2120 710 2160 710 {lab=VSS}
C {lab_pin.sym} 2160 710 0 1 {name=l_MCKN1_60 sig_type=std_logic lab=VSS}
N 2080 680 2040 680 {lab=CLK}
C {lab_pin.sym} 2040 680 0 0 {name=l_MCKN1_g sig_type=std_logic lab=CLK}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2380 510 0 0 {name=MCKP2 L=0.5 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 2400 480 2440 480 {lab=VDD}
C {lab_pin.sym} 2440 480 0 1 {name=l_MCKP2_0 sig_type=std_logic lab=VDD}
N 2400 510 2440 510 {lab=VDD}
C {lab_pin.sym} 2440 510 0 1 {name=l_MCKP2_30 sig_type=std_logic lab=VDD}
N 2400 540 2440 540 {lab=CLKI}
C {lab_pin.sym} 2440 540 0 1 {name=l_MCKP2_60 sig_type=std_logic lab=CLKI}
N 2360 510 2320 510 {lab=CLKB}
C {lab_pin.sym} 2320 510 0 0 {name=l_MCKP2_g sig_type=std_logic lab=CLKB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2380 680 0 0 {name=MCKN2 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 2400 650 2440 650 {lab=CLKI}
C {lab_pin.sym} 2440 650 0 1 {name=l_MCKN2_0 sig_type=std_logic lab=CLKI}
N 2400 680 2440 680 {lab=VSS}
C {lab_pin.sym} 2440 680 0 1 {name=l_MCKN2_30 sig_type=std_logic lab=VSS}
N 2400 710 2440 710 {lab=VSS}
C {lab_pin.sym} 2440 710 0 1 {name=l_MCKN2_60 sig_type=std_logic lab=VSS}
N 2360 680 2320 680 {lab=CLKB}
C {lab_pin.sym} 2320 680 0 0 {name=l_MCKN2_g sig_type=std_logic lab=CLKB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 0 0 0 {name=MOIP1 L=0.5 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 2120 -30 2160 -30 {lab=VDD}
C {lab_pin.sym} 2160 -30 0 1 {name=l_MOIP1_0 sig_type=std_logic lab=VDD}
N 2120 0 2160 0 {lab=VDD}
C {lab_pin.sym} 2160 0 0 1 {name=l_MOIP1_30 sig_type=std_logic lab=VDD}
N 2120 30 2160 30 {lab=SP_B}
C {lab_pin.sym} 2160 30 0 1 {name=l_MOIP1_60 sig_type=std_logic lab=SP_B}
N 2080 0 2040 0 {lab=OUTP}
C {lab_pin.sym} 2040 0 0 0 {name=l_MOIP1_g sig_type=std_logic lab=OUTP}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 170 0 0 {name=MOIN1 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 2120 140 2160 140 {lab=SP_B}
C {lab_pin.sym} 2160 140 0 1 {name=l_MOIN1_0 sig_type=std_logic lab=SP_B}
N 2120 170 2160 170 {lab=VSS}
C {lab_pin.sym} 2160 170 0 1 {name=l_MOIN1_30 sig_type=std_logic lab=VSS}
N 2120 200 2160 200 {lab=VSS}
C {lab_pin.sym} 2160 200 0 1 {name=l_MOIN1_60 sig_type=std_logic lab=VSS}
N 2080 170 2040 170 {lab=OUTP}
C {lab_pin.sym} 2040 170 0 0 {name=l_MOIN1_g sig_type=std_logic lab=OUTP}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2380 0 0 0 {name=MOIP2 L=0.5 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 2400 -30 2440 -30 {lab=VDD}
C {lab_pin.sym} 2440 -30 0 1 {name=l_MOIP2_0 sig_type=std_logic lab=VDD}
N 2400 0 2440 0 {lab=VDD}
C {lab_pin.sym} 2440 0 0 1 {name=l_MOIP2_30 sig_type=std_logic lab=VDD}
N 2400 30 2440 30 {lab=SN_B}
C {lab_pin.sym} 2440 30 0 1 {name=l_MOIP2_60 sig_type=std_logic lab=SN_B}
N 2360 0 2320 0 {lab=OUTN}
C {lab_pin.sym} 2320 0 0 0 {name=l_MOIP2_g sig_type=std_logic lab=OUTN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2380 170 0 0 {name=MOIN2 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 2400 140 2440 140 {lab=SN_B}
C {lab_pin.sym} 2440 140 0 1 {name=l_MOIN2_0 sig_type=std_logic lab=SN_B}
N 2400 170 2440 170 {lab=VSS}
C {lab_pin.sym} 2440 170 0 1 {name=l_MOIN2_30 sig_type=std_logic lab=VSS}
N 2400 200 2440 200 {lab=VSS}
C {lab_pin.sym} 2440 200 0 1 {name=l_MOIN2_60 sig_type=std_logic lab=VSS}
N 2360 170 2320 170 {lab=OUTN}
C {lab_pin.sym} 2320 170 0 0 {name=l_MOIN2_g sig_type=std_logic lab=OUTN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 0 0 0 {name=MSRP1 L=0.5 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 2820 -30 2860 -30 {lab=VDD}
C {lab_pin.sym} 2860 -30 0 1 {name=l_MSRP1_0 sig_type=std_logic lab=VDD}
N 2820 0 2860 0 {lab=VDD}
C {lab_pin.sym} 2860 0 0 1 {name=l_MSRP1_30 sig_type=std_logic lab=VDD}
N 2820 30 2860 30 {lab=SRX1}
C {lab_pin.sym} 2860 30 0 1 {name=l_MSRP1_60 sig_type=std_logic lab=SRX1}
N 2780 0 2740 0 {lab=SP_B}
C {lab_pin.sym} 2740 0 0 0 {name=l_MSRP1_g sig_type=std_logic lab=SP_B}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 170 0 0 {name=MSRP2 L=0.5 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 2820 140 2860 140 {lab=SRX1}
C {lab_pin.sym} 2860 140 0 1 {name=l_MSRP2_0 sig_type=std_logic lab=SRX1}
N 2820 170 2860 170 {lab=VDD}
C {lab_pin.sym} 2860 170 0 1 {name=l_MSRP2_30 sig_type=std_logic lab=VDD}
N 2820 200 2860 200 {lab=Q}
C {lab_pin.sym} 2860 200 0 1 {name=l_MSRP2_60 sig_type=std_logic lab=Q}
N 2780 170 2740 170 {lab=QB}
C {lab_pin.sym} 2740 170 0 0 {name=l_MSRP2_g sig_type=std_logic lab=QB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 340 0 0 {name=MSRN1 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 2820 310 2860 310 {lab=Q}
C {lab_pin.sym} 2860 310 0 1 {name=l_MSRN1_0 sig_type=std_logic lab=Q}
N 2820 340 2860 340 {lab=VSS}
C {lab_pin.sym} 2860 340 0 1 {name=l_MSRN1_30 sig_type=std_logic lab=VSS}
N 2820 370 2860 370 {lab=VSS}
C {lab_pin.sym} 2860 370 0 1 {name=l_MSRN1_60 sig_type=std_logic lab=VSS}
N 2780 340 2740 340 {lab=SP_B}
C {lab_pin.sym} 2740 340 0 0 {name=l_MSRN1_g sig_type=std_logic lab=SP_B}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3080 340 0 0 {name=MSRN2 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 3100 310 3140 310 {lab=Q}
C {lab_pin.sym} 3140 310 0 1 {name=l_MSRN2_0 sig_type=std_logic lab=Q}
N 3100 340 3140 340 {lab=VSS}
C {lab_pin.sym} 3140 340 0 1 {name=l_MSRN2_30 sig_type=std_logic lab=VSS}
N 3100 370 3140 370 {lab=VSS}
C {lab_pin.sym} 3140 370 0 1 {name=l_MSRN2_60 sig_type=std_logic lab=VSS}
N 3060 340 3020 340 {lab=QB}
C {lab_pin.sym} 3020 340 0 0 {name=l_MSRN2_g sig_type=std_logic lab=QB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3360 0 0 0 {name=MSRP3 L=0.5 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 3380 -30 3420 -30 {lab=VDD}
C {lab_pin.sym} 3420 -30 0 1 {name=l_MSRP3_0 sig_type=std_logic lab=VDD}
N 3380 0 3420 0 {lab=VDD}
C {lab_pin.sym} 3420 0 0 1 {name=l_MSRP3_30 sig_type=std_logic lab=VDD}
N 3380 30 3420 30 {lab=SRX2}
C {lab_pin.sym} 3420 30 0 1 {name=l_MSRP3_60 sig_type=std_logic lab=SRX2}
N 3340 0 3300 0 {lab=SN_B}
C {lab_pin.sym} 3300 0 0 0 {name=l_MSRP3_g sig_type=std_logic lab=SN_B}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3360 170 0 0 {name=MSRP4 L=0.5 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 3380 140 3420 140 {lab=SRX2}
C {lab_pin.sym} 3420 140 0 1 {name=l_MSRP4_0 sig_type=std_logic lab=SRX2}
N 3380 170 3420 170 {lab=VDD}
C {lab_pin.sym} 3420 170 0 1 {name=l_MSRP4_30 sig_type=std_logic lab=VDD}
N 3380 200 3420 200 {lab=QB}
C {lab_pin.sym} 3420 200 0 1 {name=l_MSRP4_60 sig_type=std_logic lab=QB}
N 3340 170 3300 170 {lab=Q}
C {lab_pin.sym} 3300 170 0 0 {name=l_MSRP4_g sig_type=std_logic lab=Q}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3360 340 0 0 {name=MSRN3 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 3380 310 3420 310 {lab=QB}
C {lab_pin.sym} 3420 310 0 1 {name=l_MSRN3_0 sig_type=std_logic lab=QB}
N 3380 340 3420 340 {lab=VSS}
C {lab_pin.sym} 3420 340 0 1 {name=l_MSRN3_30 sig_type=std_logic lab=VSS}
N 3380 370 3420 370 {lab=VSS}
C {lab_pin.sym} 3420 370 0 1 {name=l_MSRN3_60 sig_type=std_logic lab=VSS}
N 3340 340 3300 340 {lab=SN_B}
C {lab_pin.sym} 3300 340 0 0 {name=l_MSRN3_g sig_type=std_logic lab=SN_B}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3640 340 0 0 {name=MSRN4 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 3660 310 3700 310 {lab=QB}
C {lab_pin.sym} 3700 310 0 1 {name=l_MSRN4_0 sig_type=std_logic lab=QB}
N 3660 340 3700 340 {lab=VSS}
C {lab_pin.sym} 3700 340 0 1 {name=l_MSRN4_30 sig_type=std_logic lab=VSS}
N 3660 370 3700 370 {lab=VSS}
C {lab_pin.sym} 3700 370 0 1 {name=l_MSRN4_60 sig_type=std_logic lab=VSS}
N 3620 340 3580 340 {lab=Q}
C {lab_pin.sym} 3580 340 0 0 {name=l_MSRN4_g sig_type=std_logic lab=Q}
T {integration capacitors: nMOS gate capacitance on XN/XP (sized by the sizer for the noise row)} -560 640 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 720 0 0 {name=MCAP1 L=2.0 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N -380 690 -340 690 {lab=VSS}
C {lab_pin.sym} -340 690 0 1 {name=l_MCAP1_0 sig_type=std_logic lab=VSS}
N -380 720 -340 720 {lab=VSS}
C {lab_pin.sym} -340 720 0 1 {name=l_MCAP1_30 sig_type=std_logic lab=VSS}
N -380 750 -340 750 {lab=VSS}
C {lab_pin.sym} -340 750 0 1 {name=l_MCAP1_60 sig_type=std_logic lab=VSS}
N -420 720 -460 720 {lab=XN}
C {lab_pin.sym} -460 720 0 0 {name=l_MCAP1_g sig_type=std_logic lab=XN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 720 0 0 {name=MCAP2 L=2.0 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N -180 690 -140 690 {lab=VSS}
C {lab_pin.sym} -140 690 0 1 {name=l_MCAP2_0 sig_type=std_logic lab=VSS}
N -180 720 -140 720 {lab=VSS}
C {lab_pin.sym} -140 720 0 1 {name=l_MCAP2_30 sig_type=std_logic lab=VSS}
N -180 750 -140 750 {lab=VSS}
C {lab_pin.sym} -140 750 0 1 {name=l_MCAP2_60 sig_type=std_logic lab=VSS}
N -220 720 -260 720 {lab=XP}
C {lab_pin.sym} -260 720 0 0 {name=l_MCAP2_g sig_type=std_logic lab=XP}
