v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ilosa_dacsel.sch  DAC reference selects gated by the phi2 lag
------------------------------------------------------------} -400 -400 0 0 0.4 0.4 {}
C {iopin.sym} -300 150 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 190 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 230 0 0 {name=p3 lab=P2D}
C {ipin.sym} -300 310 0 0 {name=p5 lab=Y}
C {ipin.sym} -300 350 0 0 {name=p6 lab=Y_B}
C {ipin.sym} -300 390 0 0 {name=p7 lab=T0}
C {ipin.sym} -300 430 0 0 {name=p8 lab=T1}
C {ipin.sym} -300 470 0 0 {name=p9 lab=T2}
C {ipin.sym} -300 510 0 0 {name=p10 lab=T3}
C {ipin.sym} -300 550 0 0 {name=p11 lab=T4}
C {ipin.sym} -300 590 0 0 {name=p12 lab=T5}
C {ipin.sym} -300 630 0 0 {name=p13 lab=T6}
C {ipin.sym} -300 670 0 0 {name=p14 lab=TB0}
C {ipin.sym} -300 710 0 0 {name=p15 lab=TB1}
C {ipin.sym} -300 750 0 0 {name=p16 lab=TB2}
C {ipin.sym} -300 790 0 0 {name=p17 lab=TB3}
C {ipin.sym} -300 830 0 0 {name=p18 lab=TB4}
C {ipin.sym} -300 870 0 0 {name=p19 lab=TB5}
C {ipin.sym} -300 910 0 0 {name=p20 lab=TB6}
C {opin.sym} -300 950 0 0 {name=p21 lab=YPB}
C {opin.sym} -300 990 0 0 {name=p22 lab=YP}
C {opin.sym} -300 1030 0 0 {name=p23 lab=YNB}
C {opin.sym} -300 1070 0 0 {name=p24 lab=YN}
C {opin.sym} -300 1110 0 0 {name=p25 lab=TPB0}
C {opin.sym} -300 1150 0 0 {name=p26 lab=TPB1}
C {opin.sym} -300 1190 0 0 {name=p27 lab=TPB2}
C {opin.sym} -300 1230 0 0 {name=p28 lab=TPB3}
C {opin.sym} -300 1270 0 0 {name=p29 lab=TPB4}
C {opin.sym} -300 1310 0 0 {name=p30 lab=TPB5}
C {opin.sym} -300 1350 0 0 {name=p31 lab=TPB6}
C {opin.sym} -300 1390 0 0 {name=p32 lab=TP0}
C {opin.sym} -300 1430 0 0 {name=p33 lab=TP1}
C {opin.sym} -300 1470 0 0 {name=p34 lab=TP2}
C {opin.sym} -300 1510 0 0 {name=p35 lab=TP3}
C {opin.sym} -300 1550 0 0 {name=p36 lab=TP4}
C {opin.sym} -300 1590 0 0 {name=p37 lab=TP5}
C {opin.sym} -300 1630 0 0 {name=p38 lab=TP6}
C {opin.sym} -300 1670 0 0 {name=p39 lab=TNB0}
C {opin.sym} -300 1710 0 0 {name=p40 lab=TNB1}
C {opin.sym} -300 1750 0 0 {name=p41 lab=TNB2}
C {opin.sym} -300 1790 0 0 {name=p42 lab=TNB3}
C {opin.sym} -300 1830 0 0 {name=p43 lab=TNB4}
C {opin.sym} -300 1870 0 0 {name=p44 lab=TNB5}
C {opin.sym} -300 1910 0 0 {name=p45 lab=TNB6}
C {opin.sym} -300 1950 0 0 {name=p46 lab=TN0}
C {opin.sym} -300 1990 0 0 {name=p47 lab=TN1}
C {opin.sym} -300 2030 0 0 {name=p48 lab=TN2}
C {opin.sym} -300 2070 0 0 {name=p49 lab=TN3}
C {opin.sym} -300 2110 0 0 {name=p50 lab=TN4}
C {opin.sym} -300 2150 0 0 {name=p51 lab=TN5}
C {opin.sym} -300 2190 0 0 {name=p52 lab=TN6}
T {----------------------------------------
y1 selects, both polarities
----------------------------------------} 0 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MP_Y_PHASE[1:0] l=0.4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l1 sig_type=std_logic lab=YPB,YNB}
C {lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 20 170 0 0 {name=l3 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 200 0 0 {name=l4 sig_type=std_logic lab=VDDA}
T {nand pull-up, 0.6 pF of switch gates in all four integrators} 40 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 200 0 0 {name=MP_Y_BIT[1:0] l=0.4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 0 {name=l5 sig_type=std_logic lab=YPB,YNB}
C {lab_pin.sym} 280 200 0 0 {name=l6 sig_type=std_logic lab=Y,Y_B}
C {lab_pin.sym} 320 170 0 0 {name=l7 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 320 200 0 0 {name=l8 sig_type=std_logic lab=VDDA}
T {matches the phase pull-up} 340 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MN_Y_PHASE[1:0] l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l9 sig_type=std_logic lab=YPB,YNB}
C {lab_pin.sym} 580 200 0 0 {name=l10 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 620 230 0 0 {name=l11 sig_type=std_logic lab=YPB_STACK,YNB_STACK}
C {lab_pin.sym} 620 200 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {series pair, same fall as the pull-up rise} 640 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 200 0 0 {name=MN_Y_BIT[1:0] l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l13 sig_type=std_logic lab=YPB_STACK,YNB_STACK}
C {lab_pin.sym} 880 200 0 0 {name=l14 sig_type=std_logic lab=Y,Y_B}
C {lab_pin.sym} 920 230 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 200 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {series pair with the phase NMOS} 940 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=MP_Y[1:0] l=0.4u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 0 {name=l17 sig_type=std_logic lab=YP,YN}
C {lab_pin.sym} 1180 200 0 0 {name=l18 sig_type=std_logic lab=YPB,YNB}
C {lab_pin.sym} 1220 170 0 0 {name=l19 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1220 200 0 0 {name=l20 sig_type=std_logic lab=VDDA}
T {inverter for the true select} 1240 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 200 0 0 {name=MN_Y[1:0] l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l21 sig_type=std_logic lab=YP,YN}
C {lab_pin.sym} 1480 200 0 0 {name=l22 sig_type=std_logic lab=YPB,YNB}
C {lab_pin.sym} 1520 230 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 200 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {inverter pull-down, half the PMOS} 1540 240 0 0 0.15 0.15 {}
T {----------------------------------------
Thermometer selects, P side then N side
----------------------------------------} 0 400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MP_T_PHASE[13:0] l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l25 sig_type=std_logic lab=TPB6,TPB5,TPB4,TPB3,TPB2,TPB1,TPB0,TNB6,TNB5,TNB4,TNB3,TNB2,TNB1,TNB0}
C {lab_pin.sym} -20 600 0 0 {name=l26 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 20 570 0 0 {name=l27 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 600 0 0 {name=l28 sig_type=std_logic lab=VDDA}
T {nand pull-up, 0.3 pF of DAC switch gates in INT3 and INT4} 40 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 600 0 0 {name=MP_T_BIT[13:0] l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 630 0 0 {name=l29 sig_type=std_logic lab=TPB6,TPB5,TPB4,TPB3,TPB2,TPB1,TPB0,TNB6,TNB5,TNB4,TNB3,TNB2,TNB1,TNB0}
C {lab_pin.sym} 280 600 0 0 {name=l30 sig_type=std_logic lab=T6,T5,T4,T3,T2,T1,T0,TB6,TB5,TB4,TB3,TB2,TB1,TB0}
C {lab_pin.sym} 320 570 0 0 {name=l31 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 320 600 0 0 {name=l32 sig_type=std_logic lab=VDDA}
T {matches the phase pull-up} 340 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=MN_T_PHASE[13:0] l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l33 sig_type=std_logic lab=TPB6,TPB5,TPB4,TPB3,TPB2,TPB1,TPB0,TNB6,TNB5,TNB4,TNB3,TNB2,TNB1,TNB0}
C {lab_pin.sym} 580 600 0 0 {name=l34 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 620 630 0 0 {name=l35 sig_type=std_logic lab=TPB6_STACK,TPB5_STACK,TPB4_STACK,TPB3_STACK,TPB2_STACK,TPB1_STACK,TPB0_STACK,TNB6_STACK,TNB5_STACK,TNB4_STACK,TNB3_STACK,TNB2_STACK,TNB1_STACK,TNB0_STACK}
C {lab_pin.sym} 620 600 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {series pair, same fall as the pull-up rise} 640 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 600 0 0 {name=MN_T_BIT[13:0] l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l37 sig_type=std_logic lab=TPB6_STACK,TPB5_STACK,TPB4_STACK,TPB3_STACK,TPB2_STACK,TPB1_STACK,TPB0_STACK,TNB6_STACK,TNB5_STACK,TNB4_STACK,TNB3_STACK,TNB2_STACK,TNB1_STACK,TNB0_STACK}
C {lab_pin.sym} 880 600 0 0 {name=l38 sig_type=std_logic lab=T6,T5,T4,T3,T2,T1,T0,TB6,TB5,TB4,TB3,TB2,TB1,TB0}
C {lab_pin.sym} 920 630 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 600 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {series pair with the phase NMOS} 940 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=MP_T[13:0] l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 0 {name=l41 sig_type=std_logic lab=TP6,TP5,TP4,TP3,TP2,TP1,TP0,TN6,TN5,TN4,TN3,TN2,TN1,TN0}
C {lab_pin.sym} 1180 600 0 0 {name=l42 sig_type=std_logic lab=TPB6,TPB5,TPB4,TPB3,TPB2,TPB1,TPB0,TNB6,TNB5,TNB4,TNB3,TNB2,TNB1,TNB0}
C {lab_pin.sym} 1220 570 0 0 {name=l43 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1220 600 0 0 {name=l44 sig_type=std_logic lab=VDDA}
T {inverter for the true select} 1240 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 600 0 0 {name=MN_T[13:0] l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l45 sig_type=std_logic lab=TP6,TP5,TP4,TP3,TP2,TP1,TP0,TN6,TN5,TN4,TN3,TN2,TN1,TN0}
C {lab_pin.sym} 1480 600 0 0 {name=l46 sig_type=std_logic lab=TPB6,TPB5,TPB4,TPB3,TPB2,TPB1,TPB0,TNB6,TNB5,TNB4,TNB3,TNB2,TNB1,TNB0}
C {lab_pin.sym} 1520 630 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 600 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {inverter pull-down, half the PMOS} 1540 640 0 0 0.15 0.15 {}
