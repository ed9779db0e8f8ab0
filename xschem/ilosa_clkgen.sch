v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================\nilosa_clkgen.sch  Non-overlapping phase and strobe generator\n============================================================} -400 -250 0 0 0.3 0.3 {}
C {iopin.sym} -300 150 0 0 {name=p1 lab=VDDD}
C {iopin.sym} -300 190 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 230 0 0 {name=p3 lab=CLK}
C {opin.sym} -300 270 0 0 {name=p4 lab=P1}
C {opin.sym} -300 310 0 0 {name=p5 lab=P1D}
C {opin.sym} -300 350 0 0 {name=p6 lab=P2}
C {opin.sym} -300 390 0 0 {name=p7 lab=P2D}
C {opin.sym} -300 430 0 0 {name=p8 lab=STB}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 150 0 0 {name=x1 VDD=VDDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 160 150 0 0 {name=l1 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 240 150 0 0 {name=l2 sig_type=std_logic lab=CLK_B}
T {phase 1 follows CLK high} 310 140 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 620 150 0 0 {name=x2 VDD=VDDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 560 130 0 0 {name=l3 sig_type=std_logic lab=CLK_B}
C {lab_pin.sym} 560 170 0 0 {name=l4 sig_type=std_logic lab=HOLD2}
C {lab_pin.sym} 680 150 0 0 {name=l5 sig_type=std_logic lab=P1}
T {waits for the other phase to end} 730 140 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 200 310 0 0 {name=x3 VDD=VDDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 160 310 0 0 {name=l6 sig_type=std_logic lab=P1}
C {lab_pin.sym} 240 310 0 0 {name=l7 sig_type=std_logic lab=P1D}
T {bottom-plate lag} 310 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 370 0 0 {name=C1 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 400 340 0 0 {name=l8 sig_type=std_logic lab=P1D}
C {lab_pin.sym} 400 400 0 0 {name=l9 sig_type=std_logic lab=VSS}
T {218 fF, 1.0 ns lag at tt} 440 360 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1040 310 0 0 {name=x4 VDD=VDDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1000 310 0 0 {name=l10 sig_type=std_logic lab=P1D}
C {lab_pin.sym} 1080 310 0 0 {name=l11 sig_type=std_logic lab=HOLD1}
T {non-overlap gap} 1150 300 0 0 0.2 0.2 {}
T {No load: the level shifters are slower to rise than to fall,\nwhich leaves a 1.7 ns gap at fast_cold already. Any load here\nwould come off phi2 at the slow corners.} 1150 340 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 200 550 0 0 {name=x5 VDD=VDDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 140 530 0 0 {name=l12 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 140 570 0 0 {name=l13 sig_type=std_logic lab=HOLD1}
C {lab_pin.sym} 260 550 0 0 {name=l14 sig_type=std_logic lab=P2}
T {waits for the other phase to end} 310 540 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 200 710 0 0 {name=x6 VDD=VDDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 160 710 0 0 {name=l15 sig_type=std_logic lab=P2}
C {lab_pin.sym} 240 710 0 0 {name=l16 sig_type=std_logic lab=P2D}
T {bottom-plate lag} 310 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 770 0 0 {name=C2 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 400 740 0 0 {name=l17 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 400 800 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {as C1} 440 760 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1040 710 0 0 {name=x7 VDD=VDDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1000 710 0 0 {name=l19 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 1080 710 0 0 {name=l20 sig_type=std_logic lab=HOLD2}
T {non-overlap gap} 1150 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1240 770 0 0 {name=C3 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1240 740 0 0 {name=l21 sig_type=std_logic lab=HOLD2}
C {lab_pin.sym} 1240 800 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {152 fF: the DAC selects trail P2D, so phase 1\nwaits 0.3 ns longer than phase 2 at fast_cold} 1280 760 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 200 950 0 0 {name=x8 VDD=VDDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 140 930 0 0 {name=l23 sig_type=std_logic lab=P2}
C {lab_pin.sym} 140 970 0 0 {name=l24 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 260 950 0 0 {name=l25 sig_type=std_logic lab=STB}
T {strobe after phase 2 and its lag} 310 940 0 0 0.2 0.2 {}
