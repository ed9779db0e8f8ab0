v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ilosa_ota3.sch  Two-stage Miller opamp of integrators 3 and 4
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
T {unit mirror diode, 5 uA in INT3 and 1.7 uA in INT4} 40 240 0 0 0.15 0.15 {}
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
T {unit NMOS diode, at the loads' current density} 640 240 0 0 0.15 0.15 {}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MT1 l=1u w=330u ng=33 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l21 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 600 0 0 {name=l22 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 570 0 0 {name=l23 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 600 0 0 {name=l24 sig_type=std_logic lab=VDDA}
T {fixed tail part, 33 units, 190 uA tail in all} 40 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 600 0 0 {name=MT2 l=1u w=50u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 630 0 0 {name=l25 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 280 600 0 0 {name=l26 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 320 570 0 0 {name=l27 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 320 600 0 0 {name=l28 sig_type=std_logic lab=VDDA}
T {steered tail part, 5 units, sets CM loop gain} 340 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 600 0 0 {name=M1 l=0.5u w=480u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 630 0 0 {name=l29 sig_type=std_logic lab=X1}
C {lab_pin.sym} 580 600 0 0 {name=l30 sig_type=std_logic lab=INP}
C {lab_pin.sym} 620 570 0 0 {name=l31 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 620 600 0 0 {name=l32 sig_type=std_logic lab=VDDA}
T {near weak inversion; gm1 scales with the tail, so GBW holds at the larger Cc} 640 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 600 0 0 {name=M2 l=0.5u w=480u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 630 0 0 {name=l33 sig_type=std_logic lab=X2}
C {lab_pin.sym} 880 600 0 0 {name=l34 sig_type=std_logic lab=INN}
C {lab_pin.sym} 920 570 0 0 {name=l35 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 920 600 0 0 {name=l36 sig_type=std_logic lab=VDDA}
T {matched to M1} 940 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 600 0 0 {name=M3 l=4u w=95u ng=19 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l37 sig_type=std_logic lab=X1}
C {lab_pin.sym} 1180 600 0 0 {name=l38 sig_type=std_logic lab=CMREF}
C {lab_pin.sym} 1220 630 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 600 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {load, 19 units; L = 4 um at the same area halves gm3 and its noise} 1240 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 600 0 0 {name=M4 l=4u w=95u ng=19 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l41 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1480 600 0 0 {name=l42 sig_type=std_logic lab=CMREF}
C {lab_pin.sym} 1520 630 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 600 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {matched to M3} 1540 640 0 0 0.15 0.15 {}
T {----------------------------------------
Output stage and compensation
----------------------------------------} 0 880 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=M5 l=1u w=150u ng=15 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l45 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -20 1000 0 0 {name=l46 sig_type=std_logic lab=X1}
C {lab_pin.sym} 20 1030 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1000 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {gm2 about 2 mS against 3.5 pF of load} 40 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1000 0 0 {name=M6 l=1u w=150u ng=15 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 0 {name=l49 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 280 1000 0 0 {name=l50 sig_type=std_logic lab=X2}
C {lab_pin.sym} 320 1030 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1000 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {matched to M5} 340 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1000 0 0 {name=M7 l=1u w=280u ng=28 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1030 0 0 {name=l53 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 580 1000 0 0 {name=l54 sig_type=std_logic lab=IB}
C {lab_pin.sym} 620 970 0 0 {name=l55 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 620 1000 0 0 {name=l56 sig_type=std_logic lab=VDDA}
T {output current source, 28 units; it alone charges the load on a rising edge, so it sets the slew rate} 640 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1000 0 0 {name=M8 l=1u w=280u ng=28 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1030 0 0 {name=l57 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 880 1000 0 0 {name=l58 sig_type=std_logic lab=IB}
C {lab_pin.sym} 920 970 0 0 {name=l59 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 920 1000 0 0 {name=l60 sig_type=std_logic lab=VDDA}
T {matched to M7} 940 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1000 0 0 {name=CC1 model=cap_cmim w=44.67u l=44.67u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 970 0 0 {name=l61 sig_type=std_logic lab=Z1}
C {lab_pin.sym} 1200 1030 0 0 {name=l62 sig_type=std_logic lab=OUTP}
T {Miller cap 3 pF, sets the noise sampled by INT3} 1240 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1000 0 0 {name=CC2 model=cap_cmim w=44.67u l=44.67u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 970 0 0 {name=l63 sig_type=std_logic lab=Z2}
C {lab_pin.sym} 1500 1030 0 0 {name=l64 sig_type=std_logic lab=OUTN}
T {matched to CC1} 1540 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 1000 0 0 {name=RZ1 w=1u l=5.7u model=rppd body=CMREF spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 970 0 0 {name=l65 sig_type=std_logic lab=X1}
C {lab_pin.sym} 1800 1030 0 0 {name=l66 sig_type=std_logic lab=Z1}
T {nulling resistor 1.6 kohm, zero near the second pole; on the X1 side, body at CMREF near its own level} 1840 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2100 1000 0 0 {name=RZ2 w=1u l=5.7u model=rppd body=CMREF spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 970 0 0 {name=l67 sig_type=std_logic lab=X2}
C {lab_pin.sym} 2100 1030 0 0 {name=l68 sig_type=std_logic lab=Z2}
T {matched to RZ1} 2140 1040 0 0 0.15 0.15 {}
