* ota1_ac  opamp of integrator 1 in its switched-capacitor loop
* ============================================================================
* ota1_ac.sp  ilosa_ota1 loop gain in phi1 and phi2
* ============================================================================

.param ph1 = 0
.param ph2 = {1 - ph1}
.param vp1 = {vdd*ph1}
.param vp2 = {vdd*ph2}
.param vp1b = {vdd - vp1}
.param vp2b = {vdd - vp2}

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
vdda  VDDA  0 {vdd}
vrefp VREFP 0 2.15
vrefn VREFN 0 1.15
vcm   VCM   0 1.65
vin   VIN   0 1.65
* The block's own sign-off holds ota1 at its rated 10 uA bias, with INT1's
* devices written out below because the other cells of the loop are not
* drawn. The macro's configuration runs ota1 in the cells themselves.
ib    IB    0 10u

* ----------------------------------------------------------------------------
* Phase levels
* ----------------------------------------------------------------------------
* Phases are static levels, so each switch sits in its on or off state of
* the chosen phase. With y1 = 1 the P-side plate goes to VREFP in phi2.
vg1   P1   0 {vp1}
vg1b  P1B  0 {vp1b}
vg2   P2   0 {vp2}
vg2b  P2B  0 {vp2b}
vypb  YPB  0 {vp2b}
vyn   YN   0 0

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
xdut VDDA 0 IB GP GN OUTAP OUTAN CMFB CMREF ilosa_ota1

* Loop breaks by voltage injection (Middlebrook), T = -v(return)/v(forward).
* The differential loop is broken at the opamp gates, whose impedance is far
* above that of the 24 pF summing nodes. The common-mode loop is broken at
* the opamp outputs, because the input common mode also returns to the
* output through the integrating capacitors and a break at the CMFB gate
* alone would leave that second loop closed.
vbrkp GP SP dc 0 ac 0.5
vbrkn GN SN dc 0 ac -0.5
vbrkcp OUTP OUTAP dc 0 ac 0
vbrkcn OUTN OUTAN dc 0 ac 0

* ----------------------------------------------------------------------------
* Integrator 1 network, one subcircuit per side
* ----------------------------------------------------------------------------
* ports: summing node, output, CMFB node, DAC plate switch gates
.subckt int1_half S OUT CMN VIN VCM VREFP VREFN CMREF P1 P1B P2 P2B DPB DN VSS VDDA
xcs1  TOP BOT cap_cmim w=51.53u l=51.53u
xci1  S   OUT cap_cmim w=51.53u l=51.53u
xci2  S   OUT cap_cmim w=51.53u l=51.53u
xci3  S   OUT cap_cmim w=51.53u l=51.53u
xci4  S   OUT cap_cmim w=51.53u l=51.53u
xci5  S   OUT cap_cmim w=51.53u l=51.53u
xtop2 TOP P2  S    VSS  sg13_hv_nmos w=40u l=0.45u ng=4
xtop1 TOP P1  VCM  VSS  sg13_hv_nmos w=40u l=0.45u ng=4
xbinn BOT P1  VIN  VSS  sg13_hv_nmos w=20u l=0.45u
xbinp BOT P1B VIN  VDDA sg13_hv_pmos w=40u l=0.45u
xbrp  BOT DPB VREFP VDDA sg13_hv_pmos w=60u l=0.45u
xbrn  BOT DN  VREFN VSS  sg13_hv_nmos w=20u l=0.45u
xrstn S   VSS OUT  VSS  sg13_hv_nmos w=5u l=0.45u
xrstp S   VDDA OUT VDDA sg13_hv_pmos w=10u l=0.45u
xcf   OUT CMN cap_cmim w=18.151u l=18.151u
xcs   CA  CB  cap_cmim w=12.804u l=12.804u
xcan  CA  P2  OUT  VSS  sg13_hv_nmos w=2u l=0.45u
xcap  CA  P2B OUT  VDDA sg13_hv_pmos w=4u l=0.45u
xcav  CA  P1  VCM  VSS  sg13_hv_nmos w=2u l=0.45u
xcbn  CB  P2  CMN  VSS  sg13_hv_nmos w=2u l=0.45u
xcbr  CB  P1  CMREF VSS sg13_hv_nmos w=2u l=0.45u
xws   S   VSS cparasitic C=40f
xwo   OUT VSS cparasitic C=50f
* integrator 2 sampling capacitor, six 1 pF units, loads x1 in phi1
xcs2a L2  T2  cap_cmim w=25.767u l=25.767u
xcs2b L2  T2  cap_cmim w=25.767u l=25.767u
xcs2c L2  T2  cap_cmim w=25.767u l=25.767u
xcs2d L2  T2  cap_cmim w=25.767u l=25.767u
xcs2e L2  T2  cap_cmim w=25.767u l=25.767u
xcs2f L2  T2  cap_cmim w=25.767u l=25.767u
xl2n  L2  P1  OUT  VSS  sg13_hv_nmos w=30u l=0.45u
xl2p  L2  P1B OUT  VDDA sg13_hv_pmos w=60u l=0.45u
xl2v  L2  P2  VCM  VSS  sg13_hv_nmos w=30u l=0.45u
xt2v  T2  P1  VCM  VSS  sg13_hv_nmos w=90u l=0.45u ng=9
xwl   L2  VSS cparasitic C=50f
.ends

xhp SN OUTP CMFB VIN VCM VREFP VREFN CMREF P1 P1B P2 P2B YPB YN 0 VDDA int1_half
xhn SP OUTN CMFB VIN VCM VREFP VREFN CMREF P1 P1B P2 P2B YPB YN 0 VDDA int1_half

* ----------------------------------------------------------------------------
* DC operating point
* ----------------------------------------------------------------------------
* The summing nodes and the CMFB node hold charge only, so 1 Gohm paths set
* their DC. The summing nodes get VCM plus the differential output, so the
* differential loop is closed at DC while their common mode stays at VCM as
* in the integrator. The CMFB node gets the settled SC CMFB value
* CMREF + (VOCM - VCM). Resistors are used instead of inductors because an
* inductor rings with the few pF on these nodes and the phase then jumps
* too fast to unwrap.
esnd SND 0 value={v(VCM) + (v(OUTP) - v(OUTN))/2}
espd SPD 0 value={v(VCM) - (v(OUTP) - v(OUTN))/2}
rfbp SN SND 1g
rfbn SP SPD 1g
ecmd CMD 0 value={v(CMREF) + (v(OUTP) + v(OUTN))/2 - v(VCM)}
rcmd CMD CMFB 1g
.nodeset v(OUTP)=1.65 v(OUTN)=1.65 v(SP)=1.65 v(SN)=1.65 v(CMFB)=0.8
+ v(xdut.X1)=0.75 v(xdut.X2)=0.75 v(xdut.TAIL)=2.6 v(xdut.VCP)=2.4 v(IB)=2.3

.control
save all
op
let idd_ma = -i(vdda)*1e3
echo "idd_ma = $&idd_ma"

foreach phase 2 1
  if $phase = 1
    alterparam ph1 = 1
    reset
  end

  * differential loop
  alter vbrkp ac = 0.5
  alter vbrkn ac = -0.5
  alter vbrkcp ac = 0
  alter vbrkcn ac = 0
  ac dec 20 1 1g
  let t = -(v(SP) - v(SN))/(v(GP) - v(GN))
  let a = (v(OUTAP) - v(OUTAN))/(v(GP) - v(GN))
  let phu = 0*real(t)
  let k = 1
  while k < length(t)
    let step = t[k]/t[k-1]
    let phu[k] = phu[k-1] + 180/pi*atan(imag(step)/real(step))
    let k = k + 1
  end
  * a loop that is positive at DC is reported with a negative margin
  let ph = 180 + phu - 360*(real(t[0]) lt 0)
  meas ac fc_d when vdb(t) = 0
  meas ac pm_d find ph at = fc_d
  meas ac gain_lf find vdb(a) at = 1
  meas ac a_1meg find vm(a) at = 1e6
  set pm_$phase = "$&pm_d"
  set fc_$phase = "$&fc_d"
  set gain_$phase = "$&gain_lf"
  set gbw_$phase = "$&a_1meg"

  * common-mode loop
  alter vbrkp ac = 0
  alter vbrkn ac = 0
  alter vbrkcp ac = 1
  alter vbrkcn ac = 1
  ac dec 20 1 1g
  let tc = -(v(OUTAP) + v(OUTAN))/(v(OUTP) + v(OUTN))
  let phu = 0*real(tc)
  let k = 1
  while k < length(tc)
    let step = tc[k]/tc[k-1]
    let phu[k] = phu[k-1] + 180/pi*atan(imag(step)/real(step))
    let k = k + 1
  end
  let phc = 180 + phu - 360*(real(tc[0]) lt 0)
  meas ac fc_c when vdb(tc) = 0
  meas ac pm_c find phc at = fc_c
  set cm_pm_$phase = "$&pm_c"
end

* worst of the two phases
let pm_phi1_deg = $pm_1
let pm_phi2_deg = $pm_2
let pm_deg = pm_phi1_deg*(pm_phi1_deg lt pm_phi2_deg) + pm_phi2_deg*(pm_phi1_deg ge pm_phi2_deg)
let cm_pm_phi1_deg = $cm_pm_1
let cm_pm_phi2_deg = $cm_pm_2
let cm_pm_deg = cm_pm_phi1_deg*(cm_pm_phi1_deg lt cm_pm_phi2_deg) + cm_pm_phi2_deg*(cm_pm_phi1_deg ge cm_pm_phi2_deg)
let dc_gain_db = $gain_2
let gbw_mhz = $gbw_2
let fc_phi1_mhz = $fc_1/1e6
let fc_phi2_mhz = $fc_2/1e6
echo "dc_gain_db = $&dc_gain_db"
echo "gbw_mhz = $&gbw_mhz"
echo "pm_phi1_deg = $&pm_phi1_deg"
echo "pm_phi2_deg = $&pm_phi2_deg"
echo "pm_deg = $&pm_deg"
echo "fc_phi1_mhz = $&fc_phi1_mhz"
echo "fc_phi2_mhz = $&fc_phi2_mhz"
echo "cm_pm_phi1_deg = $&cm_pm_phi1_deg"
echo "cm_pm_phi2_deg = $&cm_pm_phi2_deg"
echo "cm_pm_deg = $&cm_pm_deg"
.endc
.end
