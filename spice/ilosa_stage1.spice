* =============================================================================
* ilosa_stage1.spice  Stage 1: INT1, INT2 and the one-bit comparator
* =============================================================================

.subckt ilosa_stage1 VDDA VSS IB1 IB2 VCM VINP VINN VREFP VREFN
+ P1 P1D P1DB P2 P2B P2D STB RST RSTB YPB YP YNB YN
+ X2P X2N Q1 Q1B

* integrators
xint1 VDDA VSS IB1 VCM VINP VINN VREFP VREFN P1 P1D P1DB P2 P2B P2D
+ YPB YP YNB YN RST RSTB x1p x1n ilosa_int1
xint2 VDDA VSS IB2 VCM x1p x1n VREFP VREFN P1 P1D P1DB P2 P2B P2D
+ YPB YP YNB YN RST RSTB X2P X2N ilosa_int2

* x1 runs about 300 um from INT1 to INT2
xcw_x1p x1p VSS cparasitic C=30f
xcw_x1n x1n VSS cparasitic C=30f

* one-bit quantizer, decides as phi2 ends
xcmp1 VDDA VSS X2P X2N STB Q1 Q1B ilosa_cmp1

.ends
