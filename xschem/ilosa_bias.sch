v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ilosa_bias.sch  Constant-gm bias with start-up
------------------------------------------------------------} -400 -400 0 0 0.4 0.4 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 20 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 40 0 0 {name=p3 lab=IB1}
C {iopin.sym} -300 60 0 0 {name=p4 lab=IB2}
C {iopin.sym} -300 80 0 0 {name=p5 lab=IB3}
C {iopin.sym} -300 100 0 0 {name=p6 lab=IB4}
T {----------------------------------------
Beta multiplier
----------------------------------------} 0 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=PG}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=PG}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDDA}
T {PMOS diode of the resistor branch} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MP2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=PG}
C {lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=NG}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=VDDA}
T {matched to MP1} 340 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MN1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=NG}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=NG}
C {lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {unit NMOS diode, sets NG} 640 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MN2A l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 sig_type=std_logic lab=PG}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=NG}
C {lab_pin.sym} 920 30 0 0 {name=l15 sig_type=std_logic lab=RS}
C {lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {one of four units, K = 4} 940 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MN2B l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=NG}
C {lab_pin.sym} 1220 30 0 0 {name=l19 sig_type=std_logic lab=RS}
C {lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {matched to MN1} 1240 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=MN2C l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=NG}
C {lab_pin.sym} 1520 30 0 0 {name=l23 sig_type=std_logic lab=RS}
C {lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {matched to MN1} 1540 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=MN2D l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1780 0 0 0 {name=l26 sig_type=std_logic lab=NG}
C {lab_pin.sym} 1820 30 0 0 {name=l27 sig_type=std_logic lab=RS}
C {lab_pin.sym} 1820 0 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {matched to MN1} 1840 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=R1
w=1u
l=72u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2100 -30 0 0 {name=l29 sig_type=std_logic lab=RS}
C {lab_pin.sym} 2100 30 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {18.7 kOhm, 10 uA master at tt} 2140 40 0 0 0.15 0.15 {}
T {----------------------------------------
Start-up
----------------------------------------} 0 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MS1 l=60u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l31 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -20 400 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 430 0 0 {name=l33 sig_type=std_logic lab=SX}
C {lab_pin.sym} 20 400 0 0 {name=l34 sig_type=std_logic lab=VDDA}
T {weak pull-up, 0.5 to 1.2 uA} 40 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 400 0 0 {name=MS2 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l35 sig_type=std_logic lab=SX}
C {lab_pin.sym} 280 400 0 0 {name=l36 sig_type=std_logic lab=NG}
C {lab_pin.sym} 320 430 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 400 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {unit copy, holds SX low once biased} 340 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=MS3 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l39 sig_type=std_logic lab=PG}
C {lab_pin.sym} 580 400 0 0 {name=l40 sig_type=std_logic lab=SX}
C {lab_pin.sym} 620 430 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 400 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {pulls PG down while SX is high} 640 440 0 0 0.15 0.15 {}
T {----------------------------------------
Output sinks
----------------------------------------} 0 600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MO1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l43 sig_type=std_logic lab=IB1}
C {lab_pin.sym} -20 800 0 0 {name=l44 sig_type=std_logic lab=NG}
C {lab_pin.sym} 20 830 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {unit, 10 uA to INT1} 40 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 800 0 0 {name=MO2 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 0 {name=l47 sig_type=std_logic lab=IB2}
C {lab_pin.sym} 280 800 0 0 {name=l48 sig_type=std_logic lab=NG}
C {lab_pin.sym} 320 830 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 800 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {unit, 10 uA to INT2} 340 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 800 0 0 {name=MO3A l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l51 sig_type=std_logic lab=IB3}
C {lab_pin.sym} 580 800 0 0 {name=l52 sig_type=std_logic lab=NG}
C {lab_pin.sym} 620 830 0 0 {name=l53 sig_type=std_logic lab=N3}
C {lab_pin.sym} 620 800 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {two units in series, 5 uA to INT3} 640 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 800 0 0 {name=MO3B l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 0 {name=l55 sig_type=std_logic lab=N3}
C {lab_pin.sym} 880 800 0 0 {name=l56 sig_type=std_logic lab=NG}
C {lab_pin.sym} 920 830 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 800 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {second unit of IB3} 940 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 800 0 0 {name=MO4 l=11u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l59 sig_type=std_logic lab=IB4}
C {lab_pin.sym} 1180 800 0 0 {name=l60 sig_type=std_logic lab=NG}
C {lab_pin.sym} 1220 830 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 800 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {1.7 uA to INT4, one 11 um device in place of six stacked units} 1240 840 0 0 0.15 0.15 {}
