v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}

T {----------------------------------------
ilosa_int1.sym  Integrator 1
----------------------------------------} 0 -320 0 0 0.2 0.2 {}
L 4 -60 -20 60 -20 {}
L 4 -60 240 60 240 {}
L 4 -60 -20 -60 240 {}
L 4 60 -20 60 240 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=VDDA dir=inout}
L 4 -80 -60 -60 -60 {}
T {VDDA} -55 -64 0 0 0.08 0.08 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=VSS dir=inout}
L 4 -80 -50 -60 -50 {}
T {VSS} -55 -54 0 0 0.08 0.08 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=IB dir=inout}
L 4 -80 -40 -60 -40 {}
T {IB} -55 -44 0 0 0.08 0.08 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=VCM dir=in}
L 4 -80 -30 -60 -30 {}
T {VCM} -55 -34 0 0 0.08 0.08 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=INP dir=in}
L 4 -80 -20 -60 -20 {}
T {INP} -55 -24 0 0 0.08 0.08 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=INN dir=in}
L 4 -80 -10 -60 -10 {}
T {INN} -55 -14 0 0 0.08 0.08 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=REFP dir=in}
L 4 -80 0 -60 0 {}
T {REFP} -55 -4 0 0 0.08 0.08 {}
B 5 -82.5 7.5 -77.5 12.5 {name=REFN dir=in}
L 4 -80 10 -60 10 {}
T {REFN} -55 6 0 0 0.08 0.08 {}
B 5 -82.5 17.5 -77.5 22.5 {name=P1 dir=in}
L 4 -80 20 -60 20 {}
T {P1} -55 16 0 0 0.08 0.08 {}
B 5 -82.5 37.5 -77.5 42.5 {name=P1D dir=in}
L 4 -80 40 -60 40 {}
T {P1D} -55 36 0 0 0.08 0.08 {}
B 5 -82.5 47.5 -77.5 52.5 {name=P1DB dir=in}
L 4 -80 50 -60 50 {}
T {P1DB} -55 46 0 0 0.08 0.08 {}
B 5 -82.5 57.5 -77.5 62.5 {name=P2 dir=in}
L 4 -80 60 -60 60 {}
T {P2} -55 56 0 0 0.08 0.08 {}
B 5 -82.5 67.5 -77.5 72.5 {name=P2B dir=in}
L 4 -80 70 -60 70 {}
T {P2B} -55 66 0 0 0.08 0.08 {}
B 5 -82.5 77.5 -77.5 82.5 {name=P2D dir=in}
L 4 -80 80 -60 80 {}
T {P2D} -55 76 0 0 0.08 0.08 {}
B 5 -82.5 97.5 -77.5 102.5 {name=YPB dir=in}
L 4 -80 100 -60 100 {}
T {YPB} -55 96 0 0 0.08 0.08 {}
B 5 -82.5 107.5 -77.5 112.5 {name=YP dir=in}
L 4 -80 110 -60 110 {}
T {YP} -55 106 0 0 0.08 0.08 {}
B 5 -82.5 117.5 -77.5 122.5 {name=YNB dir=in}
L 4 -80 120 -60 120 {}
T {YNB} -55 116 0 0 0.08 0.08 {}
B 5 -82.5 127.5 -77.5 132.5 {name=YN dir=in}
L 4 -80 130 -60 130 {}
T {YN} -55 126 0 0 0.08 0.08 {}
B 5 -82.5 137.5 -77.5 142.5 {name=RST dir=in}
L 4 -80 140 -60 140 {}
T {RST} -55 136 0 0 0.08 0.08 {}
B 5 -82.5 147.5 -77.5 152.5 {name=RSTB dir=in}
L 4 -80 150 -60 150 {}
T {RSTB} -55 146 0 0 0.08 0.08 {}
B 5 -82.5 157.5 -77.5 162.5 {name=OUTP dir=out}
L 4 -80 160 -60 160 {}
T {OUTP} -55 156 0 0 0.08 0.08 {}
B 5 -82.5 167.5 -77.5 172.5 {name=OUTN dir=out}
L 4 -80 170 -60 170 {}
T {OUTN} -55 166 0 0 0.08 0.08 {}
T {@symname} -50 -40 0 0 0.2 0.2 {}
T {@name} -50 -55 0 0 0.2 0.2 {}
