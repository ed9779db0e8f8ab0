v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================\nilosa_vcmstart.sch  Low-impedance VCM divider during reset\n============================================================} -400 -250 0 0 0.3 0.3 {}
T {At power-up every integrator pulls its sampling capacitors' top plates\nfrom VCM each period, which loads the divider of ilosa_vcm\nlike 3.5 kOhm and holds VCM and the output common modes low for tens\nof periods. This divider drives VCM from 250 Ohm while RST is asserted.} -400 -150 0 0 0.2 0.2 {}
C {iopin.sym} -300 150 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 190 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 230 0 0 {name=p3 lab=VREFP}
C {iopin.sym} -300 270 0 0 {name=p4 lab=VREFN}
C {ipin.sym} -300 310 0 0 {name=p5 lab=RST}
C {ipin.sym} -300 350 0 0 {name=p6 lab=RSTB}
C {iopin.sym} -300 390 0 0 {name=p7 lab=VCM}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 150 0 0 {name=MP l=0.45u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 150 0 0 {name=l1 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 220 120 0 0 {name=l2 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 220 180 0 0 {name=l3 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 220 150 0 0 {name=l4 sig_type=std_logic lab=VDDA}
T {about 60 Ohm at 2.15 V of gate drive} 260 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 150 0 0 {name=R1
w=2u
l=3.8u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 120 0 0 {name=l5 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 600 180 0 0 {name=l6 sig_type=std_logic lab=VCM}
T {500 Ohm, 1 mA only while in reset} 640 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 150 0 0 {name=R2
w=2u
l=3.8u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 120 0 0 {name=l7 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1000 180 0 0 {name=l8 sig_type=std_logic lab=BOTTOM}
T {matched to R1} 1040 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 150 0 0 {name=MN l=0.45u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 150 0 0 {name=l9 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1420 120 0 0 {name=l10 sig_type=std_logic lab=BOTTOM}
C {lab_pin.sym} 1420 180 0 0 {name=l11 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 1420 150 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {on-resistance near MP's, so VCM starts centred} 1460 140 0 0 0.2 0.2 {}
