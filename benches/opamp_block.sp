opamp_block: shaper amplifiers, loop gain, offset, swing and current
* ============================================================================
* opamp_block.sp   shaper amplifier testbench
* ============================================================================

.include ../circuits/opamp.spice
.include ../circuits/opamp_ab.spice

* references above VSS, as the bias block gives them at tt
.param vref=1.557
.param vrefb=1.445
.param ib=6u

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

Vdd   vdd   0 {vdd}
Vdd1  vdd1  0 {vdd}
Vdd2  vdd2  0 {vdd}
Vref  vref  0 {vref}
Vrefb vrefb 0 {vrefb}
Vout  out   0 {vref+0.1}
Vrf   vrf   0 0.48

* The shaper's sinks draw 6 uA from each amplifier's IB pin.
Ib1   ib1   0 {ib}
Ib2   ib2   0 {ib}
Ib1s  ib1s  0 {ib}
Ib2s  ib2s  0 {ib}
Ib3   ib3   0 {ib}

* ----------------------------------------------------------------------------
* A1 as a unity-gain buffer with its stage load
* ----------------------------------------------------------------------------

* The probe sits between INM (f) and the output (r): Vi for the voltage
* run, Ii for the current run. A1 drives R_1 and C_1 into the summing node
* and R_2 into A2's virtual ground at VREFB.
XA1   vref f1 o1 ib1 vdd1 0 opamp
Vi1   f1 o1 dc 0 ac 0
Ii1   0  f1 dc 0 ac 0
XC1a  o1 s1 cap_cmim w=81.6u l=81.6u
XR1a  o1 s1 0 rppd w=1u l=194.3u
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
XR2a  o1 vrefb 0 rppd w=1u l=30.86u

* ----------------------------------------------------------------------------
* A2 as a unity-gain buffer with its stage load
* ----------------------------------------------------------------------------

XA2   vrefb f2 o2 ib2 vdd2 0 opamp_ab
Vi2   f2 o2 dc 0 ac 0
Ii2   0  f2 dc 0 ac 0
XR2fb o2 s2 0 rppd w=1u l=72.45u
XC2b  o2 s2 cap_cmim w=126.7u l=126.7u
XR2b  s2 vref 0 rppd w=1u l=30.86u
XCsb  0 s2 cap_cmim w=126.7u l=126.7u
XRob  o2 e2 0 rppd w=1u l=21.52u
XCob1  0 e2 cap_cmim w=111.8u l=111.8u
XCob2  0 e2 cap_cmim w=111.8u l=111.8u
XCob3  0 e2 cap_cmim w=111.8u l=111.8u
XCob4  0 e2 cap_cmim w=111.8u l=111.8u
Cl2   e2 0 5p

* ----------------------------------------------------------------------------
* A1 and A2 in their stages
* ----------------------------------------------------------------------------

* Here the probe breaks the loop at INM, with the summing node as r.
XA1s  vref f3 o3 ib1s vdd 0 opamp
Vi3   f3 s3 dc 0 ac 0
Ii3   0  f3 dc 0 ac 0
XC1s  o3 s3 cap_cmim w=81.6u l=81.6u
XR1s  o3 s3 0 rppd w=1u l=194.3u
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
XR2s  o3 vrefb 0 rppd w=1u l=30.86u

XA2s  vrefb f4 o4 ib2s vdd 0 opamp_ab
Vi4   f4 s4 dc 0 ac 0
Ii4   0  f4 dc 0 ac 0
XR2fs o4 s4 0 rppd w=1u l=72.45u
XC2s  o4 s4 cap_cmim w=126.7u l=126.7u
XR2s2 s4 vref 0 rppd w=1u l=30.86u
XCss  0 s4 cap_cmim w=126.7u l=126.7u
XRos  o4 e4 0 rppd w=1u l=21.52u
XCos1  0 e4 cap_cmim w=111.8u l=111.8u
XCos2  0 e4 cap_cmim w=111.8u l=111.8u
XCos3  0 e4 cap_cmim w=111.8u l=111.8u
XCos4  0 e4 cap_cmim w=111.8u l=111.8u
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
let a2_offset_mv = 1e3*(v(o2)-v(vrefb))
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

* The output's limits into 100 kOhm, with the input at either rail, where
* the ideal output would sit on the other. A dc sweep stops in the
* operating point's pseudo-transient, so each end is its own operating point.
let vddv = op1.v(vdd)
set vddset = $&vddv
alter vsw = 0
op
let swing_hi = v(o5)
set swing_hi_v = $&swing_hi
alter vsw = $vddset
op
let swing_lo_v = v(o5)
echo swing_hi_v = $swing_hi_v
print swing_lo_v

.endc

.end
