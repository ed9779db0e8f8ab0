* flash  stage-2 flash thresholds on the ladder with kickback
* ============================================================================
* flash.sp  Flash comparator trip points through the phase path
* ============================================================================

.include ../spice/ilosa_phases.spice

.param tclk  = 156.25n
.param tedge = 1n
.param tclk0 = 5n
.param vcm   = 1.65
.csparam tclk  = {tclk}
.csparam tclk0 = {tclk0}
.csparam vcm   = {vcm}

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

* ----------------------------------------------------------------------------
* Clock and phases
* ----------------------------------------------------------------------------
vclk  CLKS  0 pulse(0 {vddd} {tclk0} {tedge} {tedge} {tclk/2 - tedge} {tclk})
rclk  CLKS  CLK 50
vrstn RSTNS 0 {vddd}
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
* INT4 holds x4 with about 2 pF behind 50 ohm while the comparators strobe.
* The control loop sets vx4p and vx4n between strobes, and the RC gives
* their steps a 1 ns edge.
vx4p  X4PS  0 {vcm - 0.25}
rx4pf X4PS  X4PF 450
cx4pf X4PF  0 2p
rx4p  X4PF  x4p 50
vx4n  X4NS  0 {vcm + 0.25}
rx4nf X4NS  X4NF 450
cx4nf X4NF  0 2p
rx4n  X4NF  x4n 50

* ----------------------------------------------------------------------------
* Flash as placed in stage 2
* ----------------------------------------------------------------------------
xcw_x4p x4p 0 cparasitic C=60f
xcw_x4n x4n 0 cparasitic C=60f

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
save v(STB)
+ v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6)
+ v(QB0) v(QB1) v(QB2) v(QB3) v(QB4) v(QB5) v(QB6)
+ v(xcmp0.latch_p) v(xcmp1.latch_p) v(xcmp2.latch_p) v(xcmp3.latch_p)
+ v(xcmp4.latch_p) v(xcmp5.latch_p) v(xcmp6.latch_p)
+ v(xcmp0.latch_n) v(xcmp1.latch_n) v(xcmp2.latch_n) v(xcmp3.latch_n)
+ v(xcmp4.latch_n) v(xcmp5.latch_n) v(xcmp6.latch_n)

* ----------------------------------------------------------------------------
* Trip search
* ----------------------------------------------------------------------------
* Each strobe tests one comparator, in turn, and every round of seven
* strobes halves each comparator's bracket around its ideal threshold.
* x4 is set 5 ns into the phi2 before the strobe, and the decision is read
* at the next setting, when the SR latch holds it.
let nwarm = 2
let nround = 5
let nstrobe = nwarm + 7*nround
let ideal = (vector(7) - 3)*0.125
let low = vector(7)*0 - 24m
let high = vector(7)*0 + 24m
let m = 1
while m le nstrobe
  let tset = tclk0 + (m - 0.5)*tclk + 5n
  stop when time = $&tset
  let m = m + 1
end
let tstop = tclk0 + (nstrobe + 0.2)*tclk
tran 1n $&tstop uic

let m = 1
while m le nstrobe
  let n = m - 1 - nwarm
  if n ge 0
    let i = n - 7*floor(n/7)
    let q = v(Q$&i)[length(time) - 1]
    let qb = v(QB$&i)[length(time) - 1]
    let probe = (low[$&i] + high[$&i])/2
    if q gt qb
      let high[$&i] = probe
    else
      let low[$&i] = probe
    end
  end
  let n = m - nwarm
  if n ge 0
    if n lt 7*nround
      let i = n - 7*floor(n/7)
      let x4 = ideal[$&i] + (low[$&i] + high[$&i])/2
      let vp = vcm + x4/2
      let vn = vcm - x4/2
      alter vx4p dc = $&vp
      alter vx4n dc = $&vn
    end
  end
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
  let ts = tclk0 + (nwarm + 7*(nround - 1) + i - 0.2)*tclk
  meas tran t_stb when v(STB) = vmid rise = 1 td = $&ts
  meas tran t_split when split$&i = vmid rise = 1 td = $&t_stb
  let decision_ns[$&i] = 1e9*(t_split - t_stb)
  let e = error_mv[$&i]
  echo "error_mv_cmp$&i = $&e"
  let i = i + 1
end

let slowest = vecmax(decision_ns)
echo "decision_ns = $&slowest"
if vecmax(outside) gt 0
  echo "a comparator does not trip within 24 mV of its threshold"
else
  let worst = vecmax(abs(error_mv))
  echo "threshold_error_mv = $&worst"
end
.endc
.end
