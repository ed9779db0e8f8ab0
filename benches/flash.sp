* flash  stage-2 flash thresholds on the ladder with kickback
* ============================================================================
* flash.sp  Flash comparator trip points through the phase path
* ============================================================================

.include ../spice/ilosa_phases.spice

.param tclk  = 156.25n
.param tedge = 1n
.param tclk0 = 5n
.param vcm   = 1.65
.param nrst  = 4
.csparam tclk  = {tclk}
.csparam tclk0 = {tclk0}
.csparam vcm   = {vcm}
.csparam nrst  = {nrst}

* ----------------------------------------------------------------------------
* Supplies and references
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
xvcmstart VDDA 0 REFP REFN RST RSTB VCM ilosa_vcmstart

* IB1 to IB3 feed idle opamps, so every bias output has its load
xbias VDDA 0 IB1 IB2 IB3 IB4 ilosa_bias
xidle1 VDDA 0 IB1 VCM VCM IDLE1P IDLE1N CM1 CM1 ilosa_ota1
xidle2 VDDA 0 IB2 VCM VCM IDLE2P IDLE2N CM2 CM2 ilosa_ota2
xidle3 VDDA 0 IB3 VCM VCM IDLE3P IDLE3N CM3 CM3 ilosa_ota3

* ----------------------------------------------------------------------------
* Clock and phases
* ----------------------------------------------------------------------------
vclk  CLKS  0 pulse(0 {vddd} {tclk0} {tedge} {tedge} {tclk/2 - tedge} {tclk})
rclk  CLKS  CLK 50
vrstn RSTNS 0 pwl(0 0 {tclk0 + nrst*tclk + 20n} 0 {tclk0 + nrst*tclk + 20n + tedge} {vddd})
rrstn RSTNS RST_N 50

xphases VDDA VDDD 0 CLK RST_N P1 P1D P1DB P2 P2B P2D STB RST RSTB
+ ilosa_phases

* stage-1 comparator, the other load on STB, deciding the same way each time
vy1p  Y1PS 0 {vcm + 0.1}
ry1p  Y1PS Y1P 50
vy1n  Y1NS 0 {vcm - 0.1}
ry1n  Y1NS Y1N 50
xcmp_y1 VDDA 0 Y1P Y1N STB Y1 Y1B ilosa_cmp1

* ----------------------------------------------------------------------------
* x4 drive
* ----------------------------------------------------------------------------
* INT4 drives x4 as in the macro. Its DAC holds code 4 (y2 = +1/7), and the
* control loop sets x3 in each phi1 so that the next phi2 brings x4 to the
* value under test. x3 comes through an RC, so its steps have a 1 ns edge.
vx3p  X3PS  0 {vcm}
rx3pf X3PS  X3PF 450
cx3pf X3PF  0 2p
rx3p  X3PF  X3P 50
vx3n  X3NS  0 {vcm}
rx3nf X3NS  X3NF 450
cx3nf X3NF  0 2p
rx3n  X3NF  X3N 50

xdacsel VDDA 0 P2D 0 VDDA VDDA VDDA VDDA VDDA 0 0 0 0 0 0 0 VDDA VDDA VDDA
+ YPB YP YNB YN TPB0 TPB1 TPB2 TPB3 TPB4 TPB5 TPB6 TP0 TP1 TP2 TP3 TP4 TP5 TP6
+ TNB0 TNB1 TNB2 TNB3 TNB4 TNB5 TNB6 TN0 TN1 TN2 TN3 TN4 TN5 TN6 ilosa_dacsel

xint4 VDDA 0 IB4 VCM X3P X3N REFP REFN P1 P1D P1DB P2 P2B P2D
+ TPB0 TPB1 TPB2 TPB3 TPB4 TPB5 TPB6 TP0 TP1 TP2 TP3 TP4 TP5 TP6
+ TNB0 TNB1 TNB2 TNB3 TNB4 TNB5 TNB6 TN0 TN1 TN2 TN3 TN4 TN5 TN6
+ RST RSTB x4p x4n ilosa_int4

* The run is a power-up from 0 V with outputs, summing and CMFB nodes
* started near their rest values, as the macro has no DC operating point.
.ic v(x4p)=1.65 v(x4n)=1.65 v(xint4.SUMP)=1.65 v(xint4.SUMN)=1.65
+ v(xint4.CMFB)=0.72 v(VCM)=1.65 v(IDLE1P)=1.65 v(IDLE1N)=1.65
+ v(IDLE2P)=1.65 v(IDLE2N)=1.65 v(IDLE3P)=1.65 v(IDLE3N)=1.65

* ----------------------------------------------------------------------------
* Flash as placed in stage 2
* ----------------------------------------------------------------------------
xcw_x4p x4p 0 cparasitic C=70f
xcw_x4n x4n 0 cparasitic C=70f

xladder REFP REFN 0 n5 n6 n7 n8 n9 n10 n11 ilosa_ladder

xcmp0 VDDA 0 x4p x4n n5  n11 STB Q0 QB0 ilosa_cmp2
xcmp1 VDDA 0 x4p x4n n6  n10 STB Q1 QB1 ilosa_cmp2
xcmp2 VDDA 0 x4p x4n n7  n9  STB Q2 QB2 ilosa_cmp2
xcmp3 VDDA 0 x4p x4n n8  n8  STB Q3 QB3 ilosa_cmp2
xcmp4 VDDA 0 x4p x4n n9  n7  STB Q4 QB4 ilosa_cmp2
xcmp5 VDDA 0 x4p x4n n10 n6  STB Q5 QB5 ilosa_cmp2
xcmp6 VDDA 0 x4p x4n n11 n5  STB Q6 QB6 ilosa_cmp2

* decision loads, one select gate of ilosa_dacsel each
xcq0  Q0  0 cap_cmim w=3.6u l=3.6u
xcq1  Q1  0 cap_cmim w=3.6u l=3.6u
xcq2  Q2  0 cap_cmim w=3.6u l=3.6u
xcq3  Q3  0 cap_cmim w=3.6u l=3.6u
xcq4  Q4  0 cap_cmim w=3.6u l=3.6u
xcq5  Q5  0 cap_cmim w=3.6u l=3.6u
xcq6  Q6  0 cap_cmim w=3.6u l=3.6u
xcqb0 QB0 0 cap_cmim w=3.6u l=3.6u
xcqb1 QB1 0 cap_cmim w=3.6u l=3.6u
xcqb2 QB2 0 cap_cmim w=3.6u l=3.6u
xcqb3 QB3 0 cap_cmim w=3.6u l=3.6u
xcqb4 QB4 0 cap_cmim w=3.6u l=3.6u
xcqb5 QB5 0 cap_cmim w=3.6u l=3.6u
xcqb6 QB6 0 cap_cmim w=3.6u l=3.6u

.control
set num_threads=1
save v(STB) v(x4p) v(x4n)
+ v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6)
+ v(QB0) v(QB1) v(QB2) v(QB3) v(QB4) v(QB5) v(QB6)
+ v(xcmp0.latch_p) v(xcmp1.latch_p) v(xcmp2.latch_p) v(xcmp3.latch_p)
+ v(xcmp4.latch_p) v(xcmp5.latch_p) v(xcmp6.latch_p)
+ v(xcmp0.latch_n) v(xcmp1.latch_n) v(xcmp2.latch_n) v(xcmp3.latch_n)
+ v(xcmp4.latch_n) v(xcmp5.latch_n) v(xcmp6.latch_n)

* ----------------------------------------------------------------------------
* Trip search
* ----------------------------------------------------------------------------
* The run stops 20 ns into phi1 of every period after reset. The strobe has
* then latched its decision on x4 as phi2 ended, which is read as x4 at the
* rising CLK edge. Each strobe tests one comparator, in turn, and every round
* of seven strobes narrows each comparator's bracket around its ideal
* threshold, using the x4 that INT4 really reached. Three periods after
* reset measure INT4's drift and gain, so that x3 can be set for a target.
let nwarm = 3
let nround = 5
let first = nrst + nwarm + 3
let nstrobe = first + 7*nround
let ideal = (vector(7) - 3)*0.125
let low = vector(7)*0 - 24m
let high = vector(7)*0 + 24m
let x3rest = 0.125*6/7
let x3cal = 0.2
let drift = 0
let gain = 7/6
let landing = 0
let m = nrst
while m lt nstrobe
  let tstop_m = tclk0 + m*tclk + 20n
  stop when time = $&tstop_m
  let m = m + 1
end
let tstop = tclk0 + nstrobe*tclk + 25n
let vp = vcm + x3rest/2
let vn = vcm - x3rest/2
alter vx3p dc = $&vp
alter vx3n dc = $&vn
tran 0.1n $&tstop uic

let m = nrst
while m lt nstrobe
  let tedge_m = tclk0 + m*tclk
  let x4 = v(x4p) - v(x4n)
  meas tran xnow find x4 at = $&tedge_m
  let n = m - first
  if n ge 0
    let i = n - 7*floor(n/7)
    let q = v(Q$&i)[length(time) - 1]
    let qb = v(QB$&i)[length(time) - 1]
    let probe = xnow - ideal[$&i]
    let miss = abs(probe - (low[$&i] + high[$&i])/2)
    if miss gt landing
      let landing = miss
    end
    if probe gt low[$&i]
      if probe lt high[$&i]
        if q gt qb
          let high[$&i] = probe
        else
          let low[$&i] = probe
        end
      end
    end
  end
  let x3 = x3rest
  if m eq first - 3
    let xa = xnow
  end
  if m eq first - 2
    let drift = xnow - xa
    let xb = xnow
    let x3 = x3rest + x3cal
  end
  if m eq first - 1
    let gain = (xnow - xb - drift)/x3cal
  end
  let n = m + 1 - first
  if n ge 0
    if n lt 7*nround
      let i = n - 7*floor(n/7)
      let target = ideal[$&i] + (low[$&i] + high[$&i])/2
      let x3 = x3rest + (target - xnow - drift)/gain
    end
  end
  let vp = vcm + x3/2
  let vn = vcm - x3/2
  alter vx3p dc = $&vp
  alter vx3n dc = $&vn
  resume
  let m = m + 1
end

* ----------------------------------------------------------------------------
* Trip points and decision time
* ----------------------------------------------------------------------------
* A bracket still touching the window edge means no trip inside +-24 mV.
let error_mv = 1e3*(low + high)/2
let outside = (low lt -23m) + (high gt 23m)
let decision_ns = vector(7)
let vmid = 0.5*vecmax(v(STB))
let split0 = abs(v(xcmp0.latch_p) - v(xcmp0.latch_n))
let split1 = abs(v(xcmp1.latch_p) - v(xcmp1.latch_n))
let split2 = abs(v(xcmp2.latch_p) - v(xcmp2.latch_n))
let split3 = abs(v(xcmp3.latch_p) - v(xcmp3.latch_n))
let split4 = abs(v(xcmp4.latch_p) - v(xcmp4.latch_n))
let split5 = abs(v(xcmp5.latch_p) - v(xcmp5.latch_n))
let split6 = abs(v(xcmp6.latch_p) - v(xcmp6.latch_n))
let i = 0
while i lt 7
  let ts = tclk0 + (first + 7*(nround - 1) + i - 0.2)*tclk
  meas tran t_stb when v(STB) = vmid rise = 1 td = $&ts
  meas tran t_split when split$&i = vmid rise = 1 td = $&t_stb
  let decision_ns[$&i] = 1e9*(t_split - t_stb)
  let e = error_mv[$&i]
  echo "error_mv_cmp$&i = $&e"
  let i = i + 1
end

let slowest = vecmax(decision_ns)
let landing_mv = 1e3*landing
let gain_int4 = gain
echo "decision_ns = $&slowest"
echo "landing_mv = $&landing_mv"
echo "gain_int4 = $&gain_int4"
if vecmax(outside) gt 0
  echo "a comparator does not trip within 24 mV of its threshold"
else
  let worst = vecmax(abs(error_mv))
  echo "threshold_error_mv = $&worst"
end
.endc
.end
