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
ilosa_ota2.sym  Two-stage Miller opamp of integrator 2
----------------------------------------} 0 -170 0 0 0.2 0.2 {}
L 4 -60 -20 60 -20 {}
L 4 -60 90 60 90 {}
L 4 -60 -20 -60 90 {}
L 4 60 -20 60 90 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=VDDA dir=inout}
L 4 -80 -60 -60 -60 {}
T {VDDA} -55 -64 0 0 0.08 0.08 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=VSS dir=inout}
L 4 -80 -50 -60 -50 {}
T {VSS} -55 -54 0 0 0.08 0.08 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=IB dir=inout}
L 4 -80 -40 -60 -40 {}
T {IB} -55 -44 0 0 0.08 0.08 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=INP dir=in}
L 4 -80 -30 -60 -30 {}
T {INP} -55 -34 0 0 0.08 0.08 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=INN dir=in}
L 4 -80 -20 -60 -20 {}
T {INN} -55 -24 0 0 0.08 0.08 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=OUTP dir=out}
L 4 -80 -10 -60 -10 {}
T {OUTP} -55 -14 0 0 0.08 0.08 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=OUTN dir=out}
L 4 -80 0 -60 0 {}
T {OUTN} -55 -4 0 0 0.08 0.08 {}
B 5 -82.5 7.5 -77.5 12.5 {name=CMFB dir=in}
L 4 -80 10 -60 10 {}
T {CMFB} -55 6 0 0 0.08 0.08 {}
B 5 -82.5 17.5 -77.5 22.5 {name=CMREF dir=out}
L 4 -80 20 -60 20 {}
T {CMREF} -55 16 0 0 0.08 0.08 {}
T {@symname} -50 -40 0 0 0.2 0.2 {}
T {@name} -50 -55 0 0 0.2 0.2 {}
