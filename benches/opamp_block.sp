opamp_block: shaper amplifier, loop gain, offset, swing and current
* ============================================================================
* opamp_block.sp   shaper amplifier testbench
* ============================================================================

.include ../circuits/opamp.spice

.param vref={vdd-1.4}
.param ib=12u

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

Vdd   vdd   0 {vdd}
Vdd1  vdd1  0 {vdd}
Vdd2  vdd2  0 {vdd}
Vref  vref  0 {vref}
Vout  out   0 {vref+0.1}
Vrf   vrf   0 0.41
Vv1   v1    0 {vref}

Ib1   ib1   0 {ib}
Ib2   ib2   0 {ib}
Ib1s  ib1s  0 {ib}
Ib2s  ib2s  0 {ib}
Ib3   ib3   0 {ib}

* ----------------------------------------------------------------------------
* A1 as a unity-gain buffer with its stage load
* ----------------------------------------------------------------------------

* The probe sits between INM (f) and the output (r): Vi for the voltage
* run, Ii for the current run.
XA1   vref f1 o1 ib1 vdd1 0 opamp
Vi1   f1 o1 dc 0 ac 0
Ii1   0  f1 dc 0 ac 0
XC1a  o1 s1 cap_cmim w=91.23u l=91.23u
XR1a  o1 s1 0 rppd w=1u l=155.4u
XCda  s1 out cap_cmim w=115.42u l=115.42u
XPa1   out s1 vrf rf_unit
XPa2   out s1 vrf rf_unit
XPa3   out s1 vrf rf_unit
XPa4   out s1 vrf rf_unit
XPa5   out s1 vrf rf_unit
XPa6   out s1 vrf rf_unit
XPa7   out s1 vrf rf_unit
XPa8   out s1 vrf rf_unit
XPa9   out s1 vrf rf_unit
XPa10  out s1 vrf rf_unit
XR2a  o1 vref 0 rppd w=1u l=77.55u

* ----------------------------------------------------------------------------
* A2 as a unity-gain buffer with its stage load
* ----------------------------------------------------------------------------

XA2   vref f2 o2 ib2 vdd2 0 opamp
Ipu2  vdd o2 50u
Vi2   f2 o2 dc 0 ac 0
Ii2   0  f2 dc 0 ac 0
XR2fb o2 s2 0 rppd w=1u l=226.96u
XC2b  o2 s2 cap_cmim w=71.63u l=71.63u
XR2b  s2 v1 0 rppd w=1u l=77.55u
XRLb  vdd s2 0 rppd w=1u l=288.8u
XCsb  s2 0 cap_cmim w=71.6u l=71.6u
XRob  o2 e2 0 rppd w=1u l=87.3u
XCob  e2 0 cap_cmim w=99.95u l=99.95u
Cl2   e2 0 5p

* ----------------------------------------------------------------------------
* A1 and A2 in their stages
* ----------------------------------------------------------------------------

* Here the probe breaks the loop at INM, with the summing node as r.
XA1s  vref f3 o3 ib1s vdd 0 opamp
Vi3   f3 s3 dc 0 ac 0
Ii3   0  f3 dc 0 ac 0
XC1s  o3 s3 cap_cmim w=91.23u l=91.23u
XR1s  o3 s3 0 rppd w=1u l=155.4u
XCds  s3 out cap_cmim w=115.42u l=115.42u
XPs1   out s3 vrf rf_unit
XPs2   out s3 vrf rf_unit
XPs3   out s3 vrf rf_unit
XPs4   out s3 vrf rf_unit
XPs5   out s3 vrf rf_unit
XPs6   out s3 vrf rf_unit
XPs7   out s3 vrf rf_unit
XPs8   out s3 vrf rf_unit
XPs9   out s3 vrf rf_unit
XPs10  out s3 vrf rf_unit
XR2s  o3 vref 0 rppd w=1u l=77.55u

XA2s  vref f4 o4 ib2s vdd 0 opamp
Ipu4  vdd o4 50u
Vi4   f4 s4 dc 0 ac 0
Ii4   0  f4 dc 0 ac 0
XR2fs o4 s4 0 rppd w=1u l=226.96u
XC2s  o4 s4 cap_cmim w=71.63u l=71.63u
XR2s2 s4 v1 0 rppd w=1u l=77.55u
XRLs  vdd s4 0 rppd w=1u l=288.8u
XCss  s4 0 cap_cmim w=71.6u l=71.6u
XRos  o4 e4 0 rppd w=1u l=87.3u
XCos  e4 0 cap_cmim w=99.95u l=99.95u
Cl4   e4 0 5p

* ----------------------------------------------------------------------------
* Output swing, inverting gain of one into 100 kOhm
* ----------------------------------------------------------------------------

Vmid  mid 0 {vdd/2}
Vsw   in5 0 {vdd/2}
XA3   mid s5 o5 ib3 vdd 0 opamp
XRi5  in5 s5 0 rppd w=1u l=388.8u
XRf5  s5 o5 0 rppd w=1u l=388.8u
XRl5  o5 mid 0 rppd w=1u l=388.8u

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------

op
let a1_supply_ua = -1e6*i(vdd1)
let a2_supply_ua = -1e6*i(vdd2)
let a1_offset_mv = 1e3*(v(o1)-v(vref))
let a2_offset_mv = 1e3*(v(o2)-v(vref))
print a1_supply_ua a2_supply_ua a1_offset_mv a2_offset_mv

* ----------------------------------------------------------------------------
* Loop gain, Tian's method
* ----------------------------------------------------------------------------

* voltage injection
alter vi1 acmag=1
alter vi2 acmag=1
alter vi3 acmag=1
alter vi4 acmag=1
ac dec 20 1 1g

* current injection
alter vi1 acmag=0
alter vi2 acmag=0
alter vi3 acmag=0
alter vi4 acmag=0
alter ii1 acmag=1
alter ii2 acmag=1
alter ii3 acmag=1
alter ii4 acmag=1
ac dec 20 1 1g

let tv1 = -ac1.v(o1)/ac1.v(f1)
let tv2 = -ac1.v(o2)/ac1.v(f2)
let tv3 = -ac1.v(s3)/ac1.v(f3)
let tv4 = -ac1.v(s4)/ac1.v(f4)
let ti1 = i(vi1)/(1-i(vi1))
let ti2 = i(vi2)/(1-i(vi2))
let ti3 = i(vi3)/(1-i(vi3))
let ti4 = i(vi4)/(1-i(vi4))
let t1 = (tv1*ti1-1)/(tv1+ti1+2)
let t2 = (tv2*ti2-1)/(tv2+ti2+2)
let t3 = (tv3*ti3-1)/(tv3+ti3+2)
let t4 = (tv4*ti4-1)/(tv4+ti4+2)
let db1 = db(t1)
let db2 = db(t2)
let db3 = db(t3)
let db4 = db(t4)
let ph1 = 180+180/pi*cph(t1)
let ph2 = 180+180/pi*cph(t2)
let ph3 = 180+180/pi*cph(t3)
let ph4 = 180+180/pi*cph(t4)

meas ac a1_a_dc_db find db1 at=10
meas ac a2_a_dc_db find db2 at=10
meas ac a1_pm_deg find ph1 when db1=0
meas ac a2_pm_deg find ph2 when db2=0
meas ac a1_stage_pm_deg find ph3 when db3=0
meas ac a2_stage_pm_deg find ph4 when db4=0
meas ac f1 when db1=0 > /dev/null
meas ac f2 when db2=0 > /dev/null
meas ac f3 when db3=0 > /dev/null
meas ac f4 when db4=0 > /dev/null
let a1_ugf_mhz = f1/1e6
let a2_ugf_mhz = f2/1e6
let a1_stage_ugf_mhz = f3/1e6
let a2_stage_ugf_mhz = f4/1e6
print a1_ugf_mhz a2_ugf_mhz a1_stage_ugf_mhz a2_stage_ugf_mhz

* ----------------------------------------------------------------------------
* Input noise at 100 kHz, estimate
* ----------------------------------------------------------------------------

* integrated over 1 kHz around 100 kHz
alter vref acmag=1
noise v(o1) vref lin 3 99.5k 100.5k
let noise_nv_per_rthz = 1e9*inoise_total/sqrt(1e3)
print noise_nv_per_rthz

* ----------------------------------------------------------------------------
* Output swing
* ----------------------------------------------------------------------------

* The input runs 0.5 V past either rail so that the ideal output leaves both.
let vddv = op1.v(vdd)
let vswhi = vddv+0.5
dc vsw -0.5 $&vswhi 0.01
let err5 = v(o5)-(op1.v(vdd)-v(in5))
meas dc swing_hi_v find v(o5) when err5=-0.01 cross=1
meas dc swing_lo_v find v(o5) when err5=0.01 cross=last

.endc

.end
