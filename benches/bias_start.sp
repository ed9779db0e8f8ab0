* bias_start  bias start-up from a VDDA ramp
* ============================================================================
* bias_start.sp  ilosa_bias master current after a supply ramp
* ============================================================================

* ramp_us comes from the row's condition.
.param tdelay  = 1u
.param tramp   = {ramp_us*1u}
.param tsettle = 30u
.csparam tstop = {tdelay + tramp + tsettle}
.csparam tmeas = {tdelay + tramp + tsettle - 2u}

* ----------------------------------------------------------------------------
* Supply ramp and input common mode
* ----------------------------------------------------------------------------
vdda  VDDAS 0 pwl(0 0 {tdelay} 0 {tdelay + tramp} {vdd})
rdda  VDDAS VDDA 0.5
cdda  VDDA  0 2n
vcm   VCMS  0 pwl(0 0 {tdelay} 0 {tdelay + tramp} 1.65)
rcm   VCMS  VCM 50

* ----------------------------------------------------------------------------
* Bias with the four opamps as load
* ----------------------------------------------------------------------------
* The bias takes its supply through its own ammeter, so its core current is
* seen apart from the opamps that it feeds.
vmbias VDDA VDDAB 0
xbias  VDDAB 0 IB1 IB2 IB3 IB4 ilosa_bias

vm1 IBA1 IB1 0
vm2 IBA2 IB2 0
vm3 IBA3 IB3 0
vm4 IBA4 IB4 0
xota1 VDDA 0 IBA1 VCM VCM OUT1P OUT1N CM1 CM1 ilosa_ota1
xota2 VDDA 0 IBA2 VCM VCM OUT2P OUT2N CM2 CM2 ilosa_ota2
xota3 VDDA 0 IBA3 VCM VCM OUT3P OUT3N CM3 CM3 ilosa_ota3
xota4 VDDA 0 IBA4 VCM VCM OUT4P OUT4N CM4 CM4 ilosa_ota3

.control
set num_threads=1
save i(vm1) i(vm2) i(vm3) i(vm4) i(vmbias) v(VDDA)
tran 20n $&tstop

* ----------------------------------------------------------------------------
* Currents after the ramp, mean over the last 2 us
* ----------------------------------------------------------------------------
* IB1 is a unit copy of the master diode, so its sink current is the master.
let late = time ge $&tmeas
let weight = mean(late)
let ibias_ua = 1e6*mean(i(vm1)*late)/weight
let ib2_ua   = 1e6*mean(i(vm2)*late)/weight
let ib3_ua   = 1e6*mean(i(vm3)*late)/weight
let ib4_ua   = 1e6*mean(i(vm4)*late)/weight
let icore_ua = 1e6*mean(i(vmbias)*late)/weight
echo "ibias_ua = $&ibias_ua"
echo "ib2_ua = $&ib2_ua"
echo "ib3_ua = $&ib3_ua"
echo "ib4_ua = $&ib4_ua"
echo "icore_ua = $&icore_ua"
.endc
.end
