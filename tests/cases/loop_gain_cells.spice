* loop_gain_cells  integrators for the opamp cut of loop_gain.py

.subckt test_ota VDDA VSS IB INP INN OUTP OUTN CMFB CMREF
XM1 X1 INP TAIL VDDA sg13_hv_pmos w=10u l=1u
XM2 X2 INN TAIL VDDA sg13_hv_pmos w=10u l=1u
XM5 OUTP X1 VSS VSS sg13_hv_nmos w=10u l=1u
XM6 OUTN X2 VSS VSS sg13_hv_nmos w=10u l=1u
.ends

* schematic: the opamp as one instance, its port line continued
.subckt test_int VDDA VSS IB VCM P1 P2 OUTP OUTN
xamp VDDA VSS IB SUMP SUMN
+ OUTP OUTN CMFB CMREF test_ota
XCIP SUMN OUTP cap_cmim w=10u l=10u m=1
XCIN SUMP OUTN cap_cmim w=10u l=10u m=1
XMTP TOPP P2 SUMN VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=1
XMTN TOPN P2 SUMP VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=1
XMRP SUMN VDDA OUTP VDDA sg13_hv_pmos w=4u l=0.45u ng=1 m=1
XCFP OUTP CMFB cap_cmim w=5u l=5u m=1
XCFN OUTN CMFB cap_cmim w=5u l=5u m=1
XMCB CB P1 CMREF VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
.ends

* extraction: the same integrator flat, the opamp's inner nets as xamp_NET
.subckt test_int_flat VDDA VSS IB VCM P1 P2 OUTP OUTN
X0 xamp_x1 sump xamp_tail VDDA sg13_hv_pmos w=10u l=1u
X1 xamp_x2 sumn xamp_tail VDDA sg13_hv_pmos w=10u l=1u
X2 OUTP xamp_x1 VSS VSS sg13_hv_nmos w=10u l=1u
X3 OUTN xamp_x2 VSS VSS sg13_hv_nmos w=10u l=1u
X4 VDDA IB xamp_tail VDDA sg13_hv_pmos w=10u l=1u
X5 VSS cmfb xamp_x1 VSS sg13_hv_nmos w=1u l=1u
X6 cmref cmref VSS VSS sg13_hv_nmos w=1u l=1u
X8 sumn OUTP cap_cmim l=10u w=10u
X9 sump OUTN cap_cmim l=10u w=10u
X10 topp P2 sumn VSS sg13_hv_nmos w=4u l=0.45u
X11 topn P2 sump VSS sg13_hv_nmos w=4u l=0.45u
X12 sumn VDDA OUTP VDDA sg13_hv_pmos w=4u l=0.45u
X13 OUTP cmfb cap_cmim l=5u w=5u
X14 OUTN cmfb cap_cmim l=5u w=5u
X15 cb P1 cmref VSS sg13_hv_nmos w=2u l=0.45u
Cw0 OUTP xamp_x2 7.6e-14
Cw1 OUTP sumn 1.2e-15
Cw2 VDDA xamp_tail 5.2e-14
.ends test_int_flat

* the opamp twice
.subckt test_int_two VDDA VSS IB VCM P1 P2 OUTP OUTN
xamp VDDA VSS IB SUMP SUMN OUTP OUTN CMFB CMREF test_ota
xspare VDDA VSS IB SUMP SUMN OUTP OUTN CMFB CMREF test_ota
XCIP SUMN OUTP cap_cmim w=10u l=10u m=1
XCIN SUMP OUTN cap_cmim w=10u l=10u m=1
XMRP SUMN VDDA OUTP VDDA sg13_hv_pmos w=4u l=0.45u ng=1 m=1
XCFP OUTP CMFB cap_cmim w=5u l=5u m=1
XMCB CB P1 CMREF VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
.ends

* no opamp at all
.subckt test_int_none VDDA VSS IB VCM P1 P2 OUTP OUTN
XCIP SUMN OUTP cap_cmim w=10u l=10u m=1
XCIN SUMP OUTN cap_cmim w=10u l=10u m=1
XCFP OUTP CMFB cap_cmim w=5u l=5u m=1
XMCB CB P1 CMREF VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
.ends

* a second definition, which ngspice ignores
.subckt test_int VDDA VSS
R1 VDDA VSS 1k
.ends
