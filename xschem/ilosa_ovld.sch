v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================\nilosa_ovld.sch  Stage-2 overload detector and reset\n============================================================} -400 -250 0 0 0.3 0.3 {}
T {Four full-scale flash codes in a row never occur below 0 dBFS\nin the ideal loop (longest run two), so four mean overload.} -400 -150 0 0 0.2 0.2 {}
C {iopin.sym} -300 150 0 0 {name=p1 lab=VDDD}
C {iopin.sym} -300 190 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 230 0 0 {name=p3 lab=CLK}
C {ipin.sym} -300 270 0 0 {name=p4 lab=RST_N}
C {ipin.sym} -300 310 0 0 {name=p5 lab=Y2T0}
C {ipin.sym} -300 350 0 0 {name=p6 lab=Y2T6}
C {opin.sym} -300 390 0 0 {name=p7 lab=RST2_N}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 150 0 0 {name=x1 VDD=VDDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 160 150 0 0 {name=l1 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 240 150 0 0 {name=l2 sig_type=std_logic lab=CLK_B}
T {samples on the falling CLK edge, as the NCF} 310 140 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 620 150 0 0 {name=x2 VDD=VDDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 580 150 0 0 {name=l3 sig_type=std_logic lab=Y2T0}
C {lab_pin.sym} 660 150 0 0 {name=l4 sig_type=std_logic lab=LOW}
T {every flash output low} 730 140 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1040 150 0 0 {name=x3 VDD=VDDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 980 130 0 0 {name=l5 sig_type=std_logic lab=Y2T6}
C {lab_pin.sym} 980 170 0 0 {name=l6 sig_type=std_logic lab=LOW}
C {lab_pin.sym} 1100 150 0 0 {name=l7 sig_type=std_logic lab=IN_RANGE}
T {neither full-scale code} 1150 140 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1460 150 0 0 {name=x4 VDD=VDDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1400 130 0 0 {name=l8 sig_type=std_logic lab=IN_RANGE}
C {lab_pin.sym} 1400 170 0 0 {name=l9 sig_type=std_logic lab=COUNT0}
C {lab_pin.sym} 1520 150 0 0 {name=l10 sig_type=std_logic lab=COUNT0_NEXT}
T {count of full-scale periods} 1570 140 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_xnor2_1.sym} 200 350 0 0 {name=x5 VDD=VDDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 140 330 0 0 {name=l11 sig_type=std_logic lab=COUNT1}
C {lab_pin.sym} 140 370 0 0 {name=l12 sig_type=std_logic lab=COUNT0}
C {lab_pin.sym} 260 350 0 0 {name=l13 sig_type=std_logic lab=CARRY_B}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 620 350 0 0 {name=x6 VDD=VDDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 560 330 0 0 {name=l14 sig_type=std_logic lab=IN_RANGE}
C {lab_pin.sym} 560 370 0 0 {name=l15 sig_type=std_logic lab=CARRY_B}
C {lab_pin.sym} 680 350 0 0 {name=l16 sig_type=std_logic lab=COUNT1_NEXT}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 1040 350 0 0 {name=x7 VDD=VDDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 980 310 0 0 {name=l17 sig_type=std_logic lab=IN_RANGE}
C {lab_pin.sym} 980 350 0 0 {name=l18 sig_type=std_logic lab=COUNT1_B}
C {lab_pin.sym} 980 390 0 0 {name=l19 sig_type=std_logic lab=COUNT0_B}
C {lab_pin.sym} 1100 350 0 0 {name=l20 sig_type=std_logic lab=OVERLOAD_NEXT}
T {fourth full-scale period in a row} 1150 340 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1460 350 0 0 {name=x8 VDD=VDDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1370 330 0 0 {name=l21 sig_type=std_logic lab=CLK_B}
C {lab_pin.sym} 1370 350 0 0 {name=l22 sig_type=std_logic lab=COUNT0_NEXT}
C {lab_pin.sym} 1370 370 0 0 {name=l23 sig_type=std_logic lab=RST_N}
C {lab_pin.sym} 1550 330 0 0 {name=l24 sig_type=std_logic lab=COUNT0}
C {lab_pin.sym} 1550 350 0 0 {name=l25 sig_type=std_logic lab=COUNT0_B}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 200 550 0 0 {name=x9 VDD=VDDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 110 530 0 0 {name=l26 sig_type=std_logic lab=CLK_B}
C {lab_pin.sym} 110 550 0 0 {name=l27 sig_type=std_logic lab=COUNT1_NEXT}
C {lab_pin.sym} 110 570 0 0 {name=l28 sig_type=std_logic lab=RST_N}
C {lab_pin.sym} 290 530 0 0 {name=l29 sig_type=std_logic lab=COUNT1}
C {lab_pin.sym} 290 550 0 0 {name=l30 sig_type=std_logic lab=COUNT1_B}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 620 550 0 0 {name=x10 VDD=VDDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 530 530 0 0 {name=l31 sig_type=std_logic lab=CLK_B}
C {lab_pin.sym} 530 550 0 0 {name=l32 sig_type=std_logic lab=OVERLOAD_NEXT}
C {lab_pin.sym} 530 570 0 0 {name=l33 sig_type=std_logic lab=RST_N}
C {lab_pin.sym} 710 530 0 0 {name=l34 sig_type=std_logic lab=OVERLOAD}
C {lab_pin.sym} 710 550 0 0 {name=l35 sig_type=std_logic lab=OVERLOAD_B}
T {holds stage 2 in reset for one period} 730 540 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1040 550 0 0 {name=x11 VDD=VDDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 980 530 0 0 {name=l36 sig_type=std_logic lab=RST_N}
C {lab_pin.sym} 980 570 0 0 {name=l37 sig_type=std_logic lab=OVERLOAD_B}
C {lab_pin.sym} 1100 550 0 0 {name=l38 sig_type=std_logic lab=RST2_N}
T {stage-2 reset, low active} 1150 540 0 0 0.2 0.2 {}
