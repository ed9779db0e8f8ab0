* noise  input-referred thermal noise of integrators 1 to 3
* ============================================================================
* noise.sp  ilosa_int1 to ilosa_int3 .noise in phi1 and phi2 with kT/C
* ============================================================================

.param ph2  = 1
.param rg3  = 1
.param vp1  = {vdd*(1 - ph2)}
.param vp2  = {vdd*ph2}
.param vp1b = {vdd - vp1}
.param vp2b = {vdd - vp2}

* ----------------------------------------------------------------------------
* Supplies, references and bias
* ----------------------------------------------------------------------------
vdda  VDDAS 0 {vdd}
rdda  VDDAS VDDA 0.5
cdda  VDDA  0 2n

* The pins are driven as in the whole-macro testbench, and their resistors
* are noisy. Each switch and its source resistance make the kT/C of the
* capacitor they sample, so a noiseless source would leave part of it out.
vrefp REFPS 0 2.15
rrefp REFPS REFP 1
crefp REFP  0 1n
vrefn REFNS 0 1.15
rrefn REFNS REFN 1
crefn REFN  0 1n
vinp  INPS  0 1.65 ac 1
rinp  INPS  INP 50
cinp  INP   0 10p
vinn  INNS  0 1.65
rinn  INNS  INN 50
cinn  INN   0 10p

xvcm  REFP REFN 0 VCM ilosa_vcm
xbias VDDA 0 IB1 IB2 IB3 IB4 ilosa_bias

* ----------------------------------------------------------------------------
* Phase levels
* ----------------------------------------------------------------------------
* Every switch gate sits at a static rail, so the real switches are in their
* on or off state of the chosen phase. y1 = +1 and the stage-2 code is 4.
vg1   P1   0 {vp1}
vg1d  P1D  0 {vp1}
vg1db P1DB 0 {vp1b}
vg2   P2   0 {vp2}
vg2b  P2B  0 {vp2b}
vg2d  P2D  0 {vp2}
vypb  YPB  0 {vp2b}
vyp   YP   0 {vp2}
vynb  YNB  0 {vdd}
vyn   YN   0 0
vrst  RST  0 0
vrstb RSTB 0 {vdd}
vhi   HI   0 {vdd}
vton  TON  0 {vp2}
vtonb TONB 0 {vp2b}

* ----------------------------------------------------------------------------
* Integrators 1 to 3
* ----------------------------------------------------------------------------
xint1 VDDA 0 IB1 VCM INP INN REFP REFN P1 P1D P1DB P2 P2B P2D
+ YPB YP YNB YN RST RSTB X1P X1N ilosa_int1
xint2 VDDA 0 IB2 VCM X1P X1N REFP REFN P1 P1D P1DB P2 P2B P2D
+ YPB YP YNB YN RST RSTB X2P X2N ilosa_int2
xint3 VDDA 0 IB3 VCM X2P X2N VCM VCM REFP REFN P1 P1D P1DB P2 P2B P2D
+ YPB YP YNB YN
+ TONB TONB TONB TONB HI   HI   HI
+ TON  TON  TON  TON  0    0    0
+ HI   HI   HI   HI   TONB TONB TONB
+ 0    0    0    0    TON  TON  TON
+ RST RSTB X3P X3N ilosa_int3

* ----------------------------------------------------------------------------
* DC paths for the floating nodes
* ----------------------------------------------------------------------------
* Summing and CMFB nodes hold charge only. Noiseless 10 Mohm paths set their
* DC to the settled values (summing nodes at VCM with the differential loop
* closed, CMFB at CMREF + VOCM - VCM). 1 Gohm is too weak, because switch
* junction leakage at 105 C (near 1 nA) would move these nodes by volts.
* The paths' corner lies below 1 kHz, far under the integration band.
.subckt dcpath VCM OUTP OUTN SUMP SUMN CMFB CMREF
bsn SN 0 v = v(VCM) + (v(OUTP) - v(OUTN))/2
bsp SP 0 v = v(VCM) - (v(OUTP) - v(OUTN))/2
bcm CM 0 v = v(CMREF) + (v(OUTP) + v(OUTN))/2 - v(VCM)
rsn SN SUMN 10meg noisy=0
rsp SP SUMP 10meg noisy=0
rcm CM CMFB 10meg noisy=0
.ends
xdc1 VCM X1P X1N xint1.sump xint1.sumn xint1.cmfb xint1.cmref dcpath
xdc2 VCM X2P X2N xint2.sump xint2.sumn xint2.cmfb xint2.cmref dcpath
xdc3 VCM X3P X3N xint3.sump xint3.sumn xint3.cmfb xint3.cmref dcpath

.nodeset v(VCM)=1.65 v(xvcm.dp)=1.9 v(xvcm.dn)=1.4 v(xbias.ng)=1.05
+ v(X1P)=1.65 v(X1N)=1.65 v(X2P)=1.65 v(X2N)=1.65 v(X3P)=1.65 v(X3N)=1.65
+ v(xint1.sump)=1.65 v(xint1.sumn)=1.65 v(xint1.cmfb)=0.78
+ v(xint2.sump)=1.65 v(xint2.sumn)=1.65 v(xint2.cmfb)=0.78
+ v(xint3.sump)=1.65 v(xint3.sumn)=1.65 v(xint3.cmfb)=0.72

* ----------------------------------------------------------------------------
* Sampled quantities
* ----------------------------------------------------------------------------
* Each is the noise charge left on the sampling capacitors when the phase
* ends, as a differential voltage at its integrator's input. INT1: across
* Cs1. INT2: its two halves of Cs2 referred to x1. INT3: its 125 + 47
* + 56 input units and Cg referred to Ci3 (150 units), so in units of x3.
* Cs1 is read at its plate nets, which the extracted INT1 keeps by label.
* The 55 mohm series resistor of cap_cmim adds its own noise there, about
* 0.3% of Cs1's kT/C up to the 10 GHz limit.
bn1 N1 0 v = v(xint1.topp) - v(xint1.bsp) - v(xint1.topn) + v(xint1.bsn)
bn2 N2 0 v = 0.5*(2*v(xint2.topp) - v(xint2.bsp) - v(xint2.bbp))
+ - 0.5*(2*v(xint2.topn) - v(xint2.bsn) - v(xint2.bbn))
bn3p N3P 0 v = (125*(v(xint3.topp) - v(xint3.bxp)) + 47*(v(xint3.topp) - v(xint3.byp))
+ + 8*(7*v(xint3.topp) - v(xint3.bd0p) - v(xint3.bd1p) - v(xint3.bd2p) - v(xint3.bd3p)
+ - v(xint3.bd4p) - v(xint3.bd5p) - v(xint3.bd6p)) + rg3*(v(xint3.topp) - v(xint3.bgp)))/150
bn3n N3N 0 v = (125*(v(xint3.topn) - v(xint3.bxn)) + 47*(v(xint3.topn) - v(xint3.byn))
+ + 8*(7*v(xint3.topn) - v(xint3.bd0n) - v(xint3.bd1n) - v(xint3.bd2n) - v(xint3.bd3n)
+ - v(xint3.bd4n) - v(xint3.bd5n) - v(xint3.bd6n)) + rg3*(v(xint3.topn) - v(xint3.bgn)))/150
bn3 N3 0 v = v(N3P) - v(N3N)

* ----------------------------------------------------------------------------
* Capacitor units and temperature from this run
* ----------------------------------------------------------------------------
vcs1 CU1 0 dc 0 ac 1
xcs1a CU1 0 cap_cmim w=36.46u l=36.46u
xcs1b CU1 0 cap_cmim w=36.46u l=36.46u
vcu2 CU2 0 dc 0 ac 1
xcu2 CU2 0 cap_cmim w=25.767u l=25.767u
vcu3 CU3 0 dc 0 ac 1
xcu3 CU3 0 cap_cmim w=4.566u l=4.566u
vcg3 CG3 0 dc 0 ac 1
xcg3 CG3 0 cap_cmim w=8.626u l=8.626u

* A plain resistor gives kT from its own noise, and an rppd of the bias
* size shows that the kit resistor is noisy in .noise.
ikt  0 KT dc 0 ac 1
rkt  KT 0 1k
irp  0 RP dc 10u ac 1
xrp  RP 0 0 rppd w=1u l=72u m=1 b=0

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Capacitors, kT and the rppd check
* ----------------------------------------------------------------------------
ac lin 1 1meg 1meg
let w = 2*pi*frequency
let cs1  = -imag(i(vcs1))/w
let cu2  = -imag(i(vcu2))/w
let cu3  = -imag(i(vcu3))/w
let cg3  = -imag(i(vcg3))/w
let cs2  = 6*cu2
let ci3  = 150*cu3
let cin3 = 228*cu3 + cg3
let ratio_g3 = cg3/cu3
alterparam rg3 = $&ratio_g3
set cs1 = $&cs1
set cs2 = $&cs2
set ci3 = $&ci3
set cin3 = $&cin3

op
let rrp = v(RP)/10u
set rrp = $&rrp
* Both spectra are flat over 1 to 2 MHz, so the integral is 1 MHz of density.
noise v(KT) ikt lin 11 1meg 2meg
let kt = onoise_total^2/(4*1k*1meg)
set kt = $&kt
noise v(RP) irp lin 11 1meg 2meg
let rppd_noise_ratio = onoise_total^2/(4*$kt*$rrp*1meg)
set rppd_noise_ratio = $&rppd_noise_ratio

* ----------------------------------------------------------------------------
* Sampled noise in each phase
* ----------------------------------------------------------------------------
* Wideband integral of each sampled quantity. Sampling aliases it white
* over 0 to fs/2, so 1/OSR of it falls in band. The limit of 10 GHz lies
* 30 times above the fastest switch pole; INT2 and INT3 are read at the
* capacitor terminals, where the series resistor noise adds under 1% there.
* Each analysis keeps every device's share in its rawfile, and
* scripts/noise_budget.py splits the total between the opamps and the rest.
set filetype = ascii
listing e > listing.txt
reset
noise v(N1) vinp dec 20 1e5 1e10 1
write noise_n1_phi2.raw
noise v(N2) vinp dec 20 1e5 1e10 1
write noise_n2_phi2.raw
noise v(N3) vinp dec 20 1e5 1e10 1
write noise_n3_phi2.raw

alterparam ph2 = 0
reset
noise v(N1) vinp dec 20 1e5 1e10 1
write noise_n1_phi1.raw
let s1_phi1 = onoise_total^2
set s1_phi1 = $&s1_phi1
noise v(N2) vinp dec 20 1e5 1e10 1
write noise_n2_phi1.raw
noise v(N3) vinp dec 20 1e5 1e10 1
write noise_n3_phi1.raw

* ----------------------------------------------------------------------------
* kT/C as budgeted
* ----------------------------------------------------------------------------
* Both phases, from this run's capacitors and kT. INT2 is referred through
* 1/a1^2 = 25 (Ci1/Cs1 units) with first-order shaping, INT3 through
* 1/(a1*a2*Cx2/Ci3) = 16 with second-order shaping. The weights are the
* in-band means of |1 - z^-1|^2 and |1 - z^-1|^4.
let fs    = 6.4e6
let osr   = 16
let fband = fs/(2*osr)
let kb    = 1.380649e-23
let kt    = $kt
let cs1   = $cs1
let cs2   = $cs2
let ci3   = $ci3
let cin3  = $cin3
let s1_phi1 = $s1_phi1
let rppd_noise_ratio = $rppd_noise_ratio
let x  = 2*pi*fband/fs
let w1 = 2 - 2*sin(x)/x
let w2 = 6 - 8*sin(x)/x + sin(2*x)/x
let g2 = 25*w1
let g3 = 16^2*w2

let k1 = 4*kt/(cs1*osr)
let k2 = g2*4*kt/(cs2*osr)
let k3 = g3*4*kt*cin3/(ci3^2*osr)
let ktc = k1 + k2 + k3

let ktc_uv      = 1e6*sqrt(ktc)
let ktc_int1_uv = 1e6*sqrt(k1)
let ktc_int2_uv = 1e6*sqrt(k2)
let ktc_int3_uv = 1e6*sqrt(k3)
let int1_phi1_ktc_ratio = s1_phi1/(2*kt/cs1)
let temp_c      = kt/kb - 273.15
let cs1_pf      = cs1*1e12
echo "ktc_uv = $&ktc_uv"
echo "ktc_int1_uv = $&ktc_int1_uv"
echo "ktc_int2_uv = $&ktc_int2_uv"
echo "ktc_int3_uv = $&ktc_int3_uv"
echo "int1_phi1_ktc_ratio = $&int1_phi1_ktc_ratio"
echo "rppd_noise_ratio = $&rppd_noise_ratio"
echo "temp_c = $&temp_c"
echo "cs1_pf = $&cs1_pf"
.endc
.end
