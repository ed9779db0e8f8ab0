* ilosa_case, extracted by Magic
.subckt ilosa_case VDDA VSS IN OUT
X0 OUT IN VSS VSS sg13_hv_nmos ad=2p pd=10u as=1p ps=5u w=10u l=1u pre_layout=0
X1 VSS IN OUT VSS sg13_hv_nmos ad=3p pd=12u as=4p ps=14u w=10u l=1u pre_layout=0
X2 OUT IN VSS VSS sg13_hv_nmos ad=5p pd=16u as=0 ps=0 w=10u l=1u pre_layout=0
X3 OUT IN VSS VSS sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=10u l=2u pre_layout=0
X4 VSS VSS VSS VSS sg13_hv_nmos ad=3p pd=20u as=0.2n ps=1.9m w=10u l=1u pre_layout=0
X5 mid VDDA mid VDDA sg13_hv_pmos ad=1p pd=6u as=1p ps=6u w=10u l=1u pre_layout=0
X6 mid IN mid VSS sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=10u l=1u pre_layout=0
X7 OUT IN VDDA VDDA sg13_hv_pmos ad=4p pd=22u as=4p ps=22u
+ w=20u l=1u pre_layout=0
X8 OUT mid cap_cmim l=10u w=10u
X9 mid OUT IN rppd l=1.6u w=1u
C0 OUT VSS 1.5f
C1 IN mid 2.25e-16
Rfloat0 mid 0 1e15
.ends ilosa_case
