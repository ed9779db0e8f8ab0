v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ilosa_vcm.sch  Reference midpoint divider with decap
------------------------------------------------------------} -400 -400 0 0 0.4 0.4 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VREFP}
C {iopin.sym} -300 20 0 0 {name=p2 lab=VREFN}
C {iopin.sym} -300 40 0 0 {name=p3 lab=VSS}
C {opin.sym} -300 60 0 0 {name=p4 lab=VCM}
T {----------------------------------------
Divider
----------------------------------------} 0 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1
w=6u
l=48u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=DP}
T {2.1 kOhm unit, 120 uA at 1 V. The switched load draws about 2 uA net
at slow_cold, which moved VCM by 8 mV with 3.1 kOhm units} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R2
w=6u
l=48u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 300 -30 0 0 {name=l3 sig_type=std_logic lab=DP}
C {lab_pin.sym} 300 30 0 0 {name=l4 sig_type=std_logic lab=VCM}
T {matched to R1} 340 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R3
w=6u
l=48u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 -30 0 0 {name=l5 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 600 30 0 0 {name=l6 sig_type=std_logic lab=DN}
T {matched to R1} 640 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R4
w=6u
l=48u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 900 -30 0 0 {name=l7 sig_type=std_logic lab=DN}
C {lab_pin.sym} 900 30 0 0 {name=l8 sig_type=std_logic lab=VREFN}
T {matched to R1} 940 40 0 0 0.15 0.15 {}
T {----------------------------------------
Decoupling
----------------------------------------} 0 200 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CD1 model=cap_cmim w=57.74u l=57.74u m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l9 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 0 430 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {5 pF unit, 40 pF holds the phi1 kick} 40 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 400 0 0 {name=CD2 model=cap_cmim w=57.74u l=57.74u m=1 spiceprefix=X}
C {lab_pin.sym} 300 370 0 0 {name=l11 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 300 430 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {matched to CD1} 340 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=CD3 model=cap_cmim w=57.74u l=57.74u m=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l13 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 600 430 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {matched to CD1} 640 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 400 0 0 {name=CD4 model=cap_cmim w=57.74u l=57.74u m=1 spiceprefix=X}
C {lab_pin.sym} 900 370 0 0 {name=l15 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 900 430 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {matched to CD1} 940 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 400 0 0 {name=CD5 model=cap_cmim w=57.74u l=57.74u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 370 0 0 {name=l17 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1200 430 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {matched to CD1} 1240 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1500 400 0 0 {name=CD6 model=cap_cmim w=57.74u l=57.74u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 370 0 0 {name=l19 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1500 430 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {matched to CD1} 1540 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1800 400 0 0 {name=CD7 model=cap_cmim w=57.74u l=57.74u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 370 0 0 {name=l21 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1800 430 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {matched to CD1} 1840 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2100 400 0 0 {name=CD8 model=cap_cmim w=57.74u l=57.74u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 370 0 0 {name=l23 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2100 430 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {matched to CD1} 2140 440 0 0 0.15 0.15 {}
