* int3_settle  integrator 3 settling with integrator 4 as load
* ============================================================================
* int3_settle.sp  ilosa_int3 largest loop step through the real phase path
* ============================================================================

.include ../spice/ilosa_phases.spice

.param tclk  = 156.25n
.param tedge = 1n
.param tclk0 = 5n
.param nrst  = 6
.param nwarm = 5
.param nstep = {nrst + nwarm}
.param tstep = {tclk0 + nstep*tclk}
.csparam tsearch = {tstep + 20n}
.csparam tstop = {tstep + 1.5*tclk + 10n}

* ----------------------------------------------------------------------------
* Supplies, references and bias
* ----------------------------------------------------------------------------
vdda  VDDAS 0 {vdd}
rdda  VDDAS VDDA 0.5
cdda  VDDA  0 2n
vddd  VDDDS 0 {vddd}
rddd  VDDDS VDDD 0.5
cddd  VDDD  0 2n

vrefp REFPS 0 2.15
rrefp REFPS REFP 50
vrefn REFNS 0 1.15
rrefn REFNS REFN 50
xvcm  REFP REFN 0 VCM ilosa_vcm
* The run starts from 0 V with uic, and the divider alone would take
* microseconds to charge the VCM decap, so the macro's start-up pull is
* placed as in the macro.
xvcmstart VDDA 0 REFP REFN RST RSTB VCM ilosa_vcmstart

* IB1 and IB2 feed idle opamps of stage 1, so every bias output has its load
xbias VDDA 0 IB1 IB2 IB3 IB4 ilosa_bias
xidle1 VDDA 0 IB1 VCM VCM IDLE1P IDLE1N CM1 CM1 ilosa_ota1
xidle2 VDDA 0 IB2 VCM VCM IDLE2P IDLE2N CM2 CM2 ilosa_ota2

* ----------------------------------------------------------------------------
* Clock, reset and phases
* ----------------------------------------------------------------------------
vclk  CLKS  0 pulse(0 {vddd} {tclk0} {tedge} {tedge} {tclk/2 - tedge} {tclk})
rclk  CLKS  CLK 50
vrstn RSTNS 0 pwl(0 0 {tclk0 + nrst*tclk + 20n} 0 {tclk0 + nrst*tclk + 20n + tedge} {vddd})
rrstn RSTNS RST_N 50

xphases VDDA VDDD 0 CLK RST_N P1 P1D P1DB P2 P2B P2D STB RST RSTB
+ ilosa_phases

* ----------------------------------------------------------------------------
* Inputs and decisions
* ----------------------------------------------------------------------------
* x2 and x4 sit at zero through the source impedance of an integrator
* output. y1 and y2 alternate together between +1 (code 7) and -1 (code 0),
* so x3 moves by 5/16 + 3/8 = 0.6875 V every period, the largest step the
* loop makes with |E1| <= 1. Decisions change 10 ns after the phi1 edge.
rinp  VCM INP 200
rinn  VCM INN 200
rfbp  VCM FBP 200
rfbn  VCM FBN 200

vy    YS    0 pulse(0 {vdd} {tclk0 + 10n} {tedge} {tedge} {tclk - tedge} {2*tclk})
ry    YS    Y  50
vyb   YBS   0 pulse({vdd} 0 {tclk0 + 10n} {tedge} {tedge} {tclk - tedge} {2*tclk})
ryb   YBS   Y_B 50

xdacsel VDDA 0 P2D Y Y_B Y Y Y Y Y Y Y Y_B Y_B Y_B Y_B Y_B Y_B Y_B
+ YPB YP YNB YN TPB0 TPB1 TPB2 TPB3 TPB4 TPB5 TPB6 TP0 TP1 TP2 TP3 TP4 TP5 TP6
+ TNB0 TNB1 TNB2 TNB3 TNB4 TNB5 TNB6 TN0 TN1 TN2 TN3 TN4 TN5 TN6 ilosa_dacsel

* ----------------------------------------------------------------------------
* Device under test and its load
* ----------------------------------------------------------------------------
xdut  VDDA 0 IB3 VCM INP INN FBP FBN REFP REFN P1 P1D P1DB P2 P2B P2D
+ YPB YP YNB YN
+ TPB0 TPB1 TPB2 TPB3 TPB4 TPB5 TPB6 TP0 TP1 TP2 TP3 TP4 TP5 TP6
+ TNB0 TNB1 TNB2 TNB3 TNB4 TNB5 TNB6 TN0 TN1 TN2 TN3 TN4 TN5 TN6
+ RST RSTB X3P X3N ilosa_int3
xload VDDA 0 IB4 VCM X3P X3N REFP REFN P1 P1D P1DB P2 P2B P2D
+ TPB0 TPB1 TPB2 TPB3 TPB4 TPB5 TPB6 TP0 TP1 TP2 TP3 TP4 TP5 TP6
+ TNB0 TNB1 TNB2 TNB3 TNB4 TNB5 TNB6 TN0 TN1 TN2 TN3 TN4 TN5 TN6
+ RST RSTB X4P X4N ilosa_int4

* The run is a power-up from 0 V with outputs, summing and CMFB nodes
* started near their rest values, as the macro has no DC operating point.
.ic v(X3P)=1.65 v(X3N)=1.65 v(X4P)=1.65 v(X4N)=1.65
+ v(xdut.SUMP)=1.65 v(xdut.SUMN)=1.65 v(xload.SUMP)=1.65 v(xload.SUMN)=1.65
+ v(xdut.CMFB)=0.72 v(xload.CMFB)=0.72 v(IDLE1P)=1.65 v(IDLE1N)=1.65
+ v(IDLE2P)=1.65 v(IDLE2N)=1.65

.control
set num_threads=1
save v(X3P) v(X3N) v(P1) v(P2)
tran 0.05n $&tstop uic
let x3 = v(X3P) - v(X3N)

* ----------------------------------------------------------------------------
* Phase edges of the measured period at the switch gates
* ----------------------------------------------------------------------------
let vmid = 0.5*vecmax(v(P2))
meas tran t_p2_rise when v(P2) = vmid rise = 1 td = $&tsearch
meas tran t_p2_fall when v(P2) = vmid fall = 1 td = $&t_p2_rise
meas tran t_p1_fall when v(P1) = vmid fall = 1 td = $&t_p2_fall
let phi2_ns = (t_p2_fall - t_p2_rise)*1e9

* Values are read 1 ns before each falling edge, so the charge of the
* opening switches does not count as settling error. The reference is x3
* at the end of the next phi1, after INT4 has sampled it.
let t_p2_end = t_p2_fall - 1n
let t_p1_end = t_p1_fall - 1n
meas tran x3_start find x3 at = t_p2_rise
meas tran x3_end   find x3 at = $&t_p2_end
meas tran x3_final find x3 at = $&t_p1_end
let x3_step_v = abs(x3_final - x3_start)
let settle_error_pct = 100*abs(x3_end - x3_final)/x3_step_v
echo "phi2_ns = $&phi2_ns"
echo "x3_step_v = $&x3_step_v"
echo "x3_final_v = $&x3_final"
echo "settle_error_pct = $&settle_error_pct"
.endc
.end
