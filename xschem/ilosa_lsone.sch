v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================\nilosa_lsone.sch  1.2 V to 3.3 V level shifter, true output only\n============================================================} -400 -250 0 0 0.3 0.3 {}
C {iopin.sym} -300 150 0 0 {name=p1 lab=VDDD}
C {iopin.sym} -300 190 0 0 {name=p2 lab=VDDA}
C {iopin.sym} -300 230 0 0 {name=p3 lab=VSS}
C {ipin.sym} -300 270 0 0 {name=p4 lab=IN}
C {opin.sym} -300 310 0 0 {name=p5 lab=OUT}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 150 0 0 {name=x1 VDD=VDDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 160 150 0 0 {name=l1 sig_type=std_logic lab=IN}
C {lab_pin.sym} 240 150 0 0 {name=l2 sig_type=std_logic lab=IN_B}
T {complement input, one stdcell load} 310 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 150 0 0 {name=MN1
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 120 0 0 {name=l3 sig_type=std_logic lab=LATCH_B}
C {lab_pin.sym} 600 150 0 0 {name=l4 sig_type=std_logic lab=IN}
C {lab_pin.sym} 640 180 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 150 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {wins against MP1 at 1.08 V gate, -40 C, 3.6 V} 730 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 150 0 0 {name=MN2
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 120 0 0 {name=l7 sig_type=std_logic lab=LATCH_T}
C {lab_pin.sym} 1020 150 0 0 {name=l8 sig_type=std_logic lab=IN_B}
C {lab_pin.sym} 1060 180 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 150 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {matches MN1} 1150 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 150 0 0 {name=MP1
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1480 180 0 0 {name=l11 sig_type=std_logic lab=LATCH_B}
C {lab_pin.sym} 1440 150 0 0 {name=l12 sig_type=std_logic lab=LATCH_T}
C {lab_pin.sym} 1480 120 0 0 {name=l13 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1480 150 0 0 {name=l14 sig_type=std_logic lab=VDDA}
T {weak, so the NMOS pull-down wins} 1570 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 310 0 0 {name=MP2
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 340 0 0 {name=l15 sig_type=std_logic lab=LATCH_T}
C {lab_pin.sym} 180 310 0 0 {name=l16 sig_type=std_logic lab=LATCH_B}
C {lab_pin.sym} 220 280 0 0 {name=l17 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 310 0 0 {name=l18 sig_type=std_logic lab=VDDA}
T {matches MP1} 310 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 310 0 0 {name=MN3T
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 280 0 0 {name=l19 sig_type=std_logic lab=DRV_T}
C {lab_pin.sym} 600 310 0 0 {name=l20 sig_type=std_logic lab=LATCH_T}
C {lab_pin.sym} 640 340 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 310 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 310 0 0 {name=MP3T
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 340 0 0 {name=l23 sig_type=std_logic lab=DRV_T}
C {lab_pin.sym} 1020 310 0 0 {name=l24 sig_type=std_logic lab=LATCH_T}
C {lab_pin.sym} 1060 280 0 0 {name=l25 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1060 310 0 0 {name=l26 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 310 0 0 {name=MN4T
l=0.45u
w=16u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1480 280 0 0 {name=l27 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1440 310 0 0 {name=l28 sig_type=std_logic lab=DRV_T}
C {lab_pin.sym} 1480 340 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 310 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {1 ns edge into 2 pF of switch gates} 1570 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 470 0 0 {name=MP4T
l=0.4u
w=40u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 500 0 0 {name=l31 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 180 470 0 0 {name=l32 sig_type=std_logic lab=DRV_T}
C {lab_pin.sym} 220 440 0 0 {name=l33 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 470 0 0 {name=l34 sig_type=std_logic lab=VDDA}
T {matches MN4 rise and fall} 310 460 0 0 0.2 0.2 {}
T {small buffer, one stage before the driver} 730 300 0 0 0.2 0.2 {}
T {as MN3T, sized for equal skew both sides} 1150 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 800 0 0 {name=CPT model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 200 770 0 0 {name=lc1 sig_type=std_logic lab=LATCH_T}
C {lab_pin.sym} 200 830 0 0 {name=lc2 sig_type=std_logic lab=VSS}
T {50 fF each side: LATCH_T lags and LATCH_B leads while VDDA ramps,\nso the latch powers up with OUT low and every switch open} 240 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 800 0 0 {name=CPB model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 770 0 0 {name=lc3 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1040 830 0 0 {name=lc4 sig_type=std_logic lab=LATCH_B}
