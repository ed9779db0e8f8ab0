* bare_nodes.spice  Nodes that only rppd pins touch (tests/test_mod_dc.py)
* a: between two rppd, bare. b: loaded by a capacitor, not bare.
* d: an rppd and a child's port that only rppd touch inside, bare.
* c: an rppd and a child's port that a MOS gate takes, not bare.
* xs1.m: inside the child, between two rppd, bare.

.subckt sub_r x y vss
xr1 x m vss rppd w=1u l=10u m=1 b=0
xr2 m y vss rppd w=1u l=10u m=1 b=0
.ends sub_r

.subckt sub_g g vss
mn1 vss g vss vss sg13_hv_nmos w=1u l=1u
.ends sub_g

.subckt top p q
xr1 p a 0 rppd w=1u l=10u m=1 b=0
xr2 a b 0 rppd w=1u l=10u
+ m=1 b=0
cb b 0 1f
xs1 b d 0 sub_r
xr3 d q 0 rppd w=1u l=10u m=1 b=0
xr4 c q 0 rppd w=1u l=10u m=1 b=0
xg c 0 sub_g
.ends top
