v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ilosa_int4.sch  Integrator 4, x3 input and DAC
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
C {ipin.sym} -300 320 0 0 {name=p17 lab=TPB0}
C {ipin.sym} -300 340 0 0 {name=p18 lab=TPB1}
C {ipin.sym} -300 360 0 0 {name=p19 lab=TPB2}
C {ipin.sym} -300 380 0 0 {name=p20 lab=TPB3}
C {ipin.sym} -300 400 0 0 {name=p21 lab=TPB4}
C {ipin.sym} -300 420 0 0 {name=p22 lab=TPB5}
C {ipin.sym} -300 440 0 0 {name=p23 lab=TPB6}
C {ipin.sym} -300 460 0 0 {name=p24 lab=TP0}
C {ipin.sym} -300 480 0 0 {name=p25 lab=TP1}
C {ipin.sym} -300 500 0 0 {name=p26 lab=TP2}
C {ipin.sym} -300 520 0 0 {name=p27 lab=TP3}
C {ipin.sym} -300 540 0 0 {name=p28 lab=TP4}
C {ipin.sym} -300 560 0 0 {name=p29 lab=TP5}
C {ipin.sym} -300 580 0 0 {name=p30 lab=TP6}
C {ipin.sym} -300 600 0 0 {name=p31 lab=TNB0}
C {ipin.sym} -300 620 0 0 {name=p32 lab=TNB1}
C {ipin.sym} -300 640 0 0 {name=p33 lab=TNB2}
C {ipin.sym} -300 660 0 0 {name=p34 lab=TNB3}
C {ipin.sym} -300 680 0 0 {name=p35 lab=TNB4}
C {ipin.sym} -300 700 0 0 {name=p36 lab=TNB5}
C {ipin.sym} -300 720 0 0 {name=p37 lab=TNB6}
C {ipin.sym} -300 740 0 0 {name=p38 lab=TN0}
C {ipin.sym} -300 760 0 0 {name=p39 lab=TN1}
C {ipin.sym} -300 780 0 0 {name=p40 lab=TN2}
C {ipin.sym} -300 800 0 0 {name=p41 lab=TN3}
C {ipin.sym} -300 820 0 0 {name=p42 lab=TN4}
C {ipin.sym} -300 840 0 0 {name=p43 lab=TN5}
C {ipin.sym} -300 860 0 0 {name=p44 lab=TN6}
C {ipin.sym} -300 880 0 0 {name=p45 lab=RST}
C {ipin.sym} -300 900 0 0 {name=p46 lab=RSTB}
C {opin.sym} -300 920 0 0 {name=p47 lab=OUTP}
C {opin.sym} -300 940 0 0 {name=p48 lab=OUTN}
T {----------------------------------------
Opamp and wire loads
----------------------------------------} 0 80 0 0 0.3 0.3 {}
C {ilosa_ota3.sym} 0 200 0 0 {name=xamp }
C {lab_pin.sym} -80 140 0 0 {name=l1 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -80 150 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 160 0 0 {name=l3 sig_type=std_logic lab=IB}
C {lab_pin.sym} -80 170 0 0 {name=l4 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} -80 180 0 0 {name=l5 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} -80 190 0 0 {name=l6 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -80 200 0 0 {name=l7 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -80 210 0 0 {name=l8 sig_type=std_logic lab=CMFB}
C {lab_pin.sym} -80 220 0 0 {name=l9 sig_type=std_logic lab=CMREF}
T {ota3 at IB 1.7 uA, about 0.16 mA} 40 280 0 0 0.15 0.15 {}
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
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CIP1 model=cap_cmim w=28.178u l=28.178u m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l18 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 0 630 0 0 {name=l19 sig_type=std_logic lab=OUTP}
T {Ci4 1.2 pF} 40 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 600 0 0 {name=MRNP l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l20 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 280 600 0 0 {name=l21 sig_type=std_logic lab=RST}
C {lab_pin.sym} 320 630 0 0 {name=l22 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 320 600 0 0 {name=l23 sig_type=std_logic lab=VSS}
T {reset, speed not critical} 340 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 600 0 0 {name=MRPP l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 630 0 0 {name=l24 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 580 600 0 0 {name=l25 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 620 570 0 0 {name=l26 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 620 600 0 0 {name=l27 sig_type=std_logic lab=VDDA}
T {reset, passes the upper output swing} 640 640 0 0 0.15 0.15 {}
T {----------------------------------------
Side P: top plate switches
----------------------------------------} 0 880 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MTVP l=0.45u w=24.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l28 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} -20 1000 0 0 {name=l29 sig_type=std_logic lab=P1}
C {lab_pin.sym} 20 1030 0 0 {name=l30 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 20 1000 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {opens first, sets the sampled charge} 40 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1000 0 0 {name=MTSP l=0.45u w=24.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 0 {name=l32 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 280 1000 0 0 {name=l33 sig_type=std_logic lab=P2}
C {lab_pin.sym} 320 1030 0 0 {name=l34 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 320 1000 0 0 {name=l35 sig_type=std_logic lab=VSS}
T {in the settling path, Ron*C below 1 ns} 340 1040 0 0 0.15 0.15 {}
T {----------------------------------------
Side P: x3 sampling capacitor
----------------------------------------} 0 1280 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1400 0 0 {name=CXP1 model=cap_cmim w=30.444u l=30.444u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1370 0 0 {name=l36 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 0 1430 0 0 {name=l37 sig_type=std_logic lab=BXP}
T {Cx3 1.4 pF, 7/6 of Ci4} 40 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1400 0 0 {name=MINXP l=0.45u w=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1370 0 0 {name=l38 sig_type=std_logic lab=BXP}
C {lab_pin.sym} 280 1400 0 0 {name=l39 sig_type=std_logic lab=P1D}
C {lab_pin.sym} 320 1430 0 0 {name=l40 sig_type=std_logic lab=INP}
C {lab_pin.sym} 320 1400 0 0 {name=l41 sig_type=std_logic lab=VSS}
T {input sampling, Ron*C about 1 ns} 340 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1400 0 0 {name=MIPXP l=0.45u w=14u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1430 0 0 {name=l42 sig_type=std_logic lab=BXP}
C {lab_pin.sym} 580 1400 0 0 {name=l43 sig_type=std_logic lab=P1DB}
C {lab_pin.sym} 620 1370 0 0 {name=l44 sig_type=std_logic lab=INP}
C {lab_pin.sym} 620 1400 0 0 {name=l45 sig_type=std_logic lab=VDDA}
T {twice the NMOS for a flat Ron} 640 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1400 0 0 {name=MCWXP l=0.45u w=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1370 0 0 {name=l46 sig_type=std_logic lab=BXP}
C {lab_pin.sym} 880 1400 0 0 {name=l47 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 920 1430 0 0 {name=l48 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 920 1400 0 0 {name=l49 sig_type=std_logic lab=VSS}
T {plate to VCM in phi2} 940 1440 0 0 0.15 0.15 {}
T {----------------------------------------
Side P: DAC element 0
----------------------------------------} 0 1680 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1800 0 0 {name=CD0P1 model=cap_cmim w=9.928u l=9.928u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1770 0 0 {name=l50 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 0 1830 0 0 {name=l51 sig_type=std_logic lab=BD0P}
T {149.4 fF, 1/8 of Ci4 with the perimeter term} 40 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1800 0 0 {name=MCVD0P l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1770 0 0 {name=l52 sig_type=std_logic lab=BD0P}
C {lab_pin.sym} 280 1800 0 0 {name=l53 sig_type=std_logic lab=P1D}
C {lab_pin.sym} 320 1830 0 0 {name=l54 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 320 1800 0 0 {name=l55 sig_type=std_logic lab=VSS}
T {plate to VCM in phi1} 340 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1800 0 0 {name=MRFD0P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1830 0 0 {name=l56 sig_type=std_logic lab=BD0P}
C {lab_pin.sym} 580 1800 0 0 {name=l57 sig_type=std_logic lab=TPB0}
C {lab_pin.sym} 620 1770 0 0 {name=l58 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 620 1800 0 0 {name=l59 sig_type=std_logic lab=VDDA}
T {to VREFP, sized for Ron*C below 1 ns} 640 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1800 0 0 {name=MRND0P l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1770 0 0 {name=l60 sig_type=std_logic lab=BD0P}
C {lab_pin.sym} 880 1800 0 0 {name=l61 sig_type=std_logic lab=TN0}
C {lab_pin.sym} 920 1830 0 0 {name=l62 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 920 1800 0 0 {name=l63 sig_type=std_logic lab=VSS}
T {to VREFN, full gate drive} 940 1840 0 0 0.15 0.15 {}
T {----------------------------------------
Side P: DAC element 1
----------------------------------------} 0 2080 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 2200 0 0 {name=CD1P1 model=cap_cmim w=9.928u l=9.928u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2170 0 0 {name=l64 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 0 2230 0 0 {name=l65 sig_type=std_logic lab=BD1P}
T {149.4 fF, 1/8 of Ci4 with the perimeter term} 40 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 2200 0 0 {name=MCVD1P l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2170 0 0 {name=l66 sig_type=std_logic lab=BD1P}
C {lab_pin.sym} 280 2200 0 0 {name=l67 sig_type=std_logic lab=P1D}
C {lab_pin.sym} 320 2230 0 0 {name=l68 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 320 2200 0 0 {name=l69 sig_type=std_logic lab=VSS}
T {plate to VCM in phi1} 340 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2200 0 0 {name=MRFD1P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2230 0 0 {name=l70 sig_type=std_logic lab=BD1P}
C {lab_pin.sym} 580 2200 0 0 {name=l71 sig_type=std_logic lab=TPB1}
C {lab_pin.sym} 620 2170 0 0 {name=l72 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 620 2200 0 0 {name=l73 sig_type=std_logic lab=VDDA}
T {to VREFP, sized for Ron*C below 1 ns} 640 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 2200 0 0 {name=MRND1P l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2170 0 0 {name=l74 sig_type=std_logic lab=BD1P}
C {lab_pin.sym} 880 2200 0 0 {name=l75 sig_type=std_logic lab=TN1}
C {lab_pin.sym} 920 2230 0 0 {name=l76 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 920 2200 0 0 {name=l77 sig_type=std_logic lab=VSS}
T {to VREFN, full gate drive} 940 2240 0 0 0.15 0.15 {}
T {----------------------------------------
Side P: DAC element 2
----------------------------------------} 0 2480 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 2600 0 0 {name=CD2P1 model=cap_cmim w=9.928u l=9.928u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2570 0 0 {name=l78 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 0 2630 0 0 {name=l79 sig_type=std_logic lab=BD2P}
T {149.4 fF, 1/8 of Ci4 with the perimeter term} 40 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 2600 0 0 {name=MCVD2P l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2570 0 0 {name=l80 sig_type=std_logic lab=BD2P}
C {lab_pin.sym} 280 2600 0 0 {name=l81 sig_type=std_logic lab=P1D}
C {lab_pin.sym} 320 2630 0 0 {name=l82 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 320 2600 0 0 {name=l83 sig_type=std_logic lab=VSS}
T {plate to VCM in phi1} 340 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2600 0 0 {name=MRFD2P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2630 0 0 {name=l84 sig_type=std_logic lab=BD2P}
C {lab_pin.sym} 580 2600 0 0 {name=l85 sig_type=std_logic lab=TPB2}
C {lab_pin.sym} 620 2570 0 0 {name=l86 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 620 2600 0 0 {name=l87 sig_type=std_logic lab=VDDA}
T {to VREFP, sized for Ron*C below 1 ns} 640 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 2600 0 0 {name=MRND2P l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2570 0 0 {name=l88 sig_type=std_logic lab=BD2P}
C {lab_pin.sym} 880 2600 0 0 {name=l89 sig_type=std_logic lab=TN2}
C {lab_pin.sym} 920 2630 0 0 {name=l90 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 920 2600 0 0 {name=l91 sig_type=std_logic lab=VSS}
T {to VREFN, full gate drive} 940 2640 0 0 0.15 0.15 {}
T {----------------------------------------
Side P: DAC element 3
----------------------------------------} 0 2880 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 3000 0 0 {name=CD3P1 model=cap_cmim w=9.928u l=9.928u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2970 0 0 {name=l92 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 0 3030 0 0 {name=l93 sig_type=std_logic lab=BD3P}
T {149.4 fF, 1/8 of Ci4 with the perimeter term} 40 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 3000 0 0 {name=MCVD3P l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2970 0 0 {name=l94 sig_type=std_logic lab=BD3P}
C {lab_pin.sym} 280 3000 0 0 {name=l95 sig_type=std_logic lab=P1D}
C {lab_pin.sym} 320 3030 0 0 {name=l96 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 320 3000 0 0 {name=l97 sig_type=std_logic lab=VSS}
T {plate to VCM in phi1} 340 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 3000 0 0 {name=MRFD3P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3030 0 0 {name=l98 sig_type=std_logic lab=BD3P}
C {lab_pin.sym} 580 3000 0 0 {name=l99 sig_type=std_logic lab=TPB3}
C {lab_pin.sym} 620 2970 0 0 {name=l100 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 620 3000 0 0 {name=l101 sig_type=std_logic lab=VDDA}
T {to VREFP, sized for Ron*C below 1 ns} 640 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 3000 0 0 {name=MRND3P l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2970 0 0 {name=l102 sig_type=std_logic lab=BD3P}
C {lab_pin.sym} 880 3000 0 0 {name=l103 sig_type=std_logic lab=TN3}
C {lab_pin.sym} 920 3030 0 0 {name=l104 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 920 3000 0 0 {name=l105 sig_type=std_logic lab=VSS}
T {to VREFN, full gate drive} 940 3040 0 0 0.15 0.15 {}
T {----------------------------------------
Side P: DAC element 4
----------------------------------------} 0 3280 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 3400 0 0 {name=CD4P1 model=cap_cmim w=9.928u l=9.928u m=1 spiceprefix=X}
C {lab_pin.sym} 0 3370 0 0 {name=l106 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 0 3430 0 0 {name=l107 sig_type=std_logic lab=BD4P}
T {149.4 fF, 1/8 of Ci4 with the perimeter term} 40 3440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 3400 0 0 {name=MCVD4P l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3370 0 0 {name=l108 sig_type=std_logic lab=BD4P}
C {lab_pin.sym} 280 3400 0 0 {name=l109 sig_type=std_logic lab=P1D}
C {lab_pin.sym} 320 3430 0 0 {name=l110 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 320 3400 0 0 {name=l111 sig_type=std_logic lab=VSS}
T {plate to VCM in phi1} 340 3440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 3400 0 0 {name=MRFD4P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3430 0 0 {name=l112 sig_type=std_logic lab=BD4P}
C {lab_pin.sym} 580 3400 0 0 {name=l113 sig_type=std_logic lab=TPB4}
C {lab_pin.sym} 620 3370 0 0 {name=l114 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 620 3400 0 0 {name=l115 sig_type=std_logic lab=VDDA}
T {to VREFP, sized for Ron*C below 1 ns} 640 3440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 3400 0 0 {name=MRND4P l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3370 0 0 {name=l116 sig_type=std_logic lab=BD4P}
C {lab_pin.sym} 880 3400 0 0 {name=l117 sig_type=std_logic lab=TN4}
C {lab_pin.sym} 920 3430 0 0 {name=l118 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 920 3400 0 0 {name=l119 sig_type=std_logic lab=VSS}
T {to VREFN, full gate drive} 940 3440 0 0 0.15 0.15 {}
T {----------------------------------------
Side P: DAC element 5
----------------------------------------} 0 3680 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 3800 0 0 {name=CD5P1 model=cap_cmim w=9.928u l=9.928u m=1 spiceprefix=X}
C {lab_pin.sym} 0 3770 0 0 {name=l120 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 0 3830 0 0 {name=l121 sig_type=std_logic lab=BD5P}
T {149.4 fF, 1/8 of Ci4 with the perimeter term} 40 3840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 3800 0 0 {name=MCVD5P l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3770 0 0 {name=l122 sig_type=std_logic lab=BD5P}
C {lab_pin.sym} 280 3800 0 0 {name=l123 sig_type=std_logic lab=P1D}
C {lab_pin.sym} 320 3830 0 0 {name=l124 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 320 3800 0 0 {name=l125 sig_type=std_logic lab=VSS}
T {plate to VCM in phi1} 340 3840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 3800 0 0 {name=MRFD5P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3830 0 0 {name=l126 sig_type=std_logic lab=BD5P}
C {lab_pin.sym} 580 3800 0 0 {name=l127 sig_type=std_logic lab=TPB5}
C {lab_pin.sym} 620 3770 0 0 {name=l128 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 620 3800 0 0 {name=l129 sig_type=std_logic lab=VDDA}
T {to VREFP, sized for Ron*C below 1 ns} 640 3840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 3800 0 0 {name=MRND5P l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3770 0 0 {name=l130 sig_type=std_logic lab=BD5P}
C {lab_pin.sym} 880 3800 0 0 {name=l131 sig_type=std_logic lab=TN5}
C {lab_pin.sym} 920 3830 0 0 {name=l132 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 920 3800 0 0 {name=l133 sig_type=std_logic lab=VSS}
T {to VREFN, full gate drive} 940 3840 0 0 0.15 0.15 {}
T {----------------------------------------
Side P: DAC element 6
----------------------------------------} 0 4080 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 4200 0 0 {name=CD6P1 model=cap_cmim w=9.928u l=9.928u m=1 spiceprefix=X}
C {lab_pin.sym} 0 4170 0 0 {name=l134 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 0 4230 0 0 {name=l135 sig_type=std_logic lab=BD6P}
T {149.4 fF, 1/8 of Ci4 with the perimeter term} 40 4240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 4200 0 0 {name=MCVD6P l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 4170 0 0 {name=l136 sig_type=std_logic lab=BD6P}
C {lab_pin.sym} 280 4200 0 0 {name=l137 sig_type=std_logic lab=P1D}
C {lab_pin.sym} 320 4230 0 0 {name=l138 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 320 4200 0 0 {name=l139 sig_type=std_logic lab=VSS}
T {plate to VCM in phi1} 340 4240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 4200 0 0 {name=MRFD6P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 4230 0 0 {name=l140 sig_type=std_logic lab=BD6P}
C {lab_pin.sym} 580 4200 0 0 {name=l141 sig_type=std_logic lab=TPB6}
C {lab_pin.sym} 620 4170 0 0 {name=l142 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 620 4200 0 0 {name=l143 sig_type=std_logic lab=VDDA}
T {to VREFP, sized for Ron*C below 1 ns} 640 4240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 4200 0 0 {name=MRND6P l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 4170 0 0 {name=l144 sig_type=std_logic lab=BD6P}
C {lab_pin.sym} 880 4200 0 0 {name=l145 sig_type=std_logic lab=TN6}
C {lab_pin.sym} 920 4230 0 0 {name=l146 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 920 4200 0 0 {name=l147 sig_type=std_logic lab=VSS}
T {to VREFN, full gate drive} 940 4240 0 0 0.15 0.15 {}
T {----------------------------------------
Side P: switched-capacitor CMFB
----------------------------------------} 0 4480 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 4600 0 0 {name=CFP model=cap_cmim w=12.804u l=12.804u m=1 spiceprefix=X}
C {lab_pin.sym} 0 4570 0 0 {name=l148 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 0 4630 0 0 {name=l149 sig_type=std_logic lab=CMFB}
T {sense capacitor, small load on the output} 40 4640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 4600 0 0 {name=CSP model=cap_cmim w=9.023u l=9.023u m=1 spiceprefix=X}
C {lab_pin.sym} 300 4570 0 0 {name=l150 sig_type=std_logic lab=CAP}
C {lab_pin.sym} 300 4630 0 0 {name=l151 sig_type=std_logic lab=CBP}
T {half of CF, refresh step stays small} 340 4640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 4600 0 0 {name=MCANP l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 4570 0 0 {name=l152 sig_type=std_logic lab=CAP}
C {lab_pin.sym} 580 4600 0 0 {name=l153 sig_type=std_logic lab=P2}
C {lab_pin.sym} 620 4630 0 0 {name=l154 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 620 4600 0 0 {name=l155 sig_type=std_logic lab=VSS}
T {minimum useful, tiny capacitor} 640 4640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 4600 0 0 {name=MCAPP l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 4630 0 0 {name=l156 sig_type=std_logic lab=CAP}
C {lab_pin.sym} 880 4600 0 0 {name=l157 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 920 4570 0 0 {name=l158 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 920 4600 0 0 {name=l159 sig_type=std_logic lab=VDDA}
T {passes the upper output swing} 940 4640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 4600 0 0 {name=MCAVP l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 4570 0 0 {name=l160 sig_type=std_logic lab=CAP}
C {lab_pin.sym} 1180 4600 0 0 {name=l161 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1220 4630 0 0 {name=l162 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1220 4600 0 0 {name=l163 sig_type=std_logic lab=VSS}
T {tiny capacitor} 1240 4640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 4600 0 0 {name=MCBNP l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 4570 0 0 {name=l164 sig_type=std_logic lab=CBP}
C {lab_pin.sym} 1480 4600 0 0 {name=l165 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1520 4630 0 0 {name=l166 sig_type=std_logic lab=CMFB}
C {lab_pin.sym} 1520 4600 0 0 {name=l167 sig_type=std_logic lab=VSS}
T {node near 0.8 V, NMOS suffices} 1540 4640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 4600 0 0 {name=MCBRP l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 4570 0 0 {name=l168 sig_type=std_logic lab=CBP}
C {lab_pin.sym} 1780 4600 0 0 {name=l169 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1820 4630 0 0 {name=l170 sig_type=std_logic lab=CMREF}
C {lab_pin.sym} 1820 4600 0 0 {name=l171 sig_type=std_logic lab=VSS}
T {tiny capacitor} 1840 4640 0 0 0.15 0.15 {}
T {----------------------------------------
Side N: integrating capacitor and reset
----------------------------------------} 0 4880 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 5000 0 0 {name=CIN1 model=cap_cmim w=28.178u l=28.178u m=1 spiceprefix=X}
C {lab_pin.sym} 0 4970 0 0 {name=l172 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 0 5030 0 0 {name=l173 sig_type=std_logic lab=OUTN}
T {Ci4 1.2 pF} 40 5040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 5000 0 0 {name=MRNN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 4970 0 0 {name=l174 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 280 5000 0 0 {name=l175 sig_type=std_logic lab=RST}
C {lab_pin.sym} 320 5030 0 0 {name=l176 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 320 5000 0 0 {name=l177 sig_type=std_logic lab=VSS}
T {reset, speed not critical} 340 5040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 5000 0 0 {name=MRPN l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 5030 0 0 {name=l178 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 580 5000 0 0 {name=l179 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 620 4970 0 0 {name=l180 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 620 5000 0 0 {name=l181 sig_type=std_logic lab=VDDA}
T {reset, passes the upper output swing} 640 5040 0 0 0.15 0.15 {}
T {----------------------------------------
Side N: top plate switches
----------------------------------------} 0 5280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 5400 0 0 {name=MTVN l=0.45u w=24.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5370 0 0 {name=l182 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} -20 5400 0 0 {name=l183 sig_type=std_logic lab=P1}
C {lab_pin.sym} 20 5430 0 0 {name=l184 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 20 5400 0 0 {name=l185 sig_type=std_logic lab=VSS}
T {opens first, sets the sampled charge} 40 5440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 5400 0 0 {name=MTSN l=0.45u w=24.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 5370 0 0 {name=l186 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 280 5400 0 0 {name=l187 sig_type=std_logic lab=P2}
C {lab_pin.sym} 320 5430 0 0 {name=l188 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 320 5400 0 0 {name=l189 sig_type=std_logic lab=VSS}
T {in the settling path, Ron*C below 1 ns} 340 5440 0 0 0.15 0.15 {}
T {----------------------------------------
Side N: x3 sampling capacitor
----------------------------------------} 0 5680 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 5800 0 0 {name=CXN1 model=cap_cmim w=30.444u l=30.444u m=1 spiceprefix=X}
C {lab_pin.sym} 0 5770 0 0 {name=l190 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 0 5830 0 0 {name=l191 sig_type=std_logic lab=BXN}
T {Cx3 1.4 pF, 7/6 of Ci4} 40 5840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 5800 0 0 {name=MINXN l=0.45u w=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 5770 0 0 {name=l192 sig_type=std_logic lab=BXN}
C {lab_pin.sym} 280 5800 0 0 {name=l193 sig_type=std_logic lab=P1D}
C {lab_pin.sym} 320 5830 0 0 {name=l194 sig_type=std_logic lab=INN}
C {lab_pin.sym} 320 5800 0 0 {name=l195 sig_type=std_logic lab=VSS}
T {input sampling, Ron*C about 1 ns} 340 5840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 5800 0 0 {name=MIPXN l=0.45u w=14u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 5830 0 0 {name=l196 sig_type=std_logic lab=BXN}
C {lab_pin.sym} 580 5800 0 0 {name=l197 sig_type=std_logic lab=P1DB}
C {lab_pin.sym} 620 5770 0 0 {name=l198 sig_type=std_logic lab=INN}
C {lab_pin.sym} 620 5800 0 0 {name=l199 sig_type=std_logic lab=VDDA}
T {twice the NMOS for a flat Ron} 640 5840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 5800 0 0 {name=MCWXN l=0.45u w=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 5770 0 0 {name=l200 sig_type=std_logic lab=BXN}
C {lab_pin.sym} 880 5800 0 0 {name=l201 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 920 5830 0 0 {name=l202 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 920 5800 0 0 {name=l203 sig_type=std_logic lab=VSS}
T {plate to VCM in phi2} 940 5840 0 0 0.15 0.15 {}
T {----------------------------------------
Side N: DAC element 0
----------------------------------------} 0 6080 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 6200 0 0 {name=CD0N1 model=cap_cmim w=9.928u l=9.928u m=1 spiceprefix=X}
C {lab_pin.sym} 0 6170 0 0 {name=l204 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 0 6230 0 0 {name=l205 sig_type=std_logic lab=BD0N}
T {149.4 fF, 1/8 of Ci4 with the perimeter term} 40 6240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 6200 0 0 {name=MCVD0N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 6170 0 0 {name=l206 sig_type=std_logic lab=BD0N}
C {lab_pin.sym} 280 6200 0 0 {name=l207 sig_type=std_logic lab=P1D}
C {lab_pin.sym} 320 6230 0 0 {name=l208 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 320 6200 0 0 {name=l209 sig_type=std_logic lab=VSS}
T {plate to VCM in phi1} 340 6240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 6200 0 0 {name=MRFD0N l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 6230 0 0 {name=l210 sig_type=std_logic lab=BD0N}
C {lab_pin.sym} 580 6200 0 0 {name=l211 sig_type=std_logic lab=TNB0}
C {lab_pin.sym} 620 6170 0 0 {name=l212 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 620 6200 0 0 {name=l213 sig_type=std_logic lab=VDDA}
T {to VREFP, sized for Ron*C below 1 ns} 640 6240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 6200 0 0 {name=MRND0N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 6170 0 0 {name=l214 sig_type=std_logic lab=BD0N}
C {lab_pin.sym} 880 6200 0 0 {name=l215 sig_type=std_logic lab=TP0}
C {lab_pin.sym} 920 6230 0 0 {name=l216 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 920 6200 0 0 {name=l217 sig_type=std_logic lab=VSS}
T {to VREFN, full gate drive} 940 6240 0 0 0.15 0.15 {}
T {----------------------------------------
Side N: DAC element 1
----------------------------------------} 0 6480 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 6600 0 0 {name=CD1N1 model=cap_cmim w=9.928u l=9.928u m=1 spiceprefix=X}
C {lab_pin.sym} 0 6570 0 0 {name=l218 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 0 6630 0 0 {name=l219 sig_type=std_logic lab=BD1N}
T {149.4 fF, 1/8 of Ci4 with the perimeter term} 40 6640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 6600 0 0 {name=MCVD1N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 6570 0 0 {name=l220 sig_type=std_logic lab=BD1N}
C {lab_pin.sym} 280 6600 0 0 {name=l221 sig_type=std_logic lab=P1D}
C {lab_pin.sym} 320 6630 0 0 {name=l222 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 320 6600 0 0 {name=l223 sig_type=std_logic lab=VSS}
T {plate to VCM in phi1} 340 6640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 6600 0 0 {name=MRFD1N l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 6630 0 0 {name=l224 sig_type=std_logic lab=BD1N}
C {lab_pin.sym} 580 6600 0 0 {name=l225 sig_type=std_logic lab=TNB1}
C {lab_pin.sym} 620 6570 0 0 {name=l226 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 620 6600 0 0 {name=l227 sig_type=std_logic lab=VDDA}
T {to VREFP, sized for Ron*C below 1 ns} 640 6640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 6600 0 0 {name=MRND1N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 6570 0 0 {name=l228 sig_type=std_logic lab=BD1N}
C {lab_pin.sym} 880 6600 0 0 {name=l229 sig_type=std_logic lab=TP1}
C {lab_pin.sym} 920 6630 0 0 {name=l230 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 920 6600 0 0 {name=l231 sig_type=std_logic lab=VSS}
T {to VREFN, full gate drive} 940 6640 0 0 0.15 0.15 {}
T {----------------------------------------
Side N: DAC element 2
----------------------------------------} 0 6880 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 7000 0 0 {name=CD2N1 model=cap_cmim w=9.928u l=9.928u m=1 spiceprefix=X}
C {lab_pin.sym} 0 6970 0 0 {name=l232 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 0 7030 0 0 {name=l233 sig_type=std_logic lab=BD2N}
T {149.4 fF, 1/8 of Ci4 with the perimeter term} 40 7040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 7000 0 0 {name=MCVD2N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 6970 0 0 {name=l234 sig_type=std_logic lab=BD2N}
C {lab_pin.sym} 280 7000 0 0 {name=l235 sig_type=std_logic lab=P1D}
C {lab_pin.sym} 320 7030 0 0 {name=l236 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 320 7000 0 0 {name=l237 sig_type=std_logic lab=VSS}
T {plate to VCM in phi1} 340 7040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 7000 0 0 {name=MRFD2N l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 7030 0 0 {name=l238 sig_type=std_logic lab=BD2N}
C {lab_pin.sym} 580 7000 0 0 {name=l239 sig_type=std_logic lab=TNB2}
C {lab_pin.sym} 620 6970 0 0 {name=l240 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 620 7000 0 0 {name=l241 sig_type=std_logic lab=VDDA}
T {to VREFP, sized for Ron*C below 1 ns} 640 7040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 7000 0 0 {name=MRND2N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 6970 0 0 {name=l242 sig_type=std_logic lab=BD2N}
C {lab_pin.sym} 880 7000 0 0 {name=l243 sig_type=std_logic lab=TP2}
C {lab_pin.sym} 920 7030 0 0 {name=l244 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 920 7000 0 0 {name=l245 sig_type=std_logic lab=VSS}
T {to VREFN, full gate drive} 940 7040 0 0 0.15 0.15 {}
T {----------------------------------------
Side N: DAC element 3
----------------------------------------} 0 7280 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 7400 0 0 {name=CD3N1 model=cap_cmim w=9.928u l=9.928u m=1 spiceprefix=X}
C {lab_pin.sym} 0 7370 0 0 {name=l246 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 0 7430 0 0 {name=l247 sig_type=std_logic lab=BD3N}
T {149.4 fF, 1/8 of Ci4 with the perimeter term} 40 7440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 7400 0 0 {name=MCVD3N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 7370 0 0 {name=l248 sig_type=std_logic lab=BD3N}
C {lab_pin.sym} 280 7400 0 0 {name=l249 sig_type=std_logic lab=P1D}
C {lab_pin.sym} 320 7430 0 0 {name=l250 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 320 7400 0 0 {name=l251 sig_type=std_logic lab=VSS}
T {plate to VCM in phi1} 340 7440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 7400 0 0 {name=MRFD3N l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 7430 0 0 {name=l252 sig_type=std_logic lab=BD3N}
C {lab_pin.sym} 580 7400 0 0 {name=l253 sig_type=std_logic lab=TNB3}
C {lab_pin.sym} 620 7370 0 0 {name=l254 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 620 7400 0 0 {name=l255 sig_type=std_logic lab=VDDA}
T {to VREFP, sized for Ron*C below 1 ns} 640 7440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 7400 0 0 {name=MRND3N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 7370 0 0 {name=l256 sig_type=std_logic lab=BD3N}
C {lab_pin.sym} 880 7400 0 0 {name=l257 sig_type=std_logic lab=TP3}
C {lab_pin.sym} 920 7430 0 0 {name=l258 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 920 7400 0 0 {name=l259 sig_type=std_logic lab=VSS}
T {to VREFN, full gate drive} 940 7440 0 0 0.15 0.15 {}
T {----------------------------------------
Side N: DAC element 4
----------------------------------------} 0 7680 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 7800 0 0 {name=CD4N1 model=cap_cmim w=9.928u l=9.928u m=1 spiceprefix=X}
C {lab_pin.sym} 0 7770 0 0 {name=l260 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 0 7830 0 0 {name=l261 sig_type=std_logic lab=BD4N}
T {149.4 fF, 1/8 of Ci4 with the perimeter term} 40 7840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 7800 0 0 {name=MCVD4N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 7770 0 0 {name=l262 sig_type=std_logic lab=BD4N}
C {lab_pin.sym} 280 7800 0 0 {name=l263 sig_type=std_logic lab=P1D}
C {lab_pin.sym} 320 7830 0 0 {name=l264 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 320 7800 0 0 {name=l265 sig_type=std_logic lab=VSS}
T {plate to VCM in phi1} 340 7840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 7800 0 0 {name=MRFD4N l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 7830 0 0 {name=l266 sig_type=std_logic lab=BD4N}
C {lab_pin.sym} 580 7800 0 0 {name=l267 sig_type=std_logic lab=TNB4}
C {lab_pin.sym} 620 7770 0 0 {name=l268 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 620 7800 0 0 {name=l269 sig_type=std_logic lab=VDDA}
T {to VREFP, sized for Ron*C below 1 ns} 640 7840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 7800 0 0 {name=MRND4N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 7770 0 0 {name=l270 sig_type=std_logic lab=BD4N}
C {lab_pin.sym} 880 7800 0 0 {name=l271 sig_type=std_logic lab=TP4}
C {lab_pin.sym} 920 7830 0 0 {name=l272 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 920 7800 0 0 {name=l273 sig_type=std_logic lab=VSS}
T {to VREFN, full gate drive} 940 7840 0 0 0.15 0.15 {}
T {----------------------------------------
Side N: DAC element 5
----------------------------------------} 0 8080 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 8200 0 0 {name=CD5N1 model=cap_cmim w=9.928u l=9.928u m=1 spiceprefix=X}
C {lab_pin.sym} 0 8170 0 0 {name=l274 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 0 8230 0 0 {name=l275 sig_type=std_logic lab=BD5N}
T {149.4 fF, 1/8 of Ci4 with the perimeter term} 40 8240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 8200 0 0 {name=MCVD5N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 8170 0 0 {name=l276 sig_type=std_logic lab=BD5N}
C {lab_pin.sym} 280 8200 0 0 {name=l277 sig_type=std_logic lab=P1D}
C {lab_pin.sym} 320 8230 0 0 {name=l278 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 320 8200 0 0 {name=l279 sig_type=std_logic lab=VSS}
T {plate to VCM in phi1} 340 8240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 8200 0 0 {name=MRFD5N l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 8230 0 0 {name=l280 sig_type=std_logic lab=BD5N}
C {lab_pin.sym} 580 8200 0 0 {name=l281 sig_type=std_logic lab=TNB5}
C {lab_pin.sym} 620 8170 0 0 {name=l282 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 620 8200 0 0 {name=l283 sig_type=std_logic lab=VDDA}
T {to VREFP, sized for Ron*C below 1 ns} 640 8240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 8200 0 0 {name=MRND5N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 8170 0 0 {name=l284 sig_type=std_logic lab=BD5N}
C {lab_pin.sym} 880 8200 0 0 {name=l285 sig_type=std_logic lab=TP5}
C {lab_pin.sym} 920 8230 0 0 {name=l286 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 920 8200 0 0 {name=l287 sig_type=std_logic lab=VSS}
T {to VREFN, full gate drive} 940 8240 0 0 0.15 0.15 {}
T {----------------------------------------
Side N: DAC element 6
----------------------------------------} 0 8480 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 8600 0 0 {name=CD6N1 model=cap_cmim w=9.928u l=9.928u m=1 spiceprefix=X}
C {lab_pin.sym} 0 8570 0 0 {name=l288 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 0 8630 0 0 {name=l289 sig_type=std_logic lab=BD6N}
T {149.4 fF, 1/8 of Ci4 with the perimeter term} 40 8640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 8600 0 0 {name=MCVD6N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 8570 0 0 {name=l290 sig_type=std_logic lab=BD6N}
C {lab_pin.sym} 280 8600 0 0 {name=l291 sig_type=std_logic lab=P1D}
C {lab_pin.sym} 320 8630 0 0 {name=l292 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 320 8600 0 0 {name=l293 sig_type=std_logic lab=VSS}
T {plate to VCM in phi1} 340 8640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 8600 0 0 {name=MRFD6N l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 8630 0 0 {name=l294 sig_type=std_logic lab=BD6N}
C {lab_pin.sym} 580 8600 0 0 {name=l295 sig_type=std_logic lab=TNB6}
C {lab_pin.sym} 620 8570 0 0 {name=l296 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 620 8600 0 0 {name=l297 sig_type=std_logic lab=VDDA}
T {to VREFP, sized for Ron*C below 1 ns} 640 8640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 8600 0 0 {name=MRND6N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 8570 0 0 {name=l298 sig_type=std_logic lab=BD6N}
C {lab_pin.sym} 880 8600 0 0 {name=l299 sig_type=std_logic lab=TP6}
C {lab_pin.sym} 920 8630 0 0 {name=l300 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 920 8600 0 0 {name=l301 sig_type=std_logic lab=VSS}
T {to VREFN, full gate drive} 940 8640 0 0 0.15 0.15 {}
T {----------------------------------------
Side N: switched-capacitor CMFB
----------------------------------------} 0 8880 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 9000 0 0 {name=CFN model=cap_cmim w=12.804u l=12.804u m=1 spiceprefix=X}
C {lab_pin.sym} 0 8970 0 0 {name=l302 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 0 9030 0 0 {name=l303 sig_type=std_logic lab=CMFB}
T {sense capacitor, small load on the output} 40 9040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 9000 0 0 {name=CSN model=cap_cmim w=9.023u l=9.023u m=1 spiceprefix=X}
C {lab_pin.sym} 300 8970 0 0 {name=l304 sig_type=std_logic lab=CAN}
C {lab_pin.sym} 300 9030 0 0 {name=l305 sig_type=std_logic lab=CBN}
T {half of CF, refresh step stays small} 340 9040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 9000 0 0 {name=MCANN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 8970 0 0 {name=l306 sig_type=std_logic lab=CAN}
C {lab_pin.sym} 580 9000 0 0 {name=l307 sig_type=std_logic lab=P2}
C {lab_pin.sym} 620 9030 0 0 {name=l308 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 620 9000 0 0 {name=l309 sig_type=std_logic lab=VSS}
T {minimum useful, tiny capacitor} 640 9040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 9000 0 0 {name=MCAPN l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 9030 0 0 {name=l310 sig_type=std_logic lab=CAN}
C {lab_pin.sym} 880 9000 0 0 {name=l311 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 920 8970 0 0 {name=l312 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 920 9000 0 0 {name=l313 sig_type=std_logic lab=VDDA}
T {passes the upper output swing} 940 9040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 9000 0 0 {name=MCAVN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 8970 0 0 {name=l314 sig_type=std_logic lab=CAN}
C {lab_pin.sym} 1180 9000 0 0 {name=l315 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1220 9030 0 0 {name=l316 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1220 9000 0 0 {name=l317 sig_type=std_logic lab=VSS}
T {tiny capacitor} 1240 9040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 9000 0 0 {name=MCBNN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 8970 0 0 {name=l318 sig_type=std_logic lab=CBN}
C {lab_pin.sym} 1480 9000 0 0 {name=l319 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1520 9030 0 0 {name=l320 sig_type=std_logic lab=CMFB}
C {lab_pin.sym} 1520 9000 0 0 {name=l321 sig_type=std_logic lab=VSS}
T {node near 0.8 V, NMOS suffices} 1540 9040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 9000 0 0 {name=MCBRN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 8970 0 0 {name=l322 sig_type=std_logic lab=CBN}
C {lab_pin.sym} 1780 9000 0 0 {name=l323 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1820 9030 0 0 {name=l324 sig_type=std_logic lab=CMREF}
C {lab_pin.sym} 1820 9000 0 0 {name=l325 sig_type=std_logic lab=VSS}
T {tiny capacitor} 1840 9040 0 0 0.15 0.15 {}
