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
ilosa_int3.sym  Integrator 3
----------------------------------------} 0 -620 0 0 0.2 0.2 {}
L 4 -60 -20 60 -20 {}
L 4 -60 540 60 540 {}
L 4 -60 -20 -60 540 {}
L 4 60 -20 60 540 {}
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
B 5 -82.5 -2.5 -77.5 2.5 {name=FBP dir=in}
L 4 -80 0 -60 0 {}
T {FBP} -55 -4 0 0 0.08 0.08 {}
B 5 -82.5 7.5 -77.5 12.5 {name=FBN dir=in}
L 4 -80 10 -60 10 {}
T {FBN} -55 6 0 0 0.08 0.08 {}
B 5 -82.5 17.5 -77.5 22.5 {name=REFP dir=in}
L 4 -80 20 -60 20 {}
T {REFP} -55 16 0 0 0.08 0.08 {}
B 5 -82.5 27.5 -77.5 32.5 {name=REFN dir=in}
L 4 -80 30 -60 30 {}
T {REFN} -55 26 0 0 0.08 0.08 {}
B 5 -82.5 37.5 -77.5 42.5 {name=P1 dir=in}
L 4 -80 40 -60 40 {}
T {P1} -55 36 0 0 0.08 0.08 {}
B 5 -82.5 57.5 -77.5 62.5 {name=P1D dir=in}
L 4 -80 60 -60 60 {}
T {P1D} -55 56 0 0 0.08 0.08 {}
B 5 -82.5 67.5 -77.5 72.5 {name=P1DB dir=in}
L 4 -80 70 -60 70 {}
T {P1DB} -55 66 0 0 0.08 0.08 {}
B 5 -82.5 77.5 -77.5 82.5 {name=P2 dir=in}
L 4 -80 80 -60 80 {}
T {P2} -55 76 0 0 0.08 0.08 {}
B 5 -82.5 87.5 -77.5 92.5 {name=P2B dir=in}
L 4 -80 90 -60 90 {}
T {P2B} -55 86 0 0 0.08 0.08 {}
B 5 -82.5 97.5 -77.5 102.5 {name=P2D dir=in}
L 4 -80 100 -60 100 {}
T {P2D} -55 96 0 0 0.08 0.08 {}
B 5 -82.5 117.5 -77.5 122.5 {name=YPB dir=in}
L 4 -80 120 -60 120 {}
T {YPB} -55 116 0 0 0.08 0.08 {}
B 5 -82.5 127.5 -77.5 132.5 {name=YP dir=in}
L 4 -80 130 -60 130 {}
T {YP} -55 126 0 0 0.08 0.08 {}
B 5 -82.5 137.5 -77.5 142.5 {name=YNB dir=in}
L 4 -80 140 -60 140 {}
T {YNB} -55 136 0 0 0.08 0.08 {}
B 5 -82.5 147.5 -77.5 152.5 {name=YN dir=in}
L 4 -80 150 -60 150 {}
T {YN} -55 146 0 0 0.08 0.08 {}
B 5 -82.5 157.5 -77.5 162.5 {name=TPB0 dir=in}
L 4 -80 160 -60 160 {}
T {TPB0} -55 156 0 0 0.08 0.08 {}
B 5 -82.5 167.5 -77.5 172.5 {name=TPB1 dir=in}
L 4 -80 170 -60 170 {}
T {TPB1} -55 166 0 0 0.08 0.08 {}
B 5 -82.5 177.5 -77.5 182.5 {name=TPB2 dir=in}
L 4 -80 180 -60 180 {}
T {TPB2} -55 176 0 0 0.08 0.08 {}
B 5 -82.5 187.5 -77.5 192.5 {name=TPB3 dir=in}
L 4 -80 190 -60 190 {}
T {TPB3} -55 186 0 0 0.08 0.08 {}
B 5 -82.5 197.5 -77.5 202.5 {name=TPB4 dir=in}
L 4 -80 200 -60 200 {}
T {TPB4} -55 196 0 0 0.08 0.08 {}
B 5 -82.5 207.5 -77.5 212.5 {name=TPB5 dir=in}
L 4 -80 210 -60 210 {}
T {TPB5} -55 206 0 0 0.08 0.08 {}
B 5 -82.5 217.5 -77.5 222.5 {name=TPB6 dir=in}
L 4 -80 220 -60 220 {}
T {TPB6} -55 216 0 0 0.08 0.08 {}
B 5 -82.5 227.5 -77.5 232.5 {name=TP0 dir=in}
L 4 -80 230 -60 230 {}
T {TP0} -55 226 0 0 0.08 0.08 {}
B 5 -82.5 237.5 -77.5 242.5 {name=TP1 dir=in}
L 4 -80 240 -60 240 {}
T {TP1} -55 236 0 0 0.08 0.08 {}
B 5 -82.5 247.5 -77.5 252.5 {name=TP2 dir=in}
L 4 -80 250 -60 250 {}
T {TP2} -55 246 0 0 0.08 0.08 {}
B 5 -82.5 257.5 -77.5 262.5 {name=TP3 dir=in}
L 4 -80 260 -60 260 {}
T {TP3} -55 256 0 0 0.08 0.08 {}
B 5 -82.5 267.5 -77.5 272.5 {name=TP4 dir=in}
L 4 -80 270 -60 270 {}
T {TP4} -55 266 0 0 0.08 0.08 {}
B 5 -82.5 277.5 -77.5 282.5 {name=TP5 dir=in}
L 4 -80 280 -60 280 {}
T {TP5} -55 276 0 0 0.08 0.08 {}
B 5 -82.5 287.5 -77.5 292.5 {name=TP6 dir=in}
L 4 -80 290 -60 290 {}
T {TP6} -55 286 0 0 0.08 0.08 {}
B 5 -82.5 297.5 -77.5 302.5 {name=TNB0 dir=in}
L 4 -80 300 -60 300 {}
T {TNB0} -55 296 0 0 0.08 0.08 {}
B 5 -82.5 307.5 -77.5 312.5 {name=TNB1 dir=in}
L 4 -80 310 -60 310 {}
T {TNB1} -55 306 0 0 0.08 0.08 {}
B 5 -82.5 317.5 -77.5 322.5 {name=TNB2 dir=in}
L 4 -80 320 -60 320 {}
T {TNB2} -55 316 0 0 0.08 0.08 {}
B 5 -82.5 327.5 -77.5 332.5 {name=TNB3 dir=in}
L 4 -80 330 -60 330 {}
T {TNB3} -55 326 0 0 0.08 0.08 {}
B 5 -82.5 337.5 -77.5 342.5 {name=TNB4 dir=in}
L 4 -80 340 -60 340 {}
T {TNB4} -55 336 0 0 0.08 0.08 {}
B 5 -82.5 347.5 -77.5 352.5 {name=TNB5 dir=in}
L 4 -80 350 -60 350 {}
T {TNB5} -55 346 0 0 0.08 0.08 {}
B 5 -82.5 357.5 -77.5 362.5 {name=TNB6 dir=in}
L 4 -80 360 -60 360 {}
T {TNB6} -55 356 0 0 0.08 0.08 {}
B 5 -82.5 367.5 -77.5 372.5 {name=TN0 dir=in}
L 4 -80 370 -60 370 {}
T {TN0} -55 366 0 0 0.08 0.08 {}
B 5 -82.5 377.5 -77.5 382.5 {name=TN1 dir=in}
L 4 -80 380 -60 380 {}
T {TN1} -55 376 0 0 0.08 0.08 {}
B 5 -82.5 387.5 -77.5 392.5 {name=TN2 dir=in}
L 4 -80 390 -60 390 {}
T {TN2} -55 386 0 0 0.08 0.08 {}
B 5 -82.5 397.5 -77.5 402.5 {name=TN3 dir=in}
L 4 -80 400 -60 400 {}
T {TN3} -55 396 0 0 0.08 0.08 {}
B 5 -82.5 407.5 -77.5 412.5 {name=TN4 dir=in}
L 4 -80 410 -60 410 {}
T {TN4} -55 406 0 0 0.08 0.08 {}
B 5 -82.5 417.5 -77.5 422.5 {name=TN5 dir=in}
L 4 -80 420 -60 420 {}
T {TN5} -55 416 0 0 0.08 0.08 {}
B 5 -82.5 427.5 -77.5 432.5 {name=TN6 dir=in}
L 4 -80 430 -60 430 {}
T {TN6} -55 426 0 0 0.08 0.08 {}
B 5 -82.5 437.5 -77.5 442.5 {name=RST dir=in}
L 4 -80 440 -60 440 {}
T {RST} -55 436 0 0 0.08 0.08 {}
B 5 -82.5 447.5 -77.5 452.5 {name=RSTB dir=in}
L 4 -80 450 -60 450 {}
T {RSTB} -55 446 0 0 0.08 0.08 {}
B 5 -82.5 457.5 -77.5 462.5 {name=OUTP dir=out}
L 4 -80 460 -60 460 {}
T {OUTP} -55 456 0 0 0.08 0.08 {}
B 5 -82.5 467.5 -77.5 472.5 {name=OUTN dir=out}
L 4 -80 470 -60 470 {}
T {OUTN} -55 466 0 0 0.08 0.08 {}
T {@symname} -50 -40 0 0 0.2 0.2 {}
T {@name} -50 -55 0 0 0.2 0.2 {}
