* wire_netlist case: every net of wiring::nets appears once, as on the DTC
.subckt comparator_dtc VDD VSS CLK INP INN OUTP OUTN Q QB
XA FN FP SN SP OUTP OUTN TAIL CLKI CLKB TL INP INN CLK SP_B SN_B Q QB SRX1 SRX2 VDD VSS dummy
.ends
