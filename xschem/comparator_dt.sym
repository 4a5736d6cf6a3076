v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 -100 100 100 100 {}
L 4 -100 -100 -100 100 {}
L 4 100 -100 100 100 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout pinnumber=1}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout pinnumber=2}
B 5 -122.5 57.5 -117.5 62.5 {name=CLK dir=in pinnumber=3}
B 5 -122.5 -42.5 -117.5 -37.5 {name=INP dir=in pinnumber=4}
B 5 -122.5 -2.5 -117.5 2.5 {name=INN dir=in pinnumber=5}
B 5 117.5 -62.5 122.5 -57.5 {name=OUTP dir=out pinnumber=6}
B 5 117.5 -22.5 122.5 -17.5 {name=OUTN dir=out pinnumber=7}
B 5 117.5 17.5 122.5 22.5 {name=Q dir=out pinnumber=8}
B 5 117.5 57.5 122.5 62.5 {name=QB dir=out pinnumber=9}
L 4 0 -120 0 -100 {}
T {VDD} -12 -95 0 0 0.25 0.25 {}
L 4 0 100 0 120 {}
T {VSS} -12 78 0 0 0.25 0.25 {}
L 4 -120 60 -100 60 {}
T {CLK} -95 52 0 0 0.25 0.25 {}
L 4 -120 -40 -100 -40 {}
T {INP} -95 -48 0 0 0.25 0.25 {}
L 4 -120 0 -100 0 {}
T {INN} -95 -8 0 0 0.25 0.25 {}
L 4 100 -60 120 -60 {}
T {OUTP} 95 -68 0 1 0.25 0.25 {}
L 4 100 -20 120 -20 {}
T {OUTN} 95 -28 0 1 0.25 0.25 {}
L 4 100 20 120 20 {}
T {Q} 95 12 0 1 0.25 0.25 {}
L 4 100 60 120 60 {}
T {QB} 95 52 0 1 0.25 0.25 {}
L 4 -100 50 -90 60 {}
L 4 -90 60 -100 70 {}
T {@symname} -90 -60 0 0 0.22 0.22 {}
T {@name} 105 -125 0 0 0.25 0.25 {}
