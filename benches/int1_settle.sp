* int1_settle  integrator 1 settling with integrator 2 as load
* ============================================================================
* int1_settle.sp  ilosa_int1 largest step through the real phase path
* ============================================================================

.include ../spice/ilosa_phases.spice

.param tclk  = 156.25n
.param tedge = 1n
.param tclk0 = 5n
.param nrst  = 12
.param nwarm = 4
.param nhold = 6
.param hold  = 0
.param nstep = {nrst + nwarm}
.param tstep = {tclk0 + nstep*tclk}
.param thold = {tstep + tclk/2 + tedge + 1n}
.param vinstep = -1
.csparam tstep = {tstep}
.csparam tsearch = {tstep + 20n}
.csparam tstop = {tstep + 1.5*tclk + 10n}
.csparam tperiod = {tclk}
.csparam tcm = {tstep - tclk}
.csparam trelease = {thold + nhold*tclk}
.csparam tstop_hold = {thold + nhold*tclk + tclk/2 + 10n}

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

xbias VDDA 0 IB1 IB2 IB3 IB4 ilosa_bias

* Stage-2 opamps as the loads of IB3 and IB4, as in the macro. They idle
* with their inputs at VCM and their common-mode input at its own
* reference, so only the bias currents and the shared mirror matter here.
xota3 VDDA 0 IB3 VCM VCM X3P X3N CMR3 CMR3 ilosa_ota3
xci3p X3P VCM cap_cmim w=56.6u l=56.6u
xci3n X3N VCM cap_cmim w=56.6u l=56.6u
xota4 VDDA 0 IB4 VCM VCM X4P X4N CMR4 CMR4 ilosa_ota3
xci4p X4P VCM cap_cmim w=28.3u l=28.3u
xci4n X4N VCM cap_cmim w=28.3u l=28.3u

* ----------------------------------------------------------------------------
* Clock, reset and phases
* ----------------------------------------------------------------------------
* With hold = 1 the clock stays low from the measured phi2 for nhold more
* periods, so phi2 lasts about 1 us and x1 reaches its final value. The
* hold starts and ends while the pulse is low, so the edges are the pulse's.
vclk  CLKP  0 pulse(0 {vddd} {tclk0} {tedge} {tedge} {tclk/2 - tedge} {tclk})
bclk  CLKS  0 v = (hold > 0.5 && time > thold && time < thold + nhold*tclk) ? 0 : v(CLKP)
rclk  CLKS  CLK 50
vrstn RSTNS 0 pwl(0 0 {tclk0 + nrst*tclk + 20n} 0 {tclk0 + nrst*tclk + 20n + tedge} {vddd})
rrstn RSTNS RST_N 50

xphases VDDA VDDD 0 CLK RST_N P1 P1D P1DB P2 P2B P2D STB RST RSTB
+ ilosa_phases

* ----------------------------------------------------------------------------
* Input and stage-1 decision
* ----------------------------------------------------------------------------
* u = 0 and y1 = +1, -1, ... keep x1 between 0 and -0.2 V. The input then
* steps to u = -1 in the phi2 before the measured period, whose y1 = +1
* moves x1 from 0 to -0.4 V, the largest step of the loop.
vinp  INPS  0 pwl(0 1.65 {tstep - 40n} 1.65 {tstep - 40n + tedge} {1.65 + vinstep/2})
rinp  INPS  INP 50
vinn  INNS  0 pwl(0 1.65 {tstep - 40n} 1.65 {tstep - 40n + tedge} {1.65 - vinstep/2})
rinn  INNS  INN 50

* The stage-1 comparator sees +0.2 V at even strobes and -0.2 V at odd
* ones, so y1 = +1 in the measured period. Its inputs change 10 ns into
* each phi2, as x2 would.
vy1p  Y1PS  0 pulse({1.65 + 0.1} {1.65 - 0.1} {tclk0 + tclk/2 + 10n} {tedge} {tedge}
+ {tclk - tedge} {2*tclk})
ry1p  Y1PS  Y1P 50
vy1n  Y1NS  0 pulse({1.65 - 0.1} {1.65 + 0.1} {tclk0 + tclk/2 + 10n} {tedge} {tedge}
+ {tclk - tedge} {2*tclk})
ry1n  Y1NS  Y1N 50

xcmp1 VDDA 0 Y1P Y1N STB Y Y_B ilosa_cmp1

xdacsel VDDA 0 P2D Y Y_B 0 0 0 0 0 0 0 VDDA VDDA VDDA VDDA VDDA VDDA VDDA
+ YPB YP YNB YN TPB0 TPB1 TPB2 TPB3 TPB4 TPB5 TPB6 TP0 TP1 TP2 TP3 TP4 TP5 TP6
+ TNB0 TNB1 TNB2 TNB3 TNB4 TNB5 TNB6 TN0 TN1 TN2 TN3 TN4 TN5 TN6 ilosa_dacsel

* ----------------------------------------------------------------------------
* Devices under test
* ----------------------------------------------------------------------------
xdut  VDDA 0 IB1 VCM INP INN REFP REFN P1 P1D P1DB P2 P2B P2D
+ YPB YP YNB YN RST RSTB X1P X1N ilosa_int1
xload VDDA 0 IB2 VCM X1P X1N REFP REFN P1 P1D P1DB P2 P2B P2D
+ YPB YP YNB YN RST RSTB X2P X2N ilosa_int2

* The macro has no DC operating point (nodes held by capacitors only, and
* latches), so the run is a power-up from 0 V with the outputs, summing nodes
* and CMFB nodes started near their rest values.
.ic v(X1P)=1.65 v(X1N)=1.65 v(X2P)=1.65 v(X2N)=1.65
+ v(xdut.SUMP)=1.65 v(xdut.SUMN)=1.65 v(xload.SUMP)=1.65 v(xload.SUMN)=1.65
+ v(xdut.CMFB)=0.82 v(xload.CMFB)=0.82

.control
save v(X1P) v(X1N) v(P1) v(P2) v(VCM) v(xload.BSP) v(xload.TOPP) v(xload.BSN) v(xload.TOPN)

* ----------------------------------------------------------------------------
* Reference, the same step with phi2 held
* ----------------------------------------------------------------------------
* x1 is read 1 ns before P2 falls at the end of the held phase.
alterparam hold = 1
reset
tran 0.05n $&tstop_hold uic
let x1 = v(X1P) - v(X1N)
let vmid = 0.5*vecmax(v(P2))
meas tran t_hold_fall when v(P2) = vmid fall = 1 td = $&trelease
let t_hold_end = t_hold_fall - 1n
meas tran x1_hold find x1 at = $&t_hold_end
set x1_ref = $&x1_hold

* ----------------------------------------------------------------------------
* Measured run
* ----------------------------------------------------------------------------
* Output common mode of INT1 against VCM one period before the step, and
* its drift over that period, show that reset and warm-up were long enough.
alterparam hold = 0
reset
tran 0.05n $&tstop uic
let cm1 = (v(X1P) + v(X1N))/2 - v(VCM)
meas tran cm_start find cm1 at = $&tstep
meas tran cm_before find cm1 at = $&tcm
let cm_offset_mv = 1e3*cm_start
let cm_drift_mv = 1e3*(cm_start - cm_before)
echo "cm_offset_mv = $&cm_offset_mv"
echo "cm_drift_mv = $&cm_drift_mv"
let x1 = v(X1P) - v(X1N)
let vcs2 = (v(xload.BSP) - v(xload.TOPP)) - (v(xload.BSN) - v(xload.TOPN))

* ----------------------------------------------------------------------------
* Phase edges of the measured period at the switch gates
* ----------------------------------------------------------------------------
let vmid = 0.5*vecmax(v(P2))
meas tran t_p2_rise when v(P2) = vmid rise = 1 td = $&tsearch
meas tran t_p2_fall when v(P2) = vmid fall = 1 td = $&t_p2_rise
meas tran t_p1_rise when v(P1) = vmid rise = 1 td = $&t_p2_fall
meas tran t_p1_fall when v(P1) = vmid fall = 1 td = $&t_p2_fall
let phi2_ns = (t_p2_fall - t_p2_rise)*1e9

* Values are read 1 ns before each falling edge, because the charge that
* the opening switches inject would otherwise count as settling error.
let t_p2_end = t_p2_fall - 1n
let t_p1_end = t_p1_fall - 1n

* ----------------------------------------------------------------------------
* phi2, x1 against its value after a held phi2
* ----------------------------------------------------------------------------
* The reference is x1 at the end of the held run, so a slow tail that is
* still moving when INT2 samples counts as error. A band is left only when
* the error exceeds it for the last time.
meas tran x1_start find x1 at = t_p2_rise
meas tran x1_end   find x1 at = $&t_p2_end
let x1_final = $x1_ref
let x1_step_v = abs(x1_final - x1_start)
let err2 = abs(x1 - x1_final)
let out2 = (err2 gt 1e-3*x1_step_v)*(time ge t_p2_rise)*(time le t_p2_end)
let settle_phi2_ns = (vecmax(out2*time) - t_p2_rise)*1e9
let settle_phi2_ns = settle_phi2_ns*(settle_phi2_ns gt 0)
let end_error_pct = 100*abs(x1_end - x1_final)/x1_step_v
* x1 still outside the band when phi2 ends has not settled in its phase at
* all, so the figure becomes the whole clock period rather than the phase.
let late2 = end_error_pct gt 0.1
let settle_phi2_ns = settle_phi2_ns*(1 - late2) + 1e9*tperiod*late2

* ----------------------------------------------------------------------------
* phi1, voltage on the INT2 sampling capacitor
* ----------------------------------------------------------------------------
meas tran cs2_start find vcs2 at = t_p1_rise
meas tran cs2_final find vcs2 at = $&t_p1_end
let cs2_step_v = abs(cs2_final - cs2_start)
let err1 = abs(vcs2 - cs2_final)
let out1 = (err1 gt 1e-3*cs2_step_v)*(time ge t_p1_rise)*(time le t_p1_end)
let settle_phi1_ns = (vecmax(out1*time) - t_p1_rise)*1e9
let settle_phi1_ns = settle_phi1_ns*(settle_phi1_ns gt 0)

let settle_ns = settle_phi1_ns*(settle_phi1_ns gt settle_phi2_ns) + settle_phi2_ns*(settle_phi1_ns le settle_phi2_ns)
echo "x1_step_v = $&x1_step_v"
echo "cs2_step_v = $&cs2_step_v"
echo "phi2_ns = $&phi2_ns"
echo "end_error_pct = $&end_error_pct"
echo "settle_phi1_ns = $&settle_phi1_ns"
echo "settle_phi2_ns = $&settle_phi2_ns"
echo "settle_ns = $&settle_ns"
.endc
.end
