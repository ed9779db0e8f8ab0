v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ilosa_int2.sch  Integrator 2, x1 input and one-bit DAC
------------------------------------------------------------} -400 -400 0 0 0.4 0.4 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 20 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 40 0 0 {name=p3 lab=IB}
C {ipin.sym} -300 60 0 0 {name=p4 lab=VCM}
C {ipin.sym} -300 80 0 0 {name=p5 lab=INP}
C {ipin.sym} -300 100 0 0 {name=p6 lab=INN}
C {ipin.sym} -300 120 0 0 {name=p7 lab=REFP}
C {ipin.sym} -300 140 0 0 {name=p8 lab=REFN}
C {ipin.sym} -300 160 0 0 {name=p9 lab=P1}
C {ipin.sym} -300 200 0 0 {name=p11 lab=P1D}
C {ipin.sym} -300 220 0 0 {name=p12 lab=P1DB}
C {ipin.sym} -300 240 0 0 {name=p13 lab=P2}
C {ipin.sym} -300 260 0 0 {name=p14 lab=P2B}
C {ipin.sym} -300 280 0 0 {name=p15 lab=P2D}
C {ipin.sym} -300 320 0 0 {name=p17 lab=YPB}
C {ipin.sym} -300 340 0 0 {name=p18 lab=YP}
C {ipin.sym} -300 360 0 0 {name=p19 lab=YNB}
C {ipin.sym} -300 380 0 0 {name=p20 lab=YN}
C {ipin.sym} -300 400 0 0 {name=p21 lab=RST}
C {ipin.sym} -300 420 0 0 {name=p22 lab=RSTB}
C {opin.sym} -300 440 0 0 {name=p23 lab=OUTP}
C {opin.sym} -300 460 0 0 {name=p24 lab=OUTN}
T {----------------------------------------
Opamp and wire loads
----------------------------------------} 0 80 0 0 0.3 0.3 {}
C {ilosa_ota2.sym} 0 200 0 0 {name=xamp }
C {lab_pin.sym} -80 140 0 0 {name=l1 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -80 150 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 160 0 0 {name=l3 sig_type=std_logic lab=IB}
C {lab_pin.sym} -80 170 0 0 {name=l4 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} -80 180 0 0 {name=l5 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} -80 190 0 0 {name=l6 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -80 200 0 0 {name=l7 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -80 210 0 0 {name=l8 sig_type=std_logic lab=CMFB}
C {lab_pin.sym} -80 220 0 0 {name=l9 sig_type=std_logic lab=CMREF}
T {IB 10 uA, GBW aimed at 45 MHz slow} 40 280 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 300 200 0 0 {name=CWSUMP model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 300 170 0 0 {name=l10 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 300 230 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {estimated route load} 340 240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 600 200 0 0 {name=CWSUMN model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=l12 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 600 230 0 0 {name=l13 sig_type=std_logic lab=VSS}
T {estimated route load} 640 240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 900 200 0 0 {name=CWOUTP model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 900 170 0 0 {name=l14 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 900 230 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {estimated route load} 940 240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 200 0 0 {name=CWOUTN model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=l16 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1200 230 0 0 {name=l17 sig_type=std_logic lab=VSS}
T {estimated route load} 1240 240 0 0 0.15 0.15 {}
T {----------------------------------------
Side P: integrating capacitor and reset
----------------------------------------} 0 480 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CIP[15:0] model=cap_cmim w=25.767u l=25.767u m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l18 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 0 630 0 0 {name=l19 sig_type=std_logic lab=OUTP}
T {Ci2 16 units of 1 pF, x2 += 3/8 x1} 40 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=MRNP l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l66 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} -20 1200 0 0 {name=l67 sig_type=std_logic lab=RST}
C {lab_pin.sym} 20 1230 0 0 {name=l68 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 20 1200 0 0 {name=l69 sig_type=std_logic lab=VSS}
T {reset, speed not critical} 40 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1200 0 0 {name=MRPP l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1230 0 0 {name=l70 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 280 1200 0 0 {name=l71 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 320 1170 0 0 {name=l72 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 320 1200 0 0 {name=l73 sig_type=std_logic lab=VDDA}
T {reset, passes the upper output swing} 340 1240 0 0 0.15 0.15 {}
T {----------------------------------------
Side P: top plate switches
----------------------------------------} 0 1480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1600 0 0 {name=MTVP l=0.45u w=30u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l74 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} -20 1600 0 0 {name=l75 sig_type=std_logic lab=P1}
C {lab_pin.sym} 20 1630 0 0 {name=l76 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 20 1600 0 0 {name=l77 sig_type=std_logic lab=VSS}
T {opens first, sets the sampled charge; with the input switches it band-limits ota1 noise} 40 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1600 0 0 {name=MTSP l=0.45u w=90u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1570 0 0 {name=l78 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 280 1600 0 0 {name=l79 sig_type=std_logic lab=P2}
C {lab_pin.sym} 320 1630 0 0 {name=l80 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 320 1600 0 0 {name=l81 sig_type=std_logic lab=VSS}
T {in the settling path, Ron*C below 1 ns} 340 1640 0 0 0.15 0.15 {}
T {----------------------------------------
Side P: input half of Cs2
----------------------------------------} 0 1880 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 2000 0 0 {name=CSP[2:0] model=cap_cmim w=25.767u l=25.767u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1970 0 0 {name=l82 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 0 2030 0 0 {name=l83 sig_type=std_logic lab=BSP}
T {Cs2 input half, three 1 pF units; six sample x1, so kT/C sets 6 pF} 40 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2200 0 0 {name=MINSP l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2170 0 0 {name=l102 sig_type=std_logic lab=BSP}
C {lab_pin.sym} 580 2200 0 0 {name=l103 sig_type=std_logic lab=P1D}
C {lab_pin.sym} 620 2230 0 0 {name=l104 sig_type=std_logic lab=INP}
C {lab_pin.sym} 620 2200 0 0 {name=l105 sig_type=std_logic lab=VSS}
T {input sampling, Ron*C about 3 ns, below ota1 bandwidth to cut its sampled noise} 640 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 2200 0 0 {name=MIPSP l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2230 0 0 {name=l106 sig_type=std_logic lab=BSP}
C {lab_pin.sym} 880 2200 0 0 {name=l107 sig_type=std_logic lab=P1DB}
C {lab_pin.sym} 920 2170 0 0 {name=l108 sig_type=std_logic lab=INP}
C {lab_pin.sym} 920 2200 0 0 {name=l109 sig_type=std_logic lab=VDDA}
T {twice the NMOS for a flat Ron} 940 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2200 0 0 {name=MCWSP l=0.45u w=15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2170 0 0 {name=l110 sig_type=std_logic lab=BSP}
C {lab_pin.sym} 1180 2200 0 0 {name=l111 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 1220 2230 0 0 {name=l112 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1220 2200 0 0 {name=l113 sig_type=std_logic lab=VSS}
T {plate to VCM in phi2} 1240 2240 0 0 0.15 0.15 {}
T {----------------------------------------
Side P: reference half of Cs2
----------------------------------------} 0 2480 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 2600 0 0 {name=CBP[2:0] model=cap_cmim w=25.767u l=25.767u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2570 0 0 {name=l114 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 0 2630 0 0 {name=l115 sig_type=std_logic lab=BBP}
T {Cs2 reference half, three 1 pF units: x1 in phi1, VREFP or VREFN in phi2} 40 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 2600 0 0 {name=MINBP l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2570 0 0 {name=l124 sig_type=std_logic lab=BBP}
C {lab_pin.sym} 1480 2600 0 0 {name=l125 sig_type=std_logic lab=P1D}
C {lab_pin.sym} 1520 2630 0 0 {name=l126 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1520 2600 0 0 {name=l127 sig_type=std_logic lab=VSS}
T {x1 sampling, as MINSP} 1540 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 2600 0 0 {name=MIPBP l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2630 0 0 {name=l400 sig_type=std_logic lab=BBP}
C {lab_pin.sym} 880 2600 0 0 {name=l401 sig_type=std_logic lab=P1DB}
C {lab_pin.sym} 920 2570 0 0 {name=l402 sig_type=std_logic lab=INP}
C {lab_pin.sym} 920 2600 0 0 {name=l403 sig_type=std_logic lab=VDDA}
T {as MIPSP} 940 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 2600 0 0 {name=MRFBP l=0.45u w=45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2630 0 0 {name=l128 sig_type=std_logic lab=BBP}
C {lab_pin.sym} 1780 2600 0 0 {name=l129 sig_type=std_logic lab=YPB}
C {lab_pin.sym} 1820 2570 0 0 {name=l130 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 1820 2600 0 0 {name=l131 sig_type=std_logic lab=VDDA}
T {to VREFP, sized for Ron*C below 1 ns} 1840 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2600 0 0 {name=MRNBP l=0.45u w=15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2570 0 0 {name=l132 sig_type=std_logic lab=BBP}
C {lab_pin.sym} 2080 2600 0 0 {name=l133 sig_type=std_logic lab=YN}
C {lab_pin.sym} 2120 2630 0 0 {name=l134 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 2120 2600 0 0 {name=l135 sig_type=std_logic lab=VSS}
T {to VREFN, full gate drive} 2140 2640 0 0 0.15 0.15 {}
T {----------------------------------------
Side P: switched-capacitor CMFB
----------------------------------------} 0 2880 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 3000 0 0 {name=CFP model=cap_cmim w=18.151u l=18.151u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2970 0 0 {name=l136 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 0 3030 0 0 {name=l137 sig_type=std_logic lab=CMFB}
T {sense capacitor, small load on the output} 40 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 3000 0 0 {name=CSP model=cap_cmim w=12.804u l=12.804u m=1 spiceprefix=X}
C {lab_pin.sym} 300 2970 0 0 {name=l138 sig_type=std_logic lab=CAP}
C {lab_pin.sym} 300 3030 0 0 {name=l139 sig_type=std_logic lab=CBP}
T {half of CF, refresh step stays small} 340 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 3000 0 0 {name=MCANP l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2970 0 0 {name=l140 sig_type=std_logic lab=CAP}
C {lab_pin.sym} 580 3000 0 0 {name=l141 sig_type=std_logic lab=P2}
C {lab_pin.sym} 620 3030 0 0 {name=l142 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 620 3000 0 0 {name=l143 sig_type=std_logic lab=VSS}
T {minimum useful, tiny capacitor} 640 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 3000 0 0 {name=MCAPP l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 3030 0 0 {name=l144 sig_type=std_logic lab=CAP}
C {lab_pin.sym} 880 3000 0 0 {name=l145 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 920 2970 0 0 {name=l146 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 920 3000 0 0 {name=l147 sig_type=std_logic lab=VDDA}
T {passes the upper output swing} 940 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 3000 0 0 {name=MCAVP l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2970 0 0 {name=l148 sig_type=std_logic lab=CAP}
C {lab_pin.sym} 1180 3000 0 0 {name=l149 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1220 3030 0 0 {name=l150 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1220 3000 0 0 {name=l151 sig_type=std_logic lab=VSS}
T {tiny capacitor} 1240 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 3000 0 0 {name=MCBNP l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2970 0 0 {name=l152 sig_type=std_logic lab=CBP}
C {lab_pin.sym} 1480 3000 0 0 {name=l153 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1520 3030 0 0 {name=l154 sig_type=std_logic lab=CMFB}
C {lab_pin.sym} 1520 3000 0 0 {name=l155 sig_type=std_logic lab=VSS}
T {node near 0.8 V, NMOS suffices} 1540 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 3000 0 0 {name=MCBRP l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2970 0 0 {name=l156 sig_type=std_logic lab=CBP}
C {lab_pin.sym} 1780 3000 0 0 {name=l157 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1820 3030 0 0 {name=l158 sig_type=std_logic lab=CMREF}
C {lab_pin.sym} 1820 3000 0 0 {name=l159 sig_type=std_logic lab=VSS}
T {tiny capacitor} 1840 3040 0 0 0.15 0.15 {}
T {----------------------------------------
Side N: integrating capacitor and reset
----------------------------------------} 0 3280 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 3400 0 0 {name=CIN[15:0] model=cap_cmim w=25.767u l=25.767u m=1 spiceprefix=X}
C {lab_pin.sym} 0 3370 0 0 {name=l160 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 0 3430 0 0 {name=l161 sig_type=std_logic lab=OUTN}
T {Ci2 16 units of 1 pF, x2 += 3/8 x1} 40 3440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4000 0 0 {name=MRNN l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3970 0 0 {name=l208 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} -20 4000 0 0 {name=l209 sig_type=std_logic lab=RST}
C {lab_pin.sym} 20 4030 0 0 {name=l210 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 20 4000 0 0 {name=l211 sig_type=std_logic lab=VSS}
T {reset, speed not critical} 40 4040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 4000 0 0 {name=MRPN l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 4030 0 0 {name=l212 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 280 4000 0 0 {name=l213 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 320 3970 0 0 {name=l214 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 320 4000 0 0 {name=l215 sig_type=std_logic lab=VDDA}
T {reset, passes the upper output swing} 340 4040 0 0 0.15 0.15 {}
T {----------------------------------------
Side N: top plate switches
----------------------------------------} 0 4280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4400 0 0 {name=MTVN l=0.45u w=30u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4370 0 0 {name=l216 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} -20 4400 0 0 {name=l217 sig_type=std_logic lab=P1}
C {lab_pin.sym} 20 4430 0 0 {name=l218 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 20 4400 0 0 {name=l219 sig_type=std_logic lab=VSS}
T {opens first, sets the sampled charge; with the input switches it band-limits ota1 noise} 40 4440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 4400 0 0 {name=MTSN l=0.45u w=90u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 4370 0 0 {name=l220 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 280 4400 0 0 {name=l221 sig_type=std_logic lab=P2}
C {lab_pin.sym} 320 4430 0 0 {name=l222 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 320 4400 0 0 {name=l223 sig_type=std_logic lab=VSS}
T {in the settling path, Ron*C below 1 ns} 340 4440 0 0 0.15 0.15 {}
T {----------------------------------------
Side N: input half of Cs2
----------------------------------------} 0 4680 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 4800 0 0 {name=CSN[2:0] model=cap_cmim w=25.767u l=25.767u m=1 spiceprefix=X}
C {lab_pin.sym} 0 4770 0 0 {name=l224 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 0 4830 0 0 {name=l225 sig_type=std_logic lab=BSN}
T {Cs2 input half, three 1 pF units; six sample x1, so kT/C sets 6 pF} 40 4840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 5000 0 0 {name=MINSN l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 4970 0 0 {name=l244 sig_type=std_logic lab=BSN}
C {lab_pin.sym} 580 5000 0 0 {name=l245 sig_type=std_logic lab=P1D}
C {lab_pin.sym} 620 5030 0 0 {name=l246 sig_type=std_logic lab=INN}
C {lab_pin.sym} 620 5000 0 0 {name=l247 sig_type=std_logic lab=VSS}
T {input sampling, Ron*C about 3 ns, below ota1 bandwidth to cut its sampled noise} 640 5040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 5000 0 0 {name=MIPSN l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 5030 0 0 {name=l248 sig_type=std_logic lab=BSN}
C {lab_pin.sym} 880 5000 0 0 {name=l249 sig_type=std_logic lab=P1DB}
C {lab_pin.sym} 920 4970 0 0 {name=l250 sig_type=std_logic lab=INN}
C {lab_pin.sym} 920 5000 0 0 {name=l251 sig_type=std_logic lab=VDDA}
T {twice the NMOS for a flat Ron} 940 5040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 5000 0 0 {name=MCWSN l=0.45u w=15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 4970 0 0 {name=l252 sig_type=std_logic lab=BSN}
C {lab_pin.sym} 1180 5000 0 0 {name=l253 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 1220 5030 0 0 {name=l254 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1220 5000 0 0 {name=l255 sig_type=std_logic lab=VSS}
T {plate to VCM in phi2} 1240 5040 0 0 0.15 0.15 {}
T {----------------------------------------
Side N: reference half of Cs2
----------------------------------------} 0 5280 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 5400 0 0 {name=CBN[2:0] model=cap_cmim w=25.767u l=25.767u m=1 spiceprefix=X}
C {lab_pin.sym} 0 5370 0 0 {name=l256 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 0 5430 0 0 {name=l257 sig_type=std_logic lab=BBN}
T {Cs2 reference half, three 1 pF units: x1 in phi1, VREFP or VREFN in phi2} 40 5440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 5400 0 0 {name=MINBN l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 5370 0 0 {name=l266 sig_type=std_logic lab=BBN}
C {lab_pin.sym} 1480 5400 0 0 {name=l267 sig_type=std_logic lab=P1D}
C {lab_pin.sym} 1520 5430 0 0 {name=l268 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1520 5400 0 0 {name=l269 sig_type=std_logic lab=VSS}
T {x1 sampling, as MINSN} 1540 5440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 5400 0 0 {name=MIPBN l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 5430 0 0 {name=l410 sig_type=std_logic lab=BBN}
C {lab_pin.sym} 880 5400 0 0 {name=l411 sig_type=std_logic lab=P1DB}
C {lab_pin.sym} 920 5370 0 0 {name=l412 sig_type=std_logic lab=INN}
C {lab_pin.sym} 920 5400 0 0 {name=l413 sig_type=std_logic lab=VDDA}
T {as MIPSN} 940 5440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 5400 0 0 {name=MRFBN l=0.45u w=45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 5430 0 0 {name=l270 sig_type=std_logic lab=BBN}
C {lab_pin.sym} 1780 5400 0 0 {name=l271 sig_type=std_logic lab=YNB}
C {lab_pin.sym} 1820 5370 0 0 {name=l272 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 1820 5400 0 0 {name=l273 sig_type=std_logic lab=VDDA}
T {to VREFP, sized for Ron*C below 1 ns} 1840 5440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 5400 0 0 {name=MRNBN l=0.45u w=15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 5370 0 0 {name=l274 sig_type=std_logic lab=BBN}
C {lab_pin.sym} 2080 5400 0 0 {name=l275 sig_type=std_logic lab=YP}
C {lab_pin.sym} 2120 5430 0 0 {name=l276 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 2120 5400 0 0 {name=l277 sig_type=std_logic lab=VSS}
T {to VREFN, full gate drive} 2140 5440 0 0 0.15 0.15 {}
T {----------------------------------------
Side N: switched-capacitor CMFB
----------------------------------------} 0 5680 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 5800 0 0 {name=CFN model=cap_cmim w=18.151u l=18.151u m=1 spiceprefix=X}
C {lab_pin.sym} 0 5770 0 0 {name=l278 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 0 5830 0 0 {name=l279 sig_type=std_logic lab=CMFB}
T {sense capacitor, small load on the output} 40 5840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 5800 0 0 {name=CSN model=cap_cmim w=12.804u l=12.804u m=1 spiceprefix=X}
C {lab_pin.sym} 300 5770 0 0 {name=l280 sig_type=std_logic lab=CAN}
C {lab_pin.sym} 300 5830 0 0 {name=l281 sig_type=std_logic lab=CBN}
T {half of CF, refresh step stays small} 340 5840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 5800 0 0 {name=MCANN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 5770 0 0 {name=l282 sig_type=std_logic lab=CAN}
C {lab_pin.sym} 580 5800 0 0 {name=l283 sig_type=std_logic lab=P2}
C {lab_pin.sym} 620 5830 0 0 {name=l284 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 620 5800 0 0 {name=l285 sig_type=std_logic lab=VSS}
T {minimum useful, tiny capacitor} 640 5840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 5800 0 0 {name=MCAPN l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 5830 0 0 {name=l286 sig_type=std_logic lab=CAN}
C {lab_pin.sym} 880 5800 0 0 {name=l287 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 920 5770 0 0 {name=l288 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 920 5800 0 0 {name=l289 sig_type=std_logic lab=VDDA}
T {passes the upper output swing} 940 5840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 5800 0 0 {name=MCAVN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 5770 0 0 {name=l290 sig_type=std_logic lab=CAN}
C {lab_pin.sym} 1180 5800 0 0 {name=l291 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1220 5830 0 0 {name=l292 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1220 5800 0 0 {name=l293 sig_type=std_logic lab=VSS}
T {tiny capacitor} 1240 5840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 5800 0 0 {name=MCBNN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 5770 0 0 {name=l294 sig_type=std_logic lab=CBN}
C {lab_pin.sym} 1480 5800 0 0 {name=l295 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1520 5830 0 0 {name=l296 sig_type=std_logic lab=CMFB}
C {lab_pin.sym} 1520 5800 0 0 {name=l297 sig_type=std_logic lab=VSS}
T {node near 0.8 V, NMOS suffices} 1540 5840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 5800 0 0 {name=MCBRN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 5770 0 0 {name=l298 sig_type=std_logic lab=CBN}
C {lab_pin.sym} 1780 5800 0 0 {name=l299 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1820 5830 0 0 {name=l300 sig_type=std_logic lab=CMREF}
C {lab_pin.sym} 1820 5800 0 0 {name=l301 sig_type=std_logic lab=VSS}
T {tiny capacitor} 1840 5840 0 0 0.15 0.15 {}
