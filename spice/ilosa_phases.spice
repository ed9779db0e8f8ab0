* =============================================================================
* ilosa_phases.spice  Phase path: non-overlap generator and level shifters
* =============================================================================

.subckt ilosa_phases VDDA VDDD VSS CLK RST_N P1 P1D P1DB P2 P2B P2D
+ STB RST RSTB

* non-overlap generator on VDDD
xgen   VDDD VSS CLK p1_lv p1d_lv p2_lv p2d_lv stb_lv ilosa_clkgen

* level shifters; P1, P2D and STB drive no PMOS switch, so they have no complement
xls_p1  VDDD VDDA VSS p1_lv  P1       ilosa_lsone
xls_p1d VDDD VDDA VSS p1d_lv P1D P1DB ilosa_lsup
xls_p2  VDDD VDDA VSS p2_lv  P2  P2B  ilosa_lsup
xls_p2d VDDD VDDA VSS p2d_lv P2D      ilosa_lsone
xls_stb VDDD VDDA VSS stb_lv STB      ilosa_lsone

* reset, asserted while RST_N is low
xls_rst VDDD VDDA VSS RST_N RSTB RST ilosa_lsup

.ends
