v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ilosa_ota1.sch  Two-stage Miller opamp of integrator 1
------------------------------------------------------------} -400 -400 0 0 0.4 0.4 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 20 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 40 0 0 {name=p3 lab=IB}
C {ipin.sym} -300 60 0 0 {name=p4 lab=INP}
C {ipin.sym} -300 80 0 0 {name=p5 lab=INN}
C {opin.sym} -300 100 0 0 {name=p6 lab=OUTP}
C {opin.sym} -300 120 0 0 {name=p7 lab=OUTN}
C {ipin.sym} -300 140 0 0 {name=p8 lab=CMFB}
C {opin.sym} -300 160 0 0 {name=p9 lab=CMREF}
T {----------------------------------------
Bias and common-mode control
----------------------------------------} 0 80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MB l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l1 sig_type=std_logic lab=IB}
C {lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 170 0 0 {name=l3 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 200 0 0 {name=l4 sig_type=std_logic lab=VDDA}
T {unit mirror diode, 10 uA at about 0.9 V} 40 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 200 0 0 {name=MBN l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 0 {name=l5 sig_type=std_logic lab=CMREF}
C {lab_pin.sym} 280 200 0 0 {name=l6 sig_type=std_logic lab=IB}
C {lab_pin.sym} 320 170 0 0 {name=l7 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 320 200 0 0 {name=l8 sig_type=std_logic lab=VDDA}
T {unit copy for the NMOS reference} 340 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MNR l=4u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l9 sig_type=std_logic lab=CMREF}
C {lab_pin.sym} 580 200 0 0 {name=l10 sig_type=std_logic lab=CMREF}
C {lab_pin.sym} 620 230 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {unit NMOS diode, same W/L density as the loads} 640 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 200 0 0 {name=MCS l=4u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l13 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 880 200 0 0 {name=l14 sig_type=std_logic lab=CMFB}
C {lab_pin.sym} 920 230 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 200 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {replica of MNR, so CMFB rests at CMREF} 940 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=MCD l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 0 {name=l17 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1180 200 0 0 {name=l18 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1220 170 0 0 {name=l19 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1220 200 0 0 {name=l20 sig_type=std_logic lab=VDDA}
T {unit diode for the steered tail half} 1240 240 0 0 0.15 0.15 {}
T {----------------------------------------
Input stage
----------------------------------------} 0 480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MT1 l=1u w=310.1u ng=14 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l21 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 600 0 0 {name=l22 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 570 0 0 {name=l23 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 600 0 0 {name=l24 sig_type=std_logic lab=VDDA}
T {fixed tail part, 31 units; with MT2 at rest it balances the 36 load units at the loads' drain voltage} 40 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 600 0 0 {name=MT2 l=1u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 630 0 0 {name=l25 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 280 600 0 0 {name=l26 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 320 570 0 0 {name=l27 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 320 600 0 0 {name=l28 sig_type=std_logic lab=VDDA}
T {steered tail part, 6 units, sets CM loop gain} 340 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 600 0 0 {name=M1 l=0.5u w=800u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 630 0 0 {name=l29 sig_type=std_logic lab=X1}
C {lab_pin.sym} 580 600 0 0 {name=l30 sig_type=std_logic lab=INP}
C {lab_pin.sym} 620 570 0 0 {name=l31 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 620 600 0 0 {name=l32 sig_type=std_logic lab=VDDA}
T {near weak inversion for gm1, 2.5 mS} 640 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 600 0 0 {name=M2 l=0.5u w=800u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 630 0 0 {name=l33 sig_type=std_logic lab=X2}
C {lab_pin.sym} 880 600 0 0 {name=l34 sig_type=std_logic lab=INN}
C {lab_pin.sym} 920 570 0 0 {name=l35 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 920 600 0 0 {name=l36 sig_type=std_logic lab=VDDA}
T {matched to M1} 940 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 600 0 0 {name=M3 l=4u w=90u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l37 sig_type=std_logic lab=X1}
C {lab_pin.sym} 1180 600 0 0 {name=l38 sig_type=std_logic lab=CMREF}
C {lab_pin.sym} 1220 630 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 600 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {load, 18 times MNR, sets 180 uA per side; long and narrow for a low gm against the input pair} 1240 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 600 0 0 {name=M4 l=4u w=90u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l41 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1480 600 0 0 {name=l42 sig_type=std_logic lab=CMREF}
C {lab_pin.sym} 1520 630 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 600 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {matched to M3} 1540 640 0 0 0.15 0.15 {}
T {----------------------------------------
Output stage and compensation
----------------------------------------} 0 880 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=M5 l=1u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l45 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -20 1000 0 0 {name=l46 sig_type=std_logic lab=X1}
C {lab_pin.sym} 20 1030 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1000 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {gm2 for the second pole, 2.2 mS} 40 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1000 0 0 {name=M6 l=1u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 0 {name=l49 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 280 1000 0 0 {name=l50 sig_type=std_logic lab=X2}
C {lab_pin.sym} 320 1030 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1000 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {matched to M5} 340 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1000 0 0 {name=M7 l=0.5u w=90u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1030 0 0 {name=l53 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 580 1000 0 0 {name=l54 sig_type=std_logic lab=G7}
C {lab_pin.sym} 620 970 0 0 {name=l55 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 620 1000 0 0 {name=l56 sig_type=std_logic lab=VDDA}
T {class-AB pull-up, nine M11 fingers; L = 0.5 um keeps the G7 pole near 200 MHz} 640 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1000 0 0 {name=M8 l=0.5u w=90u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1030 0 0 {name=l57 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 880 1000 0 0 {name=l58 sig_type=std_logic lab=G8}
C {lab_pin.sym} 920 970 0 0 {name=l59 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 920 1000 0 0 {name=l60 sig_type=std_logic lab=VDDA}
T {matched to M7} 940 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1000 0 0 {name=CC1 model=cap_cmim w=63.05u l=63.05u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 970 0 0 {name=l61 sig_type=std_logic lab=X1}
C {lab_pin.sym} 1200 1030 0 0 {name=l62 sig_type=std_logic lab=Z1}
T {Miller cap 12 pF, as two 6 pF units since MIM.g caps one MIM at 5625 um2; 16 pF missed INT1 settling} 1240 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1000 0 0 {name=CC2 model=cap_cmim w=63.05u l=63.05u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 970 0 0 {name=l63 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1500 1030 0 0 {name=l64 sig_type=std_logic lab=Z2}
T {matched to CC1} 1540 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2400 1000 0 0 {name=CC1B model=cap_cmim w=63.05u l=63.05u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 970 0 0 {name=l81 sig_type=std_logic lab=X1}
C {lab_pin.sym} 2400 1030 0 0 {name=l82 sig_type=std_logic lab=Z1}
T {second unit of CC1} 2440 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2700 1000 0 0 {name=CC2B model=cap_cmim w=63.05u l=63.05u m=1 spiceprefix=X}
C {lab_pin.sym} 2700 970 0 0 {name=l83 sig_type=std_logic lab=X2}
C {lab_pin.sym} 2700 1030 0 0 {name=l84 sig_type=std_logic lab=Z2}
T {second unit of CC2} 2740 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 1000 0 0 {name=RZ1 w=1u l=1.9u model=rppd body=IB spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 970 0 0 {name=l65 sig_type=std_logic lab=Z1}
C {lab_pin.sym} 1800 1030 0 0 {name=l66 sig_type=std_logic lab=OUTP}
T {nulling resistor 0.55 kohm, zero just above the loop crossover.
Body (an n-well in the layout) on IB, 2.0 to 2.7 V and the quiet node
nearest the 1.65 V resistor, in place of VSS 1.65 V away.
RZ1 and RZ2 swing in opposite phase, so their well coupling into IB cancels} 1840 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2100 1000 0 0 {name=RZ2 w=1u l=1.9u model=rppd body=IB spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 970 0 0 {name=l67 sig_type=std_logic lab=Z2}
C {lab_pin.sym} 2100 1030 0 0 {name=l68 sig_type=std_logic lab=OUTN}
T {matched to RZ1} 2140 1040 0 0 0.15 0.15 {}
T {----------------------------------------
Class-AB drive of the pull-up devices
----------------------------------------} 0 1280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1400 0 0 {name=M9 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l69 sig_type=std_logic lab=G7}
C {lab_pin.sym} -20 1400 0 0 {name=l70 sig_type=std_logic lab=X2}
C {lab_pin.sym} 20 1430 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1400 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {cross driver, one M6 finger, so M7 falls as M5 rises. Through M11 it
returns 9/16 of M5's current to M7, and M7 takes the rest of its quiescent
current from MCM, so M5 and M7 settle near 25 times MCM's share whatever VDDA} 40 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1400 0 0 {name=M10 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1370 0 0 {name=l73 sig_type=std_logic lab=G8}
C {lab_pin.sym} 280 1400 0 0 {name=l74 sig_type=std_logic lab=X1}
C {lab_pin.sym} 320 1430 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1400 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {matched to M9} 340 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1400 0 0 {name=MCM l=4u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 0 {name=l77 sig_type=std_logic lab=SM}
C {lab_pin.sym} 580 1400 0 0 {name=l78 sig_type=std_logic lab=CMREF}
C {lab_pin.sym} 620 1430 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1400 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {2.4 MNR units, 24 uA shared by M11 and M12. It also keeps M7 and M8 on
when X1 and X2 sit low at power-up, so the common-mode loop cannot rest
with both output devices off} 640 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 1400 0 0 {name=RM1 w=0.5u l=48u model=rppd body=IB spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1370 0 0 {name=l93 sig_type=std_logic lab=G7}
C {lab_pin.sym} 900 1430 0 0 {name=l94 sig_type=std_logic lab=SM}
T {25 kohm, ten times the M11 diode, so the pair splits MCM's current
and barely loads G7 and G8 differentially} 940 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 1600 0 0 {name=RM2 w=0.5u l=48u model=rppd body=IB spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1570 0 0 {name=l95 sig_type=std_logic lab=G8}
C {lab_pin.sym} 1200 1630 0 0 {name=l96 sig_type=std_logic lab=SM}
T {matched to RM1} 1240 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1400 0 0 {name=M11 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1430 0 0 {name=l85 sig_type=std_logic lab=G7}
C {lab_pin.sym} 1180 1400 0 0 {name=l86 sig_type=std_logic lab=G7}
C {lab_pin.sym} 1220 1370 0 0 {name=l87 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1220 1400 0 0 {name=l88 sig_type=std_logic lab=VDDA}
T {diode, one M7 finger, so M7 carries 9 times M11} 1240 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1400 0 0 {name=M12 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1430 0 0 {name=l89 sig_type=std_logic lab=G8}
C {lab_pin.sym} 1480 1400 0 0 {name=l90 sig_type=std_logic lab=G8}
C {lab_pin.sym} 1520 1370 0 0 {name=l91 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1520 1400 0 0 {name=l92 sig_type=std_logic lab=VDDA}
T {matched to M11} 1540 1440 0 0 0.15 0.15 {}
