v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator_dtc: Double-tail comparator with control pair (3.3 V, sky130 g5v0d10v5)} -560 -260 0 0 0.8 0.8 {}
T {As comparator_dt, plus control pfets Mc1/Mc2 (falling FN/FP pulls the other back to VDD)} -560 -200 0 0 0.35 0.35 {}
T {and series switches Msw1/Msw2 (cut the static current of the losing branch).} -560 -178 0 0 0.35 0.35 {}
T {Outputs rest LOW: inverters MOIx give SP_B=~OUTP, SN_B=~OUTN (rest HIGH)} -560 -156 0 0 0.35 0.35 {}
T {into a NAND SR latch: SP_B low sets Q=1.} -560 -134 0 0 0.35 0.35 {}
T {core: latch on top, input stage at bottom} -20 -120 0 0 0.45 0.45 {layer=4}
T {output inverters (equal load on OUTP/OUTN)} 1980 -120 0 0 0.45 0.45 {layer=4}
T {hold latch (NAND SR, transistor level)} 2680 -120 0 0 0.45 0.45 {layer=4}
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 0 0 0 {name=Mtail2 L=0.5 W=5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 720 -30 760 -30 {lab=VDD}
C {lab_pin.sym} 760 -30 0 1 {name=l_Mtail2_0 sig_type=std_logic lab=VDD}
N 720 0 760 0 {lab=VDD}
C {lab_pin.sym} 760 0 0 1 {name=l_Mtail2_30 sig_type=std_logic lab=VDD}
N 720 30 760 30 {lab=TL}
C {lab_pin.sym} 760 30 0 1 {name=l_Mtail2_60 sig_type=std_logic lab=TL}
N 680 0 640 0 {lab=CLKB}
C {lab_pin.sym} 640 0 0 0 {name=l_Mtail2_g sig_type=std_logic lab=CLKB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 170 0 0 {name=M7 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 580 140 620 140 {lab=TL}
C {lab_pin.sym} 620 140 0 1 {name=l_M7_0 sig_type=std_logic lab=TL}
N 580 170 620 170 {lab=VDD}
C {lab_pin.sym} 620 170 0 1 {name=l_M7_30 sig_type=std_logic lab=VDD}
N 580 200 620 200 {lab=OUTP}
C {lab_pin.sym} 620 200 0 1 {name=l_M7_60 sig_type=std_logic lab=OUTP}
N 540 170 500 170 {lab=OUTN}
C {lab_pin.sym} 500 170 0 0 {name=l_M7_g sig_type=std_logic lab=OUTN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 170 0 0 {name=M8 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 860 140 900 140 {lab=TL}
C {lab_pin.sym} 900 140 0 1 {name=l_M8_0 sig_type=std_logic lab=TL}
N 860 170 900 170 {lab=VDD}
C {lab_pin.sym} 900 170 0 1 {name=l_M8_30 sig_type=std_logic lab=VDD}
N 860 200 900 200 {lab=OUTN}
C {lab_pin.sym} 900 200 0 1 {name=l_M8_60 sig_type=std_logic lab=OUTN}
N 820 170 780 170 {lab=OUTP}
C {lab_pin.sym} 780 170 0 0 {name=l_M8_g sig_type=std_logic lab=OUTP}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 340 0 0 {name=M9 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 580 310 620 310 {lab=OUTP}
C {lab_pin.sym} 620 310 0 1 {name=l_M9_0 sig_type=std_logic lab=OUTP}
N 580 340 620 340 {lab=VSS}
C {lab_pin.sym} 620 340 0 1 {name=l_M9_30 sig_type=std_logic lab=VSS}
N 580 370 620 370 {lab=VSS}
C {lab_pin.sym} 620 370 0 1 {name=l_M9_60 sig_type=std_logic lab=VSS}
N 540 340 500 340 {lab=OUTN}
C {lab_pin.sym} 500 340 0 0 {name=l_M9_g sig_type=std_logic lab=OUTN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 340 0 0 {name=M10 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 860 310 900 310 {lab=OUTN}
C {lab_pin.sym} 900 310 0 1 {name=l_M10_0 sig_type=std_logic lab=OUTN}
N 860 340 900 340 {lab=VSS}
C {lab_pin.sym} 900 340 0 1 {name=l_M10_30 sig_type=std_logic lab=VSS}
N 860 370 900 370 {lab=VSS}
C {lab_pin.sym} 900 370 0 1 {name=l_M10_60 sig_type=std_logic lab=VSS}
N 820 340 780 340 {lab=OUTP}
C {lab_pin.sym} 780 340 0 0 {name=l_M10_g sig_type=std_logic lab=OUTP}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 280 340 0 0 {name=MR1 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 300 310 340 310 {lab=OUTP}
C {lab_pin.sym} 340 310 0 1 {name=l_MR1_0 sig_type=std_logic lab=OUTP}
N 300 340 340 340 {lab=VSS}
C {lab_pin.sym} 340 340 0 1 {name=l_MR1_30 sig_type=std_logic lab=VSS}
N 300 370 340 370 {lab=VSS}
C {lab_pin.sym} 340 370 0 1 {name=l_MR1_60 sig_type=std_logic lab=VSS}
N 260 340 220 340 {lab=FN}
C {lab_pin.sym} 220 340 0 0 {name=l_MR1_g sig_type=std_logic lab=FN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1120 340 0 0 {name=MR2 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 1140 310 1180 310 {lab=OUTN}
C {lab_pin.sym} 1180 310 0 1 {name=l_MR2_0 sig_type=std_logic lab=OUTN}
N 1140 340 1180 340 {lab=VSS}
C {lab_pin.sym} 1180 340 0 1 {name=l_MR2_30 sig_type=std_logic lab=VSS}
N 1140 370 1180 370 {lab=VSS}
C {lab_pin.sym} 1180 370 0 1 {name=l_MR2_60 sig_type=std_logic lab=VSS}
N 1100 340 1060 340 {lab=FP}
C {lab_pin.sym} 1060 340 0 0 {name=l_MR2_g sig_type=std_logic lab=FP}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 280 580 0 0 {name=M3 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 300 550 340 550 {lab=VDD}
C {lab_pin.sym} 340 550 0 1 {name=l_M3_0 sig_type=std_logic lab=VDD}
N 300 580 340 580 {lab=VDD}
C {lab_pin.sym} 340 580 0 1 {name=l_M3_30 sig_type=std_logic lab=VDD}
N 300 610 340 610 {lab=FN}
C {lab_pin.sym} 340 610 0 1 {name=l_M3_60 sig_type=std_logic lab=FN}
N 260 580 220 580 {lab=CLKI}
C {lab_pin.sym} 220 580 0 0 {name=l_M3_g sig_type=std_logic lab=CLKI}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1120 580 0 0 {name=M4 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 1140 550 1180 550 {lab=VDD}
C {lab_pin.sym} 1180 550 0 1 {name=l_M4_0 sig_type=std_logic lab=VDD}
N 1140 580 1180 580 {lab=VDD}
C {lab_pin.sym} 1180 580 0 1 {name=l_M4_30 sig_type=std_logic lab=VDD}
N 1140 610 1180 610 {lab=FP}
C {lab_pin.sym} 1180 610 0 1 {name=l_M4_60 sig_type=std_logic lab=FP}
N 1100 580 1060 580 {lab=CLKI}
C {lab_pin.sym} 1060 580 0 0 {name=l_M4_g sig_type=std_logic lab=CLKI}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 1090 0 0 {name=Mtail1 L=0.5 W=11 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 720 1060 760 1060 {lab=TAIL}
C {lab_pin.sym} 760 1060 0 1 {name=l_Mtail1_0 sig_type=std_logic lab=TAIL}
N 720 1090 760 1090 {lab=VSS}
C {lab_pin.sym} 760 1090 0 1 {name=l_Mtail1_30 sig_type=std_logic lab=VSS}
N 720 1120 760 1120 {lab=VSS}
C {lab_pin.sym} 760 1120 0 1 {name=l_Mtail1_60 sig_type=std_logic lab=VSS}
N 680 1090 640 1090 {lab=CLKI}
C {lab_pin.sym} 640 1090 0 0 {name=l_Mtail1_g sig_type=std_logic lab=CLKI}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 580 0 0 {name=Mc1 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 580 550 620 550 {lab=VDD}
C {lab_pin.sym} 620 550 0 1 {name=l_Mc1_0 sig_type=std_logic lab=VDD}
N 580 580 620 580 {lab=VDD}
C {lab_pin.sym} 620 580 0 1 {name=l_Mc1_30 sig_type=std_logic lab=VDD}
N 580 610 620 610 {lab=FP}
C {lab_pin.sym} 620 610 0 1 {name=l_Mc1_60 sig_type=std_logic lab=FP}
N 540 580 500 580 {lab=FN}
C {lab_pin.sym} 500 580 0 0 {name=l_Mc1_g sig_type=std_logic lab=FN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 580 0 0 {name=Mc2 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 860 550 900 550 {lab=VDD}
C {lab_pin.sym} 900 550 0 1 {name=l_Mc2_0 sig_type=std_logic lab=VDD}
N 860 580 900 580 {lab=VDD}
C {lab_pin.sym} 900 580 0 1 {name=l_Mc2_30 sig_type=std_logic lab=VDD}
N 860 610 900 610 {lab=FN}
C {lab_pin.sym} 900 610 0 1 {name=l_Mc2_60 sig_type=std_logic lab=FN}
N 820 580 780 580 {lab=FP}
C {lab_pin.sym} 780 580 0 0 {name=l_Mc2_g sig_type=std_logic lab=FP}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 750 0 0 {name=Msw1 L=0.5 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 580 720 620 720 {lab=FN}
C {lab_pin.sym} 620 720 0 1 {name=l_Msw1_0 sig_type=std_logic lab=FN}
N 580 750 620 750 {lab=SN}
C {lab_pin.sym} 620 750 0 1 {name=l_Msw1_30 sig_type=std_logic lab=SN}
N 580 780 620 780 {lab=SN}
C {lab_pin.sym} 620 780 0 1 {name=l_Msw1_60 sig_type=std_logic lab=SN}
N 540 750 500 750 {lab=FP}
C {lab_pin.sym} 500 750 0 0 {name=l_Msw1_g sig_type=std_logic lab=FP}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 750 0 0 {name=Msw2 L=0.5 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 860 720 900 720 {lab=FP}
C {lab_pin.sym} 900 720 0 1 {name=l_Msw2_0 sig_type=std_logic lab=FP}
N 860 750 900 750 {lab=SP}
C {lab_pin.sym} 900 750 0 1 {name=l_Msw2_30 sig_type=std_logic lab=SP}
N 860 780 900 780 {lab=SP}
C {lab_pin.sym} 900 780 0 1 {name=l_Msw2_60 sig_type=std_logic lab=SP}
N 820 750 780 750 {lab=FN}
C {lab_pin.sym} 780 750 0 0 {name=l_Msw2_g sig_type=std_logic lab=FN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 920 0 0 {name=M1 L=0.5 W=96 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 580 890 620 890 {lab=SN}
C {lab_pin.sym} 620 890 0 1 {name=l_M1_0 sig_type=std_logic lab=SN}
N 580 920 620 920 {lab=VSS}
C {lab_pin.sym} 620 920 0 1 {name=l_M1_30 sig_type=std_logic lab=VSS}
N 580 950 620 950 {lab=TAIL}
C {lab_pin.sym} 620 950 0 1 {name=l_M1_60 sig_type=std_logic lab=TAIL}
N 540 920 500 920 {lab=INP}
C {lab_pin.sym} 500 920 0 0 {name=l_M1_g sig_type=std_logic lab=INP}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 920 0 0 {name=M2 L=0.5 W=96 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 860 890 900 890 {lab=SP}
C {lab_pin.sym} 900 890 0 1 {name=l_M2_0 sig_type=std_logic lab=SP}
N 860 920 900 920 {lab=VSS}
C {lab_pin.sym} 900 920 0 1 {name=l_M2_30 sig_type=std_logic lab=VSS}
N 860 950 900 950 {lab=TAIL}
C {lab_pin.sym} 900 950 0 1 {name=l_M2_60 sig_type=std_logic lab=TAIL}
N 820 920 780 920 {lab=INN}
C {lab_pin.sym} 780 920 0 0 {name=l_M2_g sig_type=std_logic lab=INN}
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2380 510 0 0 {name=MCKP2 L=0.5 W=4 nf=1 mult=1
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2380 680 0 0 {name=MCKN2 L=0.5 W=2 nf=1 mult=1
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
N 2820 30 2860 30 {lab=Q}
C {lab_pin.sym} 2860 30 0 1 {name=l_MSRP1_60 sig_type=std_logic lab=Q}
N 2780 0 2740 0 {lab=SP_B}
C {lab_pin.sym} 2740 0 0 0 {name=l_MSRP1_g sig_type=std_logic lab=SP_B}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3080 0 0 0 {name=MSRP2 L=0.5 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 3100 -30 3140 -30 {lab=VDD}
C {lab_pin.sym} 3140 -30 0 1 {name=l_MSRP2_0 sig_type=std_logic lab=VDD}
N 3100 0 3140 0 {lab=VDD}
C {lab_pin.sym} 3140 0 0 1 {name=l_MSRP2_30 sig_type=std_logic lab=VDD}
N 3100 30 3140 30 {lab=Q}
C {lab_pin.sym} 3140 30 0 1 {name=l_MSRP2_60 sig_type=std_logic lab=Q}
N 3060 0 3020 0 {lab=QB}
C {lab_pin.sym} 3020 0 0 0 {name=l_MSRP2_g sig_type=std_logic lab=QB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 170 0 0 {name=MSRN1 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 2820 140 2860 140 {lab=Q}
C {lab_pin.sym} 2860 140 0 1 {name=l_MSRN1_0 sig_type=std_logic lab=Q}
N 2820 170 2860 170 {lab=VSS}
C {lab_pin.sym} 2860 170 0 1 {name=l_MSRN1_30 sig_type=std_logic lab=VSS}
N 2820 200 2860 200 {lab=SRX1}
C {lab_pin.sym} 2860 200 0 1 {name=l_MSRN1_60 sig_type=std_logic lab=SRX1}
N 2780 170 2740 170 {lab=SP_B}
C {lab_pin.sym} 2740 170 0 0 {name=l_MSRN1_g sig_type=std_logic lab=SP_B}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 340 0 0 {name=MSRN2 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 2820 310 2860 310 {lab=SRX1}
C {lab_pin.sym} 2860 310 0 1 {name=l_MSRN2_0 sig_type=std_logic lab=SRX1}
N 2820 340 2860 340 {lab=VSS}
C {lab_pin.sym} 2860 340 0 1 {name=l_MSRN2_30 sig_type=std_logic lab=VSS}
N 2820 370 2860 370 {lab=VSS}
C {lab_pin.sym} 2860 370 0 1 {name=l_MSRN2_60 sig_type=std_logic lab=VSS}
N 2780 340 2740 340 {lab=QB}
C {lab_pin.sym} 2740 340 0 0 {name=l_MSRN2_g sig_type=std_logic lab=QB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3360 0 0 0 {name=MSRP3 L=0.5 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 3380 -30 3420 -30 {lab=VDD}
C {lab_pin.sym} 3420 -30 0 1 {name=l_MSRP3_0 sig_type=std_logic lab=VDD}
N 3380 0 3420 0 {lab=VDD}
C {lab_pin.sym} 3420 0 0 1 {name=l_MSRP3_30 sig_type=std_logic lab=VDD}
N 3380 30 3420 30 {lab=QB}
C {lab_pin.sym} 3420 30 0 1 {name=l_MSRP3_60 sig_type=std_logic lab=QB}
N 3340 0 3300 0 {lab=SN_B}
C {lab_pin.sym} 3300 0 0 0 {name=l_MSRP3_g sig_type=std_logic lab=SN_B}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3640 0 0 0 {name=MSRP4 L=0.5 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 3660 -30 3700 -30 {lab=VDD}
C {lab_pin.sym} 3700 -30 0 1 {name=l_MSRP4_0 sig_type=std_logic lab=VDD}
N 3660 0 3700 0 {lab=VDD}
C {lab_pin.sym} 3700 0 0 1 {name=l_MSRP4_30 sig_type=std_logic lab=VDD}
N 3660 30 3700 30 {lab=QB}
C {lab_pin.sym} 3700 30 0 1 {name=l_MSRP4_60 sig_type=std_logic lab=QB}
N 3620 0 3580 0 {lab=Q}
C {lab_pin.sym} 3580 0 0 0 {name=l_MSRP4_g sig_type=std_logic lab=Q}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3360 170 0 0 {name=MSRN3 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 3380 140 3420 140 {lab=QB}
C {lab_pin.sym} 3420 140 0 1 {name=l_MSRN3_0 sig_type=std_logic lab=QB}
N 3380 170 3420 170 {lab=VSS}
C {lab_pin.sym} 3420 170 0 1 {name=l_MSRN3_30 sig_type=std_logic lab=VSS}
N 3380 200 3420 200 {lab=SRX2}
C {lab_pin.sym} 3420 200 0 1 {name=l_MSRN3_60 sig_type=std_logic lab=SRX2}
N 3340 170 3300 170 {lab=SN_B}
C {lab_pin.sym} 3300 170 0 0 {name=l_MSRN3_g sig_type=std_logic lab=SN_B}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3360 340 0 0 {name=MSRN4 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 3380 310 3420 310 {lab=SRX2}
C {lab_pin.sym} 3420 310 0 1 {name=l_MSRN4_0 sig_type=std_logic lab=SRX2}
N 3380 340 3420 340 {lab=VSS}
C {lab_pin.sym} 3420 340 0 1 {name=l_MSRN4_30 sig_type=std_logic lab=VSS}
N 3380 370 3420 370 {lab=VSS}
C {lab_pin.sym} 3420 370 0 1 {name=l_MSRN4_60 sig_type=std_logic lab=VSS}
N 3340 340 3300 340 {lab=Q}
C {lab_pin.sym} 3300 340 0 0 {name=l_MSRN4_g sig_type=std_logic lab=Q}
T {integration capacitors: nMOS gate capacitance on FN/FP (sized by the sizer for the noise row)} -560 640 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 720 0 0 {name=MCAP1 L=2.0 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N -380 690 -340 690 {lab=VSS}
C {lab_pin.sym} -340 690 0 1 {name=l_MCAP1_0 sig_type=std_logic lab=VSS}
N -380 720 -340 720 {lab=VSS}
C {lab_pin.sym} -340 720 0 1 {name=l_MCAP1_30 sig_type=std_logic lab=VSS}
N -380 750 -340 750 {lab=VSS}
C {lab_pin.sym} -340 750 0 1 {name=l_MCAP1_60 sig_type=std_logic lab=VSS}
N -420 720 -460 720 {lab=FN}
C {lab_pin.sym} -460 720 0 0 {name=l_MCAP1_g sig_type=std_logic lab=FN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 720 0 0 {name=MCAP2 L=2.0 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N -180 690 -140 690 {lab=VSS}
C {lab_pin.sym} -140 690 0 1 {name=l_MCAP2_0 sig_type=std_logic lab=VSS}
N -180 720 -140 720 {lab=VSS}
C {lab_pin.sym} -140 720 0 1 {name=l_MCAP2_30 sig_type=std_logic lab=VSS}
N -180 750 -140 750 {lab=VSS}
C {lab_pin.sym} -140 750 0 1 {name=l_MCAP2_60 sig_type=std_logic lab=VSS}
N -220 720 -260 720 {lab=FP}
C {lab_pin.sym} -260 720 0 0 {name=l_MCAP2_g sig_type=std_logic lab=FP}
T {input-pair dummies (layout ends of the common-centroid row; D=G=S=B=VSS, same L and finger W as M1/M2)} 480 1220 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 1300 0 0 {name=MD1 L=0.5 W=4.8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 580 1270 620 1270 {lab=VSS}
C {lab_pin.sym} 620 1270 0 1 {name=l_MD1_0 sig_type=std_logic lab=VSS}
N 580 1300 620 1300 {lab=VSS}
C {lab_pin.sym} 620 1300 0 1 {name=l_MD1_30 sig_type=std_logic lab=VSS}
N 580 1330 620 1330 {lab=VSS}
C {lab_pin.sym} 620 1330 0 1 {name=l_MD1_60 sig_type=std_logic lab=VSS}
N 540 1300 500 1300 {lab=VSS}
C {lab_pin.sym} 500 1300 0 0 {name=l_MD1_g sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 1300 0 0 {name=MD2 L=0.5 W=4.8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 860 1270 900 1270 {lab=VSS}
C {lab_pin.sym} 900 1270 0 1 {name=l_MD2_0 sig_type=std_logic lab=VSS}
N 860 1300 900 1300 {lab=VSS}
C {lab_pin.sym} 900 1300 0 1 {name=l_MD2_30 sig_type=std_logic lab=VSS}
N 860 1330 900 1330 {lab=VSS}
C {lab_pin.sym} 900 1330 0 1 {name=l_MD2_60 sig_type=std_logic lab=VSS}
N 820 1300 780 1300 {lab=VSS}
C {lab_pin.sym} 780 1300 0 0 {name=l_MD2_g sig_type=std_logic lab=VSS}
