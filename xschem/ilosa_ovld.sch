v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================\nilosa_ovld.sch  Stage-2 overload reset combiner\n============================================================} -400 -250 0 0 0.3 0.3 {}
T {OVER_P and OVER_N come from the two x4 comparators in stage 2.\nTheir SR latches hold a decision for one period, so one\ncomparison past +-1 V resets INT3 and INT4 for one period.} -400 -150 0 0 0.2 0.2 {}
C {iopin.sym} -300 150 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 190 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 230 0 0 {name=p3 lab=RST}
C {ipin.sym} -300 270 0 0 {name=p4 lab=OVER_P}
C {ipin.sym} -300 310 0 0 {name=p5 lab=OVER_N}
C {opin.sym} -300 350 0 0 {name=p6 lab=RST2}
C {opin.sym} -300 390 0 0 {name=p7 lab=RST2B}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 150 0 0 {name=MP_RST
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 180 0 0 {name=l1 sig_type=std_logic lab=STACK1}
C {lab_pin.sym} 180 150 0 0 {name=l2 sig_type=std_logic lab=RST}
C {lab_pin.sym} 220 120 0 0 {name=l3 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 150 0 0 {name=l4 sig_type=std_logic lab=VDDA}
T {three in series, so wide for a rise within a few ns} 310 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 150 0 0 {name=MP_OVER_P
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 640 180 0 0 {name=l5 sig_type=std_logic lab=STACK2}
C {lab_pin.sym} 600 150 0 0 {name=l6 sig_type=std_logic lab=OVER_P}
C {lab_pin.sym} 640 120 0 0 {name=l7 sig_type=std_logic lab=STACK1}
C {lab_pin.sym} 640 150 0 0 {name=l8 sig_type=std_logic lab=VDDA}
T {as MP_RST} 730 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 150 0 0 {name=MP_OVER_N
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 180 0 0 {name=l9 sig_type=std_logic lab=RST2B}
C {lab_pin.sym} 1020 150 0 0 {name=l10 sig_type=std_logic lab=OVER_N}
C {lab_pin.sym} 1060 120 0 0 {name=l11 sig_type=std_logic lab=STACK2}
C {lab_pin.sym} 1060 150 0 0 {name=l12 sig_type=std_logic lab=VDDA}
T {as MP_RST} 1150 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 150 0 0 {name=MN_RST
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1480 120 0 0 {name=l13 sig_type=std_logic lab=RST2B}
C {lab_pin.sym} 1440 150 0 0 {name=l14 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1480 180 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 150 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {one alone pulls RST2B low, so minimum size} 1570 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 310 0 0 {name=MN_OVER_P
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 280 0 0 {name=l17 sig_type=std_logic lab=RST2B}
C {lab_pin.sym} 180 310 0 0 {name=l18 sig_type=std_logic lab=OVER_P}
C {lab_pin.sym} 220 340 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 310 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {as MN_RST} 310 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 310 0 0 {name=MN_OVER_N
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 280 0 0 {name=l21 sig_type=std_logic lab=RST2B}
C {lab_pin.sym} 600 310 0 0 {name=l22 sig_type=std_logic lab=OVER_N}
C {lab_pin.sym} 640 340 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 310 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {as MN_RST} 730 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 310 0 0 {name=MP_INV
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 340 0 0 {name=l25 sig_type=std_logic lab=RST2}
C {lab_pin.sym} 1020 310 0 0 {name=l26 sig_type=std_logic lab=RST2B}
C {lab_pin.sym} 1060 280 0 0 {name=l27 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1060 310 0 0 {name=l28 sig_type=std_logic lab=VDDA}
T {drives the four reset NMOS of INT3 and INT4} 1150 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 310 0 0 {name=MN_INV
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1480 280 0 0 {name=l29 sig_type=std_logic lab=RST2}
C {lab_pin.sym} 1440 310 0 0 {name=l30 sig_type=std_logic lab=RST2B}
C {lab_pin.sym} 1480 340 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 310 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {as MP_INV} 1570 300 0 0 0.2 0.2 {}
