v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ilosa_int1.sch  Integrator 1, input and one-bit DAC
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
Opamp
----------------------------------------} 0 80 0 0 0.3 0.3 {}
C {ilosa_ota1.sym} 0 200 0 0 {name=xamp }
C {lab_pin.sym} -80 140 0 0 {name=l1 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -80 150 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 160 0 0 {name=l3 sig_type=std_logic lab=IB}
C {lab_pin.sym} -80 170 0 0 {name=l4 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} -80 180 0 0 {name=l5 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} -80 190 0 0 {name=l6 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -80 200 0 0 {name=l7 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -80 210 0 0 {name=l8 sig_type=std_logic lab=CMFB}
C {lab_pin.sym} -80 220 0 0 {name=l9 sig_type=std_logic lab=CMREF}
T {Cc 12 pF} 40 280 0 0 0.15 0.15 {}
T {----------------------------------------
Side P: integrating capacitor and reset
----------------------------------------} 0 480 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CIP1 model=cap_cmim w=36.46u l=36.46u m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l18 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 0 630 0 0 {name=l19 sig_type=std_logic lab=OUTP}
T {Ci1 ten 2 pF units, the same unit as Cs1} 40 640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 600 0 0 {name=CIP2 model=cap_cmim w=36.46u l=36.46u m=1 spiceprefix=X}
C {lab_pin.sym} 300 570 0 0 {name=l20 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 300 630 0 0 {name=l21 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 600 600 0 0 {name=CIP3 model=cap_cmim w=36.46u l=36.46u m=1 spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l22 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 600 630 0 0 {name=l23 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 900 600 0 0 {name=CIP4 model=cap_cmim w=36.46u l=36.46u m=1 spiceprefix=X}
C {lab_pin.sym} 900 570 0 0 {name=l24 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 900 630 0 0 {name=l25 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=CIP5 model=cap_cmim w=36.46u l=36.46u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l26 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 1200 630 0 0 {name=l27 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 0 760 0 0 {name=CIP6 model=cap_cmim w=36.46u l=36.46u m=1 spiceprefix=X}
C {lab_pin.sym} 0 730 0 0 {name=l154 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 0 790 0 0 {name=l155 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 300 760 0 0 {name=CIP7 model=cap_cmim w=36.46u l=36.46u m=1 spiceprefix=X}
C {lab_pin.sym} 300 730 0 0 {name=l156 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 300 790 0 0 {name=l157 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 600 760 0 0 {name=CIP8 model=cap_cmim w=36.46u l=36.46u m=1 spiceprefix=X}
C {lab_pin.sym} 600 730 0 0 {name=l158 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 600 790 0 0 {name=l159 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 900 760 0 0 {name=CIP9 model=cap_cmim w=36.46u l=36.46u m=1 spiceprefix=X}
C {lab_pin.sym} 900 730 0 0 {name=l160 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 900 790 0 0 {name=l161 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 1200 760 0 0 {name=CIP10 model=cap_cmim w=36.46u l=36.46u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 730 0 0 {name=l162 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 1200 790 0 0 {name=l163 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 600 0 0 {name=MRNP l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l28 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 1480 600 0 0 {name=l29 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1520 630 0 0 {name=l30 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1520 600 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {reset, speed not critical} 1540 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 600 0 0 {name=MRPP l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 630 0 0 {name=l32 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 1780 600 0 0 {name=l33 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1820 570 0 0 {name=l34 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1820 600 0 0 {name=l35 sig_type=std_logic lab=VDDA}
T {reset, passes the upper output swing} 1840 640 0 0 0.15 0.15 {}
T {----------------------------------------
Side P: top plate switches
----------------------------------------} 0 880 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MTVP l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l36 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} -20 1000 0 0 {name=l37 sig_type=std_logic lab=P1}
C {lab_pin.sym} 20 1030 0 0 {name=l38 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 20 1000 0 0 {name=l39 sig_type=std_logic lab=VSS}
T {opens first, sets the sampled charge} 40 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1000 0 0 {name=MTSP l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 0 {name=l40 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 280 1000 0 0 {name=l41 sig_type=std_logic lab=P2}
C {lab_pin.sym} 320 1030 0 0 {name=l42 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 320 1000 0 0 {name=l43 sig_type=std_logic lab=VSS}
T {in the settling path, Ron*C below 1 ns} 340 1040 0 0 0.15 0.15 {}
T {----------------------------------------
Side P: sampling and DAC capacitor
----------------------------------------} 0 1280 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1400 0 0 {name=CSP1 model=cap_cmim w=36.46u l=36.46u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1370 0 0 {name=l44 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 0 1430 0 0 {name=l45 sig_type=std_logic lab=BSP}
C {sg13g2_pr/cap_cmim.sym} 0 1560 0 0 {name=CSP2 model=cap_cmim w=36.46u l=36.46u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1530 0 0 {name=l164 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 0 1590 0 0 {name=l165 sig_type=std_logic lab=BSP}
T {Cs1 two 2 pF units, kT/C sets the noise floor} 40 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1400 0 0 {name=MINSP l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1370 0 0 {name=l46 sig_type=std_logic lab=BSP}
C {lab_pin.sym} 280 1400 0 0 {name=l47 sig_type=std_logic lab=P1D}
C {lab_pin.sym} 320 1430 0 0 {name=l48 sig_type=std_logic lab=INP}
C {lab_pin.sym} 320 1400 0 0 {name=l49 sig_type=std_logic lab=VSS}
T {input sampling, Ron*C about 1 ns} 340 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1400 0 0 {name=MIPSP l=0.45u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1430 0 0 {name=l50 sig_type=std_logic lab=BSP}
C {lab_pin.sym} 580 1400 0 0 {name=l51 sig_type=std_logic lab=P1DB}
C {lab_pin.sym} 620 1370 0 0 {name=l52 sig_type=std_logic lab=INP}
C {lab_pin.sym} 620 1400 0 0 {name=l53 sig_type=std_logic lab=VDDA}
T {twice the NMOS for a flat Ron} 640 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1400 0 0 {name=MRFSP l=0.45u w=60u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1430 0 0 {name=l54 sig_type=std_logic lab=BSP}
C {lab_pin.sym} 880 1400 0 0 {name=l55 sig_type=std_logic lab=YPB}
C {lab_pin.sym} 920 1370 0 0 {name=l56 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 920 1400 0 0 {name=l57 sig_type=std_logic lab=VDDA}
T {to VREFP, sized for Ron*C below 1 ns} 940 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1400 0 0 {name=MRNSP l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 0 {name=l58 sig_type=std_logic lab=BSP}
C {lab_pin.sym} 1180 1400 0 0 {name=l59 sig_type=std_logic lab=YN}
C {lab_pin.sym} 1220 1430 0 0 {name=l60 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 1220 1400 0 0 {name=l61 sig_type=std_logic lab=VSS}
T {to VREFN, full gate drive} 1240 1440 0 0 0.15 0.15 {}
T {----------------------------------------
Side P: switched-capacitor CMFB
----------------------------------------} 0 1680 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1800 0 0 {name=CFP model=cap_cmim w=18.151u l=18.151u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1770 0 0 {name=l62 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 0 1830 0 0 {name=l63 sig_type=std_logic lab=CMFB}
T {sense capacitor, small load on the output} 40 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 1800 0 0 {name=CSP model=cap_cmim w=12.804u l=12.804u m=1 spiceprefix=X}
C {lab_pin.sym} 300 1770 0 0 {name=l64 sig_type=std_logic lab=CAP}
C {lab_pin.sym} 300 1830 0 0 {name=l65 sig_type=std_logic lab=CBP}
T {half of CF, refresh step stays small} 340 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1800 0 0 {name=MCANP l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1770 0 0 {name=l66 sig_type=std_logic lab=CAP}
C {lab_pin.sym} 580 1800 0 0 {name=l67 sig_type=std_logic lab=P2}
C {lab_pin.sym} 620 1830 0 0 {name=l68 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 620 1800 0 0 {name=l69 sig_type=std_logic lab=VSS}
T {minimum useful, tiny capacitor} 640 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1800 0 0 {name=MCAPP l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1830 0 0 {name=l70 sig_type=std_logic lab=CAP}
C {lab_pin.sym} 880 1800 0 0 {name=l71 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 920 1770 0 0 {name=l72 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 920 1800 0 0 {name=l73 sig_type=std_logic lab=VDDA}
T {passes the upper output swing} 940 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1800 0 0 {name=MCAVP l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 0 {name=l74 sig_type=std_logic lab=CAP}
C {lab_pin.sym} 1180 1800 0 0 {name=l75 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1220 1830 0 0 {name=l76 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1220 1800 0 0 {name=l77 sig_type=std_logic lab=VSS}
T {tiny capacitor} 1240 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1800 0 0 {name=MCBNP l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1770 0 0 {name=l78 sig_type=std_logic lab=CBP}
C {lab_pin.sym} 1480 1800 0 0 {name=l79 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1520 1830 0 0 {name=l80 sig_type=std_logic lab=CMFB}
C {lab_pin.sym} 1520 1800 0 0 {name=l81 sig_type=std_logic lab=VSS}
T {node near 0.8 V, NMOS suffices} 1540 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1800 0 0 {name=MCBRP l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1770 0 0 {name=l82 sig_type=std_logic lab=CBP}
C {lab_pin.sym} 1780 1800 0 0 {name=l83 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1820 1830 0 0 {name=l84 sig_type=std_logic lab=CMREF}
C {lab_pin.sym} 1820 1800 0 0 {name=l85 sig_type=std_logic lab=VSS}
T {tiny capacitor} 1840 1840 0 0 0.15 0.15 {}
T {----------------------------------------
Side N: integrating capacitor and reset
----------------------------------------} 0 2080 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 2200 0 0 {name=CIN1 model=cap_cmim w=36.46u l=36.46u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2170 0 0 {name=l86 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 0 2230 0 0 {name=l87 sig_type=std_logic lab=OUTN}
T {Ci1 ten 2 pF units, the same unit as Cs1} 40 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 2200 0 0 {name=CIN2 model=cap_cmim w=36.46u l=36.46u m=1 spiceprefix=X}
C {lab_pin.sym} 300 2170 0 0 {name=l88 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 300 2230 0 0 {name=l89 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 600 2200 0 0 {name=CIN3 model=cap_cmim w=36.46u l=36.46u m=1 spiceprefix=X}
C {lab_pin.sym} 600 2170 0 0 {name=l90 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 600 2230 0 0 {name=l91 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 900 2200 0 0 {name=CIN4 model=cap_cmim w=36.46u l=36.46u m=1 spiceprefix=X}
C {lab_pin.sym} 900 2170 0 0 {name=l92 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 900 2230 0 0 {name=l93 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 1200 2200 0 0 {name=CIN5 model=cap_cmim w=36.46u l=36.46u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 2170 0 0 {name=l94 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1200 2230 0 0 {name=l95 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 0 2360 0 0 {name=CIN6 model=cap_cmim w=36.46u l=36.46u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2330 0 0 {name=l166 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 0 2390 0 0 {name=l167 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 300 2360 0 0 {name=CIN7 model=cap_cmim w=36.46u l=36.46u m=1 spiceprefix=X}
C {lab_pin.sym} 300 2330 0 0 {name=l168 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 300 2390 0 0 {name=l169 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 600 2360 0 0 {name=CIN8 model=cap_cmim w=36.46u l=36.46u m=1 spiceprefix=X}
C {lab_pin.sym} 600 2330 0 0 {name=l170 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 600 2390 0 0 {name=l171 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 900 2360 0 0 {name=CIN9 model=cap_cmim w=36.46u l=36.46u m=1 spiceprefix=X}
C {lab_pin.sym} 900 2330 0 0 {name=l172 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 900 2390 0 0 {name=l173 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 1200 2360 0 0 {name=CIN10 model=cap_cmim w=36.46u l=36.46u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 2330 0 0 {name=l174 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1200 2390 0 0 {name=l175 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 2200 0 0 {name=MRNN l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2170 0 0 {name=l96 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1480 2200 0 0 {name=l97 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1520 2230 0 0 {name=l98 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1520 2200 0 0 {name=l99 sig_type=std_logic lab=VSS}
T {reset, speed not critical} 1540 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 2200 0 0 {name=MRPN l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2230 0 0 {name=l100 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1780 2200 0 0 {name=l101 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1820 2170 0 0 {name=l102 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1820 2200 0 0 {name=l103 sig_type=std_logic lab=VDDA}
T {reset, passes the upper output swing} 1840 2240 0 0 0.15 0.15 {}
T {----------------------------------------
Side N: top plate switches
----------------------------------------} 0 2480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2600 0 0 {name=MTVN l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 0 {name=l104 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} -20 2600 0 0 {name=l105 sig_type=std_logic lab=P1}
C {lab_pin.sym} 20 2630 0 0 {name=l106 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 20 2600 0 0 {name=l107 sig_type=std_logic lab=VSS}
T {opens first, sets the sampled charge} 40 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 2600 0 0 {name=MTSN l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2570 0 0 {name=l108 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 280 2600 0 0 {name=l109 sig_type=std_logic lab=P2}
C {lab_pin.sym} 320 2630 0 0 {name=l110 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 320 2600 0 0 {name=l111 sig_type=std_logic lab=VSS}
T {in the settling path, Ron*C below 1 ns} 340 2640 0 0 0.15 0.15 {}
T {----------------------------------------
Side N: sampling and DAC capacitor
----------------------------------------} 0 2880 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 3000 0 0 {name=CSN1 model=cap_cmim w=36.46u l=36.46u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2970 0 0 {name=l112 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 0 3030 0 0 {name=l113 sig_type=std_logic lab=BSN}
C {sg13g2_pr/cap_cmim.sym} 0 3160 0 0 {name=CSN2 model=cap_cmim w=36.46u l=36.46u m=1 spiceprefix=X}
C {lab_pin.sym} 0 3130 0 0 {name=l176 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 0 3190 0 0 {name=l177 sig_type=std_logic lab=BSN}
T {Cs1 two 2 pF units, kT/C sets the noise floor} 40 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 3000 0 0 {name=MINSN l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2970 0 0 {name=l114 sig_type=std_logic lab=BSN}
C {lab_pin.sym} 280 3000 0 0 {name=l115 sig_type=std_logic lab=P1D}
C {lab_pin.sym} 320 3030 0 0 {name=l116 sig_type=std_logic lab=INN}
C {lab_pin.sym} 320 3000 0 0 {name=l117 sig_type=std_logic lab=VSS}
T {input sampling, Ron*C about 1 ns} 340 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 3000 0 0 {name=MIPSN l=0.45u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3030 0 0 {name=l118 sig_type=std_logic lab=BSN}
C {lab_pin.sym} 580 3000 0 0 {name=l119 sig_type=std_logic lab=P1DB}
C {lab_pin.sym} 620 2970 0 0 {name=l120 sig_type=std_logic lab=INN}
C {lab_pin.sym} 620 3000 0 0 {name=l121 sig_type=std_logic lab=VDDA}
T {twice the NMOS for a flat Ron} 640 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 3000 0 0 {name=MRFSN l=0.45u w=60u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 3030 0 0 {name=l122 sig_type=std_logic lab=BSN}
C {lab_pin.sym} 880 3000 0 0 {name=l123 sig_type=std_logic lab=YNB}
C {lab_pin.sym} 920 2970 0 0 {name=l124 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 920 3000 0 0 {name=l125 sig_type=std_logic lab=VDDA}
T {to VREFP, sized for Ron*C below 1 ns} 940 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 3000 0 0 {name=MRNSN l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2970 0 0 {name=l126 sig_type=std_logic lab=BSN}
C {lab_pin.sym} 1180 3000 0 0 {name=l127 sig_type=std_logic lab=YP}
C {lab_pin.sym} 1220 3030 0 0 {name=l128 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 1220 3000 0 0 {name=l129 sig_type=std_logic lab=VSS}
T {to VREFN, full gate drive} 1240 3040 0 0 0.15 0.15 {}
T {----------------------------------------
Side N: switched-capacitor CMFB
----------------------------------------} 0 3280 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 3400 0 0 {name=CFN model=cap_cmim w=18.151u l=18.151u m=1 spiceprefix=X}
C {lab_pin.sym} 0 3370 0 0 {name=l130 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 0 3430 0 0 {name=l131 sig_type=std_logic lab=CMFB}
T {sense capacitor, small load on the output} 40 3440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 3400 0 0 {name=CSN model=cap_cmim w=12.804u l=12.804u m=1 spiceprefix=X}
C {lab_pin.sym} 300 3370 0 0 {name=l132 sig_type=std_logic lab=CAN}
C {lab_pin.sym} 300 3430 0 0 {name=l133 sig_type=std_logic lab=CBN}
T {half of CF, refresh step stays small} 340 3440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 3400 0 0 {name=MCANN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3370 0 0 {name=l134 sig_type=std_logic lab=CAN}
C {lab_pin.sym} 580 3400 0 0 {name=l135 sig_type=std_logic lab=P2}
C {lab_pin.sym} 620 3430 0 0 {name=l136 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 620 3400 0 0 {name=l137 sig_type=std_logic lab=VSS}
T {minimum useful, tiny capacitor} 640 3440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 3400 0 0 {name=MCAPN l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 3430 0 0 {name=l138 sig_type=std_logic lab=CAN}
C {lab_pin.sym} 880 3400 0 0 {name=l139 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 920 3370 0 0 {name=l140 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 920 3400 0 0 {name=l141 sig_type=std_logic lab=VDDA}
T {passes the upper output swing} 940 3440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 3400 0 0 {name=MCAVN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3370 0 0 {name=l142 sig_type=std_logic lab=CAN}
C {lab_pin.sym} 1180 3400 0 0 {name=l143 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1220 3430 0 0 {name=l144 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1220 3400 0 0 {name=l145 sig_type=std_logic lab=VSS}
T {tiny capacitor} 1240 3440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 3400 0 0 {name=MCBNN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3370 0 0 {name=l146 sig_type=std_logic lab=CBN}
C {lab_pin.sym} 1480 3400 0 0 {name=l147 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1520 3430 0 0 {name=l148 sig_type=std_logic lab=CMFB}
C {lab_pin.sym} 1520 3400 0 0 {name=l149 sig_type=std_logic lab=VSS}
T {node near 0.8 V, NMOS suffices} 1540 3440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 3400 0 0 {name=MCBRN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 3370 0 0 {name=l150 sig_type=std_logic lab=CBN}
C {lab_pin.sym} 1780 3400 0 0 {name=l151 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1820 3430 0 0 {name=l152 sig_type=std_logic lab=CMREF}
C {lab_pin.sym} 1820 3400 0 0 {name=l153 sig_type=std_logic lab=VSS}
T {tiny capacitor} 1840 3440 0 0 0.15 0.15 {}
