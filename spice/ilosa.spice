* =============================================================================
* ilosa.spice  Ilosa MASH 2-2 modulator macro
* =============================================================================

.include ilosa_phases.spice
.include ilosa_stage1.spice
.include ilosa_stage2.spice

.subckt ilosa VDDA VDDD VSS VINP VINN VREFP VREFN VCM CLK RST_N
+ Y1 Y2T0 Y2T1 Y2T2 Y2T3 Y2T4 Y2T5 Y2T6

* phases, bias and common mode
xphases VDDA VDDD VSS CLK RST_N p1 p1d p1db p2 p2b p2d stb rst rstb
+ ilosa_phases
xbias VDDA VSS ib1 ib2 ib3 ib4 ilosa_bias
xvcm VREFP VREFN VSS VCM ilosa_vcm
xvcmstart VDDA VSS VREFP VREFN rst rstb VCM ilosa_vcmstart

* stage 1
xstage1 VDDA VSS ib1 ib2 VCM VINP VINN VREFP VREFN
+ p1 p1d p1db p2 p2b p2d stb rst rstb ypb yp ynb yn
+ x2p x2n q1 q1b ilosa_stage1

* stage 2, reset apart from stage 1 so that it can recover from overload
xstage2 VDDA VSS ib3 ib4 VCM x2p x2n VREFP VREFN
+ p1 p1d p1db p2 p2b p2d stb rst2 rst2b ypb yp ynb yn
+ tpb0 tpb1 tpb2 tpb3 tpb4 tpb5 tpb6 tp0 tp1 tp2 tp3 tp4 tp5 tp6
+ tnb0 tnb1 tnb2 tnb3 tnb4 tnb5 tnb6 tn0 tn1 tn2 tn3 tn4 tn5 tn6
+ t0 t1 t2 t3 t4 t5 t6 tb0 tb1 tb2 tb3 tb4 tb5 tb6 over_p over_n ilosa_stage2

* DAC selects, one set shared by every integrator
xdacsel VDDA VSS p2d q1 q1b t0 t1 t2 t3 t4 t5 t6 tb0 tb1 tb2 tb3 tb4 tb5 tb6
+ ypb yp ynb yn tpb0 tpb1 tpb2 tpb3 tpb4 tpb5 tpb6 tp0 tp1 tp2 tp3 tp4 tp5 tp6
+ tnb0 tnb1 tnb2 tnb3 tnb4 tnb5 tnb6 tn0 tn1 tn2 tn3 tn4 tn5 tn6 ilosa_dacsel

* decisions to VDDD, inverting, so each buffer takes the complement
xout_y1  VDDD VSS q1b Y1   ilosa_lsdown
xout_y20 VDDD VSS tb0 Y2T0 ilosa_lsdown
xout_y21 VDDD VSS tb1 Y2T1 ilosa_lsdown
xout_y22 VDDD VSS tb2 Y2T2 ilosa_lsdown
xout_y23 VDDD VSS tb3 Y2T3 ilosa_lsdown
xout_y24 VDDD VSS tb4 Y2T4 ilosa_lsdown
xout_y25 VDDD VSS tb5 Y2T5 ilosa_lsdown
xout_y26 VDDD VSS tb6 Y2T6 ilosa_lsdown

* stage-2 reset, global or for the period after an x4 overload
xovld VDDA VSS rst over_p over_n rst2 rst2b ilosa_ovld

.ends
