v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================\nilosa_cmpov.sch  Stage-2 overload comparator\n============================================================} -400 -250 0 0 0.3 0.3 {}
T {The flash comparator's front end and latch: Q is high when INP - INN\nexceeds REFP - REFN. Two of them compare x4 with +1 V and -1 V\n(VREFP - VREFN), differentially, so the common-mode kick that the\nflash puts on x4 at the strobe cancels. Without the flash's kickback\ndummies: x4p and x4n each see one INP and one INN gate, so its own\nkick is common mode too.} -400 -150 0 0 0.2 0.2 {}
C {iopin.sym} -300 150 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 190 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 230 0 0 {name=p3 lab=INP}
C {ipin.sym} -300 270 0 0 {name=p4 lab=INN}
C {ipin.sym} -300 310 0 0 {name=p5 lab=REFP}
C {ipin.sym} -300 350 0 0 {name=p6 lab=REFN}
C {ipin.sym} -300 390 0 0 {name=p7 lab=STB}
C {opin.sym} -300 430 0 0 {name=p8 lab=Q}
C {opin.sym} -300 470 0 0 {name=p9 lab=QB}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 150 0 0 {name=MTAIL
l=0.45u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 120 0 0 {name=l1 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 180 150 0 0 {name=l2 sig_type=std_logic lab=STB}
C {lab_pin.sym} 220 180 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 150 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {strobe switch, drops little of the input overdrive} 310 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 150 0 0 {name=MINP
l=3u
w=12u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 120 0 0 {name=l5 sig_type=std_logic lab=DRAIN_P}
C {lab_pin.sym} 600 150 0 0 {name=l6 sig_type=std_logic lab=INP}
C {lab_pin.sym} 640 180 0 0 {name=l7 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 640 150 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {36 um2 each, four devices keep offset near 4 mV rms} 730 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 150 0 0 {name=MINN
l=3u
w=12u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 120 0 0 {name=l9 sig_type=std_logic lab=DRAIN_N}
C {lab_pin.sym} 1020 150 0 0 {name=l10 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1060 180 0 0 {name=l11 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1060 150 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {matches MINP} 1150 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 150 0 0 {name=MREFN
l=3u
w=12u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1480 120 0 0 {name=l13 sig_type=std_logic lab=DRAIN_P}
C {lab_pin.sym} 1440 150 0 0 {name=l14 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 1480 180 0 0 {name=l15 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1480 150 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {same size as MINP, so both pairs share one transfer curve} 1570 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 310 0 0 {name=MREFP
l=3u
w=12u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 280 0 0 {name=l17 sig_type=std_logic lab=DRAIN_N}
C {lab_pin.sym} 180 310 0 0 {name=l18 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 220 340 0 0 {name=l19 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 220 310 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {matches MREFN} 310 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 310 0 0 {name=MLATN_P
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 280 0 0 {name=l21 sig_type=std_logic lab=LATCH_P}
C {lab_pin.sym} 600 310 0 0 {name=l22 sig_type=std_logic lab=LATCH_N}
C {lab_pin.sym} 640 340 0 0 {name=l23 sig_type=std_logic lab=DRAIN_P}
C {lab_pin.sym} 640 310 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {long, so latch mismatch adds little offset} 730 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 310 0 0 {name=MLATN_N
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 280 0 0 {name=l25 sig_type=std_logic lab=LATCH_N}
C {lab_pin.sym} 1020 310 0 0 {name=l26 sig_type=std_logic lab=LATCH_P}
C {lab_pin.sym} 1060 340 0 0 {name=l27 sig_type=std_logic lab=DRAIN_N}
C {lab_pin.sym} 1060 310 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {matches MLATN_P} 1150 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 310 0 0 {name=MLATP_P
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1480 340 0 0 {name=l29 sig_type=std_logic lab=LATCH_P}
C {lab_pin.sym} 1440 310 0 0 {name=l30 sig_type=std_logic lab=LATCH_N}
C {lab_pin.sym} 1480 280 0 0 {name=l31 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1480 310 0 0 {name=l32 sig_type=std_logic lab=VDDA}
T {long, so latch mismatch adds little offset} 1570 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 470 0 0 {name=MLATP_N
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 500 0 0 {name=l33 sig_type=std_logic lab=LATCH_N}
C {lab_pin.sym} 180 470 0 0 {name=l34 sig_type=std_logic lab=LATCH_P}
C {lab_pin.sym} 220 440 0 0 {name=l35 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 470 0 0 {name=l36 sig_type=std_logic lab=VDDA}
T {matches MLATP_P} 310 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 470 0 0 {name=MRST_LATCH_P
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 640 500 0 0 {name=l37 sig_type=std_logic lab=LATCH_P}
C {lab_pin.sym} 600 470 0 0 {name=l38 sig_type=std_logic lab=STB}
C {lab_pin.sym} 640 440 0 0 {name=l39 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 640 470 0 0 {name=l40 sig_type=std_logic lab=VDDA}
T {precharge, settles well within phase 2} 730 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 470 0 0 {name=MRST_LATCH_N
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 500 0 0 {name=l41 sig_type=std_logic lab=LATCH_N}
C {lab_pin.sym} 1020 470 0 0 {name=l42 sig_type=std_logic lab=STB}
C {lab_pin.sym} 1060 440 0 0 {name=l43 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1060 470 0 0 {name=l44 sig_type=std_logic lab=VDDA}
T {precharge, settles well within phase 2} 1150 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 470 0 0 {name=MRST_DRAIN_P
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1480 500 0 0 {name=l45 sig_type=std_logic lab=DRAIN_P}
C {lab_pin.sym} 1440 470 0 0 {name=l46 sig_type=std_logic lab=STB}
C {lab_pin.sym} 1480 440 0 0 {name=l47 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1480 470 0 0 {name=l48 sig_type=std_logic lab=VDDA}
T {precharge, settles well within phase 2} 1570 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 630 0 0 {name=MRST_DRAIN_N
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 660 0 0 {name=l49 sig_type=std_logic lab=DRAIN_N}
C {lab_pin.sym} 180 630 0 0 {name=l50 sig_type=std_logic lab=STB}
C {lab_pin.sym} 220 600 0 0 {name=l51 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 630 0 0 {name=l52 sig_type=std_logic lab=VDDA}
T {precharge, settles well within phase 2} 310 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 630 0 0 {name=MBUFP_P
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 640 660 0 0 {name=l53 sig_type=std_logic lab=SET}
C {lab_pin.sym} 600 630 0 0 {name=l54 sig_type=std_logic lab=LATCH_P}
C {lab_pin.sym} 640 600 0 0 {name=l55 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 640 630 0 0 {name=l56 sig_type=std_logic lab=VDDA}
T {buffer keeps the latch load independent of the held state} 730 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 630 0 0 {name=MBUFN_P
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 600 0 0 {name=l57 sig_type=std_logic lab=SET}
C {lab_pin.sym} 1020 630 0 0 {name=l58 sig_type=std_logic lab=LATCH_P}
C {lab_pin.sym} 1060 660 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 630 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {as MBUFP_P} 1150 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 630 0 0 {name=MBUFP_N
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1480 660 0 0 {name=l61 sig_type=std_logic lab=RESET}
C {lab_pin.sym} 1440 630 0 0 {name=l62 sig_type=std_logic lab=LATCH_N}
C {lab_pin.sym} 1480 600 0 0 {name=l63 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1480 630 0 0 {name=l64 sig_type=std_logic lab=VDDA}
T {matches MBUFP_P} 1570 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 790 0 0 {name=MBUFN_N
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 760 0 0 {name=l65 sig_type=std_logic lab=RESET}
C {lab_pin.sym} 180 790 0 0 {name=l66 sig_type=std_logic lab=LATCH_N}
C {lab_pin.sym} 220 820 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 790 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {matches MBUFN_P} 310 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 790 0 0 {name=MQP1
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 640 820 0 0 {name=l69 sig_type=std_logic lab=Q_STACK}
C {lab_pin.sym} 600 790 0 0 {name=l70 sig_type=std_logic lab=RESET}
C {lab_pin.sym} 640 760 0 0 {name=l71 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 640 790 0 0 {name=l72 sig_type=std_logic lab=VDDA}
T {set-reset latch, holds the decision for a period into the reset combiner} 730 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 790 0 0 {name=MQP2
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 820 0 0 {name=l73 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1020 790 0 0 {name=l74 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1060 760 0 0 {name=l75 sig_type=std_logic lab=Q_STACK}
C {lab_pin.sym} 1060 790 0 0 {name=l76 sig_type=std_logic lab=VDDA}
T {as MQP1} 1150 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 790 0 0 {name=MQN1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1480 760 0 0 {name=l77 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1440 790 0 0 {name=l78 sig_type=std_logic lab=RESET}
C {lab_pin.sym} 1480 820 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 790 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {as MQP1} 1570 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 950 0 0 {name=MQN2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 920 0 0 {name=l81 sig_type=std_logic lab=Q}
C {lab_pin.sym} 180 950 0 0 {name=l82 sig_type=std_logic lab=QB}
C {lab_pin.sym} 220 980 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 950 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {as MQP1} 310 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 950 0 0 {name=MQBP1
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 640 980 0 0 {name=l85 sig_type=std_logic lab=QB_STACK}
C {lab_pin.sym} 600 950 0 0 {name=l86 sig_type=std_logic lab=SET}
C {lab_pin.sym} 640 920 0 0 {name=l87 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 640 950 0 0 {name=l88 sig_type=std_logic lab=VDDA}
T {mirror of the Q gate} 730 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 950 0 0 {name=MQBP2
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 980 0 0 {name=l89 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1020 950 0 0 {name=l90 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1060 920 0 0 {name=l91 sig_type=std_logic lab=QB_STACK}
C {lab_pin.sym} 1060 950 0 0 {name=l92 sig_type=std_logic lab=VDDA}
T {mirror of the Q gate} 1150 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 950 0 0 {name=MQBN1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1480 920 0 0 {name=l93 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1440 950 0 0 {name=l94 sig_type=std_logic lab=SET}
C {lab_pin.sym} 1480 980 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 950 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {mirror of the Q gate} 1570 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1110 0 0 {name=MQBN2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 1080 0 0 {name=l97 sig_type=std_logic lab=QB}
C {lab_pin.sym} 180 1110 0 0 {name=l98 sig_type=std_logic lab=Q}
C {lab_pin.sym} 220 1140 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1110 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {mirror of the Q gate} 310 1100 0 0 0.2 0.2 {}
