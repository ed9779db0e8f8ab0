v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ilosa_int3.sch  Integrator 3, stage-2 input, DAC and resonator
------------------------------------------------------------} -400 -400 0 0 0.4 0.4 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 20 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 40 0 0 {name=p3 lab=IB}
C {ipin.sym} -300 60 0 0 {name=p4 lab=VCM}
C {ipin.sym} -300 80 0 0 {name=p5 lab=INP}
C {ipin.sym} -300 100 0 0 {name=p6 lab=INN}
C {ipin.sym} -300 120 0 0 {name=p7 lab=FBP}
C {ipin.sym} -300 140 0 0 {name=p8 lab=FBN}
C {ipin.sym} -300 160 0 0 {name=p9 lab=REFP}
C {ipin.sym} -300 180 0 0 {name=p10 lab=REFN}
C {ipin.sym} -300 200 0 0 {name=p11 lab=P1}
C {ipin.sym} -300 240 0 0 {name=p13 lab=P1D}
C {ipin.sym} -300 260 0 0 {name=p14 lab=P1DB}
C {ipin.sym} -300 280 0 0 {name=p15 lab=P2}
C {ipin.sym} -300 300 0 0 {name=p16 lab=P2B}
C {ipin.sym} -300 320 0 0 {name=p17 lab=P2D}
C {ipin.sym} -300 360 0 0 {name=p19 lab=YPB}
C {ipin.sym} -300 380 0 0 {name=p20 lab=YP}
C {ipin.sym} -300 400 0 0 {name=p21 lab=YNB}
C {ipin.sym} -300 420 0 0 {name=p22 lab=YN}
C {ipin.sym} -300 440 0 0 {name=p23 lab=TPB0}
C {ipin.sym} -300 460 0 0 {name=p24 lab=TPB1}
C {ipin.sym} -300 480 0 0 {name=p25 lab=TPB2}
C {ipin.sym} -300 500 0 0 {name=p26 lab=TPB3}
C {ipin.sym} -300 520 0 0 {name=p27 lab=TPB4}
C {ipin.sym} -300 540 0 0 {name=p28 lab=TPB5}
C {ipin.sym} -300 560 0 0 {name=p29 lab=TPB6}
C {ipin.sym} -300 580 0 0 {name=p30 lab=TP0}
C {ipin.sym} -300 600 0 0 {name=p31 lab=TP1}
C {ipin.sym} -300 620 0 0 {name=p32 lab=TP2}
C {ipin.sym} -300 640 0 0 {name=p33 lab=TP3}
C {ipin.sym} -300 660 0 0 {name=p34 lab=TP4}
C {ipin.sym} -300 680 0 0 {name=p35 lab=TP5}
C {ipin.sym} -300 700 0 0 {name=p36 lab=TP6}
C {ipin.sym} -300 720 0 0 {name=p37 lab=TNB0}
C {ipin.sym} -300 740 0 0 {name=p38 lab=TNB1}
C {ipin.sym} -300 760 0 0 {name=p39 lab=TNB2}
C {ipin.sym} -300 780 0 0 {name=p40 lab=TNB3}
C {ipin.sym} -300 800 0 0 {name=p41 lab=TNB4}
C {ipin.sym} -300 820 0 0 {name=p42 lab=TNB5}
C {ipin.sym} -300 840 0 0 {name=p43 lab=TNB6}
C {ipin.sym} -300 860 0 0 {name=p44 lab=TN0}
C {ipin.sym} -300 880 0 0 {name=p45 lab=TN1}
C {ipin.sym} -300 900 0 0 {name=p46 lab=TN2}
C {ipin.sym} -300 920 0 0 {name=p47 lab=TN3}
C {ipin.sym} -300 940 0 0 {name=p48 lab=TN4}
C {ipin.sym} -300 960 0 0 {name=p49 lab=TN5}
C {ipin.sym} -300 980 0 0 {name=p50 lab=TN6}
C {ipin.sym} -300 1000 0 0 {name=p51 lab=RST}
C {ipin.sym} -300 1020 0 0 {name=p52 lab=RSTB}
C {opin.sym} -300 1040 0 0 {name=p53 lab=OUTP}
C {opin.sym} -300 1060 0 0 {name=p54 lab=OUTN}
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
T {ota3 at IB 5 uA, about 0.49 mA, settles to 0.2% at beta 0.38} 40 280 0 0 0.15 0.15 {}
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
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CIP[149:0] model=cap_cmim w=4.566u l=4.566u m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l18 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 0 630 0 0 {name=l19 sig_type=std_logic lab=OUTP}
T {Ci3 150 units of 32 fF, 4.8 pF} 40 640 0 0 0.15 0.15 {}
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
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MTVP l=0.45u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l28 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} -20 1000 0 0 {name=l29 sig_type=std_logic lab=P1}
C {lab_pin.sym} 20 1030 0 0 {name=l30 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 20 1000 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {opens first, sets the sampled charge} 40 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1000 0 0 {name=MTSP l=0.45u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 0 {name=l32 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 280 1000 0 0 {name=l33 sig_type=std_logic lab=P2}
C {lab_pin.sym} 320 1030 0 0 {name=l34 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 320 1000 0 0 {name=l35 sig_type=std_logic lab=VSS}
T {in the settling path, Ron*C below 1 ns on 7.4 pF} 340 1040 0 0 0.15 0.15 {}
T {----------------------------------------
Side P: x2 sampling capacitor
----------------------------------------} 0 1280 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1400 0 0 {name=CXP[124:0] model=cap_cmim w=4.566u l=4.566u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1370 0 0 {name=l36 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 0 1430 0 0 {name=l37 sig_type=std_logic lab=BXP}
T {Cx2 125 units, 5/6 of Ci3} 40 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1400 0 0 {name=MINXP l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1370 0 0 {name=l38 sig_type=std_logic lab=BXP}
C {lab_pin.sym} 280 1400 0 0 {name=l39 sig_type=std_logic lab=P1D}
C {lab_pin.sym} 320 1430 0 0 {name=l40 sig_type=std_logic lab=INP}
C {lab_pin.sym} 320 1400 0 0 {name=l41 sig_type=std_logic lab=VSS}
T {x2 sampling, Ron*C about 3 ns, band-limits ota2 noise} 340 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1400 0 0 {name=MIPXP l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1430 0 0 {name=l42 sig_type=std_logic lab=BXP}
C {lab_pin.sym} 580 1400 0 0 {name=l43 sig_type=std_logic lab=P1DB}
C {lab_pin.sym} 620 1370 0 0 {name=l44 sig_type=std_logic lab=INP}
C {lab_pin.sym} 620 1400 0 0 {name=l45 sig_type=std_logic lab=VDDA}
T {twice the NMOS for a flat Ron} 640 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1400 0 0 {name=MCWXP l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1370 0 0 {name=l46 sig_type=std_logic lab=BXP}
C {lab_pin.sym} 880 1400 0 0 {name=l47 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 920 1430 0 0 {name=l48 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 920 1400 0 0 {name=l49 sig_type=std_logic lab=VSS}
T {plate to VCM in phi2} 940 1440 0 0 0.15 0.15 {}
T {----------------------------------------
Side P: y1 DAC capacitor
----------------------------------------} 0 1680 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1800 0 0 {name=CYP[46:0] model=cap_cmim w=4.566u l=4.566u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1770 0 0 {name=l50 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 0 1830 0 0 {name=l51 sig_type=std_logic lab=BYP}
T {Cy1 47 units, 5/16 of Ci3 rounded} 40 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1800 0 0 {name=MCVYP l=0.45u w=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1770 0 0 {name=l52 sig_type=std_logic lab=BYP}
C {lab_pin.sym} 280 1800 0 0 {name=l53 sig_type=std_logic lab=P1D}
C {lab_pin.sym} 320 1830 0 0 {name=l54 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 320 1800 0 0 {name=l55 sig_type=std_logic lab=VSS}
T {plate to VCM in phi1} 340 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1800 0 0 {name=MRFYP l=0.45u w=21u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1830 0 0 {name=l56 sig_type=std_logic lab=BYP}
C {lab_pin.sym} 580 1800 0 0 {name=l57 sig_type=std_logic lab=YPB}
C {lab_pin.sym} 620 1770 0 0 {name=l58 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 620 1800 0 0 {name=l59 sig_type=std_logic lab=VDDA}
T {to VREFP, sized for Ron*C below 1 ns} 640 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1800 0 0 {name=MRNYP l=0.45u w=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1770 0 0 {name=l60 sig_type=std_logic lab=BYP}
C {lab_pin.sym} 880 1800 0 0 {name=l61 sig_type=std_logic lab=YN}
C {lab_pin.sym} 920 1830 0 0 {name=l62 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 920 1800 0 0 {name=l63 sig_type=std_logic lab=VSS}
T {to VREFN, full gate drive} 940 1840 0 0 0.15 0.15 {}
T {----------------------------------------
Side P: resonator capacitor
----------------------------------------} 0 2080 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 2200 0 0 {name=CGP1 model=cap_cmim w=8.626u l=8.626u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2170 0 0 {name=l64 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 0 2230 0 0 {name=l65 sig_type=std_logic lab=BGP}
T {Cg 113 fF, inputs crossed for -g x4} 40 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 2200 0 0 {name=MINGP l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2170 0 0 {name=l66 sig_type=std_logic lab=BGP}
C {lab_pin.sym} 280 2200 0 0 {name=l67 sig_type=std_logic lab=P1D}
C {lab_pin.sym} 320 2230 0 0 {name=l68 sig_type=std_logic lab=FBN}
C {lab_pin.sym} 320 2200 0 0 {name=l69 sig_type=std_logic lab=VSS}
T {input sampling, Ron*C about 1 ns} 340 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2200 0 0 {name=MIPGP l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2230 0 0 {name=l70 sig_type=std_logic lab=BGP}
C {lab_pin.sym} 580 2200 0 0 {name=l71 sig_type=std_logic lab=P1DB}
C {lab_pin.sym} 620 2170 0 0 {name=l72 sig_type=std_logic lab=FBN}
C {lab_pin.sym} 620 2200 0 0 {name=l73 sig_type=std_logic lab=VDDA}
T {twice the NMOS for a flat Ron} 640 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 2200 0 0 {name=MCWGP l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2170 0 0 {name=l74 sig_type=std_logic lab=BGP}
C {lab_pin.sym} 880 2200 0 0 {name=l75 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 920 2230 0 0 {name=l76 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 920 2200 0 0 {name=l77 sig_type=std_logic lab=VSS}
T {plate to VCM in phi2} 940 2240 0 0 0.15 0.15 {}
T {----------------------------------------
Side P: 3-bit DAC, seven elements of 8 units
----------------------------------------} 0 2480 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 2600 0 0 {name=CD0P[7:0] model=cap_cmim w=4.566u l=4.566u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2570 0 0 {name=l78 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 0 2630 0 0 {name=l79 sig_type=std_logic lab=BD0P}
T {element 0, 8 units, 3/56 of Ci3 each} 40 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 2600 0 0 {name=CD1P[7:0] model=cap_cmim w=4.566u l=4.566u m=1 spiceprefix=X}
C {lab_pin.sym} 300 2570 0 0 {name=l80 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 300 2630 0 0 {name=l81 sig_type=std_logic lab=BD1P}
T {element 1, 8 units} 340 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 2600 0 0 {name=CD2P[7:0] model=cap_cmim w=4.566u l=4.566u m=1 spiceprefix=X}
C {lab_pin.sym} 600 2570 0 0 {name=l82 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 600 2630 0 0 {name=l83 sig_type=std_logic lab=BD2P}
T {element 2, 8 units} 640 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 2600 0 0 {name=CD3P[7:0] model=cap_cmim w=4.566u l=4.566u m=1 spiceprefix=X}
C {lab_pin.sym} 900 2570 0 0 {name=l84 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 900 2630 0 0 {name=l85 sig_type=std_logic lab=BD3P}
T {element 3, 8 units} 940 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 2600 0 0 {name=CD4P[7:0] model=cap_cmim w=4.566u l=4.566u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 2570 0 0 {name=l86 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 1200 2630 0 0 {name=l87 sig_type=std_logic lab=BD4P}
T {element 4, 8 units} 1240 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1500 2600 0 0 {name=CD5P[7:0] model=cap_cmim w=4.566u l=4.566u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 2570 0 0 {name=l88 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 1500 2630 0 0 {name=l89 sig_type=std_logic lab=BD5P}
T {element 5, 8 units} 1540 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1800 2600 0 0 {name=CD6P[7:0] model=cap_cmim w=4.566u l=4.566u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 2570 0 0 {name=l90 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 1800 2630 0 0 {name=l91 sig_type=std_logic lab=BD6P}
T {element 6, 8 units} 1840 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2800 0 0 {name=MCVDP[6:0] l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 0 {name=l92 sig_type=std_logic lab=BD6P,BD5P,BD4P,BD3P,BD2P,BD1P,BD0P}
C {lab_pin.sym} -20 2800 0 0 {name=l93 sig_type=std_logic lab=P1D}
C {lab_pin.sym} 20 2830 0 0 {name=l94 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 20 2800 0 0 {name=l95 sig_type=std_logic lab=VSS}
T {plates to VCM in phi1} 40 2840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 2800 0 0 {name=MRFDP[6:0] l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2830 0 0 {name=l96 sig_type=std_logic lab=BD6P,BD5P,BD4P,BD3P,BD2P,BD1P,BD0P}
C {lab_pin.sym} 280 2800 0 0 {name=l97 sig_type=std_logic lab=TPB6,TPB5,TPB4,TPB3,TPB2,TPB1,TPB0}
C {lab_pin.sym} 320 2770 0 0 {name=l98 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 320 2800 0 0 {name=l99 sig_type=std_logic lab=VDDA}
T {to VREFP, Ron*C below 1 ns on 256 fF} 340 2840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2800 0 0 {name=MRNDP[6:0] l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2770 0 0 {name=l100 sig_type=std_logic lab=BD6P,BD5P,BD4P,BD3P,BD2P,BD1P,BD0P}
C {lab_pin.sym} 580 2800 0 0 {name=l101 sig_type=std_logic lab=TN6,TN5,TN4,TN3,TN2,TN1,TN0}
C {lab_pin.sym} 620 2830 0 0 {name=l102 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 620 2800 0 0 {name=l103 sig_type=std_logic lab=VSS}
T {to VREFN, full gate drive} 640 2840 0 0 0.15 0.15 {}
T {----------------------------------------
Side P: switched-capacitor CMFB
----------------------------------------} 0 3080 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 3200 0 0 {name=CFP model=cap_cmim w=12.804u l=12.804u m=1 spiceprefix=X}
C {lab_pin.sym} 0 3170 0 0 {name=l104 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 0 3230 0 0 {name=l105 sig_type=std_logic lab=CMFB}
T {sense capacitor, small load on the output} 40 3240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 3200 0 0 {name=CSP model=cap_cmim w=9.023u l=9.023u m=1 spiceprefix=X}
C {lab_pin.sym} 300 3170 0 0 {name=l106 sig_type=std_logic lab=CAP}
C {lab_pin.sym} 300 3230 0 0 {name=l107 sig_type=std_logic lab=CBP}
T {half of CF, refresh step stays small} 340 3240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 3200 0 0 {name=MCANP l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3170 0 0 {name=l108 sig_type=std_logic lab=CAP}
C {lab_pin.sym} 580 3200 0 0 {name=l109 sig_type=std_logic lab=P2}
C {lab_pin.sym} 620 3230 0 0 {name=l110 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 620 3200 0 0 {name=l111 sig_type=std_logic lab=VSS}
T {minimum useful, tiny capacitor} 640 3240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 3200 0 0 {name=MCAPP l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 3230 0 0 {name=l112 sig_type=std_logic lab=CAP}
C {lab_pin.sym} 880 3200 0 0 {name=l113 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 920 3170 0 0 {name=l114 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 920 3200 0 0 {name=l115 sig_type=std_logic lab=VDDA}
T {passes the upper output swing} 940 3240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 3200 0 0 {name=MCAVP l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3170 0 0 {name=l116 sig_type=std_logic lab=CAP}
C {lab_pin.sym} 1180 3200 0 0 {name=l117 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1220 3230 0 0 {name=l118 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1220 3200 0 0 {name=l119 sig_type=std_logic lab=VSS}
T {tiny capacitor} 1240 3240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 3200 0 0 {name=MCBNP l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3170 0 0 {name=l120 sig_type=std_logic lab=CBP}
C {lab_pin.sym} 1480 3200 0 0 {name=l121 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1520 3230 0 0 {name=l122 sig_type=std_logic lab=CMFB}
C {lab_pin.sym} 1520 3200 0 0 {name=l123 sig_type=std_logic lab=VSS}
T {node near 0.8 V, NMOS suffices} 1540 3240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 3200 0 0 {name=MCBRP l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 3170 0 0 {name=l124 sig_type=std_logic lab=CBP}
C {lab_pin.sym} 1780 3200 0 0 {name=l125 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1820 3230 0 0 {name=l126 sig_type=std_logic lab=CMREF}
C {lab_pin.sym} 1820 3200 0 0 {name=l127 sig_type=std_logic lab=VSS}
T {tiny capacitor} 1840 3240 0 0 0.15 0.15 {}
T {----------------------------------------
Side N: integrating capacitor and reset
----------------------------------------} 0 3480 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 3600 0 0 {name=CIN[149:0] model=cap_cmim w=4.566u l=4.566u m=1 spiceprefix=X}
C {lab_pin.sym} 0 3570 0 0 {name=l128 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 0 3630 0 0 {name=l129 sig_type=std_logic lab=OUTN}
T {Ci3 150 units of 32 fF, 4.8 pF} 40 3640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 3600 0 0 {name=MRNN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3570 0 0 {name=l130 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 280 3600 0 0 {name=l131 sig_type=std_logic lab=RST}
C {lab_pin.sym} 320 3630 0 0 {name=l132 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 320 3600 0 0 {name=l133 sig_type=std_logic lab=VSS}
T {reset, speed not critical} 340 3640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 3600 0 0 {name=MRPN l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3630 0 0 {name=l134 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 580 3600 0 0 {name=l135 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 620 3570 0 0 {name=l136 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 620 3600 0 0 {name=l137 sig_type=std_logic lab=VDDA}
T {reset, passes the upper output swing} 640 3640 0 0 0.15 0.15 {}
T {----------------------------------------
Side N: top plate switches
----------------------------------------} 0 3880 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4000 0 0 {name=MTVN l=0.45u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3970 0 0 {name=l138 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} -20 4000 0 0 {name=l139 sig_type=std_logic lab=P1}
C {lab_pin.sym} 20 4030 0 0 {name=l140 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 20 4000 0 0 {name=l141 sig_type=std_logic lab=VSS}
T {opens first, sets the sampled charge} 40 4040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 4000 0 0 {name=MTSN l=0.45u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3970 0 0 {name=l142 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 280 4000 0 0 {name=l143 sig_type=std_logic lab=P2}
C {lab_pin.sym} 320 4030 0 0 {name=l144 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 320 4000 0 0 {name=l145 sig_type=std_logic lab=VSS}
T {in the settling path, Ron*C below 1 ns on 7.4 pF} 340 4040 0 0 0.15 0.15 {}
T {----------------------------------------
Side N: x2 sampling capacitor
----------------------------------------} 0 4280 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 4400 0 0 {name=CXN[124:0] model=cap_cmim w=4.566u l=4.566u m=1 spiceprefix=X}
C {lab_pin.sym} 0 4370 0 0 {name=l146 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 0 4430 0 0 {name=l147 sig_type=std_logic lab=BXN}
T {Cx2 125 units, 5/6 of Ci3} 40 4440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 4400 0 0 {name=MINXN l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 4370 0 0 {name=l148 sig_type=std_logic lab=BXN}
C {lab_pin.sym} 280 4400 0 0 {name=l149 sig_type=std_logic lab=P1D}
C {lab_pin.sym} 320 4430 0 0 {name=l150 sig_type=std_logic lab=INN}
C {lab_pin.sym} 320 4400 0 0 {name=l151 sig_type=std_logic lab=VSS}
T {x2 sampling, Ron*C about 3 ns, band-limits ota2 noise} 340 4440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 4400 0 0 {name=MIPXN l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 4430 0 0 {name=l152 sig_type=std_logic lab=BXN}
C {lab_pin.sym} 580 4400 0 0 {name=l153 sig_type=std_logic lab=P1DB}
C {lab_pin.sym} 620 4370 0 0 {name=l154 sig_type=std_logic lab=INN}
C {lab_pin.sym} 620 4400 0 0 {name=l155 sig_type=std_logic lab=VDDA}
T {twice the NMOS for a flat Ron} 640 4440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 4400 0 0 {name=MCWXN l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 4370 0 0 {name=l156 sig_type=std_logic lab=BXN}
C {lab_pin.sym} 880 4400 0 0 {name=l157 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 920 4430 0 0 {name=l158 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 920 4400 0 0 {name=l159 sig_type=std_logic lab=VSS}
T {plate to VCM in phi2} 940 4440 0 0 0.15 0.15 {}
T {----------------------------------------
Side N: y1 DAC capacitor
----------------------------------------} 0 4680 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 4800 0 0 {name=CYN[46:0] model=cap_cmim w=4.566u l=4.566u m=1 spiceprefix=X}
C {lab_pin.sym} 0 4770 0 0 {name=l160 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 0 4830 0 0 {name=l161 sig_type=std_logic lab=BYN}
T {Cy1 47 units, 5/16 of Ci3 rounded} 40 4840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 4800 0 0 {name=MCVYN l=0.45u w=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 4770 0 0 {name=l162 sig_type=std_logic lab=BYN}
C {lab_pin.sym} 280 4800 0 0 {name=l163 sig_type=std_logic lab=P1D}
C {lab_pin.sym} 320 4830 0 0 {name=l164 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 320 4800 0 0 {name=l165 sig_type=std_logic lab=VSS}
T {plate to VCM in phi1} 340 4840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 4800 0 0 {name=MRFYN l=0.45u w=21u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 4830 0 0 {name=l166 sig_type=std_logic lab=BYN}
C {lab_pin.sym} 580 4800 0 0 {name=l167 sig_type=std_logic lab=YNB}
C {lab_pin.sym} 620 4770 0 0 {name=l168 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 620 4800 0 0 {name=l169 sig_type=std_logic lab=VDDA}
T {to VREFP, sized for Ron*C below 1 ns} 640 4840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 4800 0 0 {name=MRNYN l=0.45u w=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 4770 0 0 {name=l170 sig_type=std_logic lab=BYN}
C {lab_pin.sym} 880 4800 0 0 {name=l171 sig_type=std_logic lab=YP}
C {lab_pin.sym} 920 4830 0 0 {name=l172 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 920 4800 0 0 {name=l173 sig_type=std_logic lab=VSS}
T {to VREFN, full gate drive} 940 4840 0 0 0.15 0.15 {}
T {----------------------------------------
Side N: resonator capacitor
----------------------------------------} 0 5080 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 5200 0 0 {name=CGN1 model=cap_cmim w=8.626u l=8.626u m=1 spiceprefix=X}
C {lab_pin.sym} 0 5170 0 0 {name=l174 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 0 5230 0 0 {name=l175 sig_type=std_logic lab=BGN}
T {Cg 113 fF, inputs crossed for -g x4} 40 5240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 5200 0 0 {name=MINGN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 5170 0 0 {name=l176 sig_type=std_logic lab=BGN}
C {lab_pin.sym} 280 5200 0 0 {name=l177 sig_type=std_logic lab=P1D}
C {lab_pin.sym} 320 5230 0 0 {name=l178 sig_type=std_logic lab=FBP}
C {lab_pin.sym} 320 5200 0 0 {name=l179 sig_type=std_logic lab=VSS}
T {input sampling, Ron*C about 1 ns} 340 5240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 5200 0 0 {name=MIPGN l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 5230 0 0 {name=l180 sig_type=std_logic lab=BGN}
C {lab_pin.sym} 580 5200 0 0 {name=l181 sig_type=std_logic lab=P1DB}
C {lab_pin.sym} 620 5170 0 0 {name=l182 sig_type=std_logic lab=FBP}
C {lab_pin.sym} 620 5200 0 0 {name=l183 sig_type=std_logic lab=VDDA}
T {twice the NMOS for a flat Ron} 640 5240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 5200 0 0 {name=MCWGN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 5170 0 0 {name=l184 sig_type=std_logic lab=BGN}
C {lab_pin.sym} 880 5200 0 0 {name=l185 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 920 5230 0 0 {name=l186 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 920 5200 0 0 {name=l187 sig_type=std_logic lab=VSS}
T {plate to VCM in phi2} 940 5240 0 0 0.15 0.15 {}
T {----------------------------------------
Side N: 3-bit DAC, seven elements of 8 units
----------------------------------------} 0 5480 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 5600 0 0 {name=CD0N[7:0] model=cap_cmim w=4.566u l=4.566u m=1 spiceprefix=X}
C {lab_pin.sym} 0 5570 0 0 {name=l188 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 0 5630 0 0 {name=l189 sig_type=std_logic lab=BD0N}
T {element 0, 8 units, 3/56 of Ci3 each} 40 5640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 5600 0 0 {name=CD1N[7:0] model=cap_cmim w=4.566u l=4.566u m=1 spiceprefix=X}
C {lab_pin.sym} 300 5570 0 0 {name=l190 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 300 5630 0 0 {name=l191 sig_type=std_logic lab=BD1N}
T {element 1, 8 units} 340 5640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 5600 0 0 {name=CD2N[7:0] model=cap_cmim w=4.566u l=4.566u m=1 spiceprefix=X}
C {lab_pin.sym} 600 5570 0 0 {name=l192 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 600 5630 0 0 {name=l193 sig_type=std_logic lab=BD2N}
T {element 2, 8 units} 640 5640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 5600 0 0 {name=CD3N[7:0] model=cap_cmim w=4.566u l=4.566u m=1 spiceprefix=X}
C {lab_pin.sym} 900 5570 0 0 {name=l194 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 900 5630 0 0 {name=l195 sig_type=std_logic lab=BD3N}
T {element 3, 8 units} 940 5640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 5600 0 0 {name=CD4N[7:0] model=cap_cmim w=4.566u l=4.566u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 5570 0 0 {name=l196 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 1200 5630 0 0 {name=l197 sig_type=std_logic lab=BD4N}
T {element 4, 8 units} 1240 5640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1500 5600 0 0 {name=CD5N[7:0] model=cap_cmim w=4.566u l=4.566u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 5570 0 0 {name=l198 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 1500 5630 0 0 {name=l199 sig_type=std_logic lab=BD5N}
T {element 5, 8 units} 1540 5640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1800 5600 0 0 {name=CD6N[7:0] model=cap_cmim w=4.566u l=4.566u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 5570 0 0 {name=l200 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 1800 5630 0 0 {name=l201 sig_type=std_logic lab=BD6N}
T {element 6, 8 units} 1840 5640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 5800 0 0 {name=MCVDN[6:0] l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5770 0 0 {name=l202 sig_type=std_logic lab=BD6N,BD5N,BD4N,BD3N,BD2N,BD1N,BD0N}
C {lab_pin.sym} -20 5800 0 0 {name=l203 sig_type=std_logic lab=P1D}
C {lab_pin.sym} 20 5830 0 0 {name=l204 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 20 5800 0 0 {name=l205 sig_type=std_logic lab=VSS}
T {plates to VCM in phi1} 40 5840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 5800 0 0 {name=MRFDN[6:0] l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 5830 0 0 {name=l206 sig_type=std_logic lab=BD6N,BD5N,BD4N,BD3N,BD2N,BD1N,BD0N}
C {lab_pin.sym} 280 5800 0 0 {name=l207 sig_type=std_logic lab=TNB6,TNB5,TNB4,TNB3,TNB2,TNB1,TNB0}
C {lab_pin.sym} 320 5770 0 0 {name=l208 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 320 5800 0 0 {name=l209 sig_type=std_logic lab=VDDA}
T {to VREFP, Ron*C below 1 ns on 256 fF} 340 5840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 5800 0 0 {name=MRNDN[6:0] l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 5770 0 0 {name=l210 sig_type=std_logic lab=BD6N,BD5N,BD4N,BD3N,BD2N,BD1N,BD0N}
C {lab_pin.sym} 580 5800 0 0 {name=l211 sig_type=std_logic lab=TP6,TP5,TP4,TP3,TP2,TP1,TP0}
C {lab_pin.sym} 620 5830 0 0 {name=l212 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 620 5800 0 0 {name=l213 sig_type=std_logic lab=VSS}
T {to VREFN, full gate drive} 640 5840 0 0 0.15 0.15 {}
T {----------------------------------------
Side N: switched-capacitor CMFB
----------------------------------------} 0 6080 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 6200 0 0 {name=CFN model=cap_cmim w=12.804u l=12.804u m=1 spiceprefix=X}
C {lab_pin.sym} 0 6170 0 0 {name=l214 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 0 6230 0 0 {name=l215 sig_type=std_logic lab=CMFB}
T {sense capacitor, small load on the output} 40 6240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 6200 0 0 {name=CSN model=cap_cmim w=9.023u l=9.023u m=1 spiceprefix=X}
C {lab_pin.sym} 300 6170 0 0 {name=l216 sig_type=std_logic lab=CAN}
C {lab_pin.sym} 300 6230 0 0 {name=l217 sig_type=std_logic lab=CBN}
T {half of CF, refresh step stays small} 340 6240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 6200 0 0 {name=MCANN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 6170 0 0 {name=l218 sig_type=std_logic lab=CAN}
C {lab_pin.sym} 580 6200 0 0 {name=l219 sig_type=std_logic lab=P2}
C {lab_pin.sym} 620 6230 0 0 {name=l220 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 620 6200 0 0 {name=l221 sig_type=std_logic lab=VSS}
T {minimum useful, tiny capacitor} 640 6240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 6200 0 0 {name=MCAPN l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 6230 0 0 {name=l222 sig_type=std_logic lab=CAN}
C {lab_pin.sym} 880 6200 0 0 {name=l223 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 920 6170 0 0 {name=l224 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 920 6200 0 0 {name=l225 sig_type=std_logic lab=VDDA}
T {passes the upper output swing} 940 6240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 6200 0 0 {name=MCAVN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 6170 0 0 {name=l226 sig_type=std_logic lab=CAN}
C {lab_pin.sym} 1180 6200 0 0 {name=l227 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1220 6230 0 0 {name=l228 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1220 6200 0 0 {name=l229 sig_type=std_logic lab=VSS}
T {tiny capacitor} 1240 6240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 6200 0 0 {name=MCBNN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 6170 0 0 {name=l230 sig_type=std_logic lab=CBN}
C {lab_pin.sym} 1480 6200 0 0 {name=l231 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1520 6230 0 0 {name=l232 sig_type=std_logic lab=CMFB}
C {lab_pin.sym} 1520 6200 0 0 {name=l233 sig_type=std_logic lab=VSS}
T {node near 0.8 V, NMOS suffices} 1540 6240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 6200 0 0 {name=MCBRN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 6170 0 0 {name=l234 sig_type=std_logic lab=CBN}
C {lab_pin.sym} 1780 6200 0 0 {name=l235 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1820 6230 0 0 {name=l236 sig_type=std_logic lab=CMREF}
C {lab_pin.sym} 1820 6200 0 0 {name=l237 sig_type=std_logic lab=VSS}
T {tiny capacitor} 1840 6240 0 0 0.15 0.15 {}
