frontend_block: front end on the detector with ideal neighbours
* ============================================================================
* frontend_block.sp   front-end block testbench, schematic only (--schematic)
* ============================================================================

.include detector.spice
.include ../circuits/follower_bank.spice
.include ../circuits/frontend.spice

.param qin=200f tpulse=100n tedge=1n
.param vrf=0.48332 vtri=2.1123
* VREF above VSS, as the bias block gives it at tt
.param vrefv=1.557

* ----------------------------------------------------------------------------
* Front end
* ----------------------------------------------------------------------------

Xdet  IN detector charge1={qin} width={tpulse} edge={tedge}
XFE   IN VREF OUT SENSE THR FBR IBCSA IBF VRF VTRI START_N VDD 0 frontend

* supply and reference currents
Vdd   VDD   0 {vdd}
Vref  VREF  0 {vrefv}
* start-up released, as once the bias block has settled
Vstart START_N 0 {vdd}
Ibcsa IBCSA 0 10u
Ibf   IBF   0 5u

* shaper input around the virtual ground of A1
Vvirtual VIRTUAL 0 {vrefv}
XCD   OUT VIRTUAL cap_cmim w=115.4u l=115.4u
XPZ1  OUT VIRTUAL VRF rf_unit
XPZ2  OUT VIRTUAL VRF rf_unit
XPZ3  OUT VIRTUAL VRF rf_unit
XPZ4  OUT VIRTUAL VRF rf_unit
XPZ5  OUT VIRTUAL VRF rf_unit
XPZ6  OUT VIRTUAL VRF rf_unit
XPZ7  OUT VIRTUAL VRF rf_unit
XPZ8  OUT VIRTUAL VRF rf_unit
XPZ9  OUT VIRTUAL VRF rf_unit
XPZ10 OUT VIRTUAL VRF rf_unit

* trim DAC and comparator inputs
Idac  FBR   0 0.5u
XCFBR FBR   0 cparasitic c=30f
XCSEN SENSE 0 cparasitic c=50f
XCTHR THR   0 cparasitic c=50f

* ----------------------------------------------------------------------------
* VRF and VTRI
* ----------------------------------------------------------------------------

* Both are held at the levels that the bias block's servos give at tt
* (bias_block bench, tt). With the servos live, this deck's operating point
* did not converge at tt.
Vrf   VRF  0 {vrf}
Vtri  VTRI 0 {vtri}

* ----------------------------------------------------------------------------
* Loop copy, broken at X
* ----------------------------------------------------------------------------

* The front end is rebuilt from its two parts with the probe between the csa
* output and the follower gates. It has its own supply and bias.
Vdd_loop   VDD_loop   0 {vdd}
Ibcsa_loop IBCSA_loop 0 10u
Ibf_loop   IBF_loop   0 5u

Xdet_loop  IN_loop detector
XCSA_loop  IN_loop VREF X_loop FB_loop OUT_loop IBCSA_loop VRF START_N VDD_loop 0 csa
Vprobe     X_loop GATE_loop dc 0 ac 0
Iprobe     0 X_loop dc 0 ac 0

XBANK_loop GATE_loop FB_loop OUT_loop SENSE_loop THR_loop FBR_loop IBF_loop VTRI VDD_loop 0 follower_bank

XCD_loop   OUT_loop VIRTUAL cap_cmim w=115.4u l=115.4u
XPZ_loop1  OUT_loop VIRTUAL VRF rf_unit
XPZ_loop2  OUT_loop VIRTUAL VRF rf_unit
XPZ_loop3  OUT_loop VIRTUAL VRF rf_unit
XPZ_loop4  OUT_loop VIRTUAL VRF rf_unit
XPZ_loop5  OUT_loop VIRTUAL VRF rf_unit
XPZ_loop6  OUT_loop VIRTUAL VRF rf_unit
XPZ_loop7  OUT_loop VIRTUAL VRF rf_unit
XPZ_loop8  OUT_loop VIRTUAL VRF rf_unit
XPZ_loop9  OUT_loop VIRTUAL VRF rf_unit
XPZ_loop10 OUT_loop VIRTUAL VRF rf_unit
Idac_loop  FBR_loop   0 0.5u
XCFBR_loop FBR_loop   0 cparasitic c=30f
XCSEN_loop SENSE_loop 0 cparasitic c=50f
XCTHR_loop THR_loop   0 cparasitic c=50f

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------

* Every measure has its own name and feeds a later line, so a measure that
* misses its event raises an error instead of leaving an old value.
.control
set num_threads=1

save v(OUT) v(SENSE) v(xfe.fb) v(xfe.x) i(Vdd)

* idle levels and gain, 200 fC in 100 ns
tran 1n 4u
meas tran out_dc_v find v(OUT) at=0.95u > /dev/null
meas tran x_dc_v find v(xfe.x) at=0.95u > /dev/null
meas tran fb_dc_v find v(xfe.fb) at=0.95u > /dev/null
meas tran sense_idle_v find v(SENSE) at=0.95u > /dev/null
meas tran idd_a avg i(Vdd) from=0.5u to=0.95u > /dev/null
meas tran out_peak_v max v(OUT) from=1u to=4u > /dev/null
let gain_mv_per_fc = (out_peak_v - out_dc_v)*1e3/200
let idd_ma = -idd_a*1e3
print out_dc_v x_dc_v fb_dc_v sense_idle_v gain_mv_per_fc idd_ma

* sense slope and F1 share, 1 uA for 100 ns
* F1's drain current is read on MS near the end of the flat top, where SENSE
* has settled.
alterparam qin=100f
reset
save v(SENSE) @n.xfe.xbank.xms.nsg13_hv_nmos[ids]
tran 1n 1.5u
meas tran sense_before_v find v(SENSE) at=0.95u > /dev/null
meas tran sense_during_v find v(SENSE) at=1.095u > /dev/null
meas tran ms_before_a find @n.xfe.xbank.xms.nsg13_hv_nmos[ids] at=0.95u > /dev/null
meas tran ms_during_a find @n.xfe.xbank.xms.nsg13_hv_nmos[ids] at=1.095u > /dev/null
let sense_mv_per_ua = (sense_during_v - sense_before_v)*1e3
let f1_current_ratio = (ms_before_a - ms_during_a)/1u
print sense_mv_per_ua f1_current_ratio

* 1.5 pC, swing and sense headroom near the peak
alterparam qin=1.5p
reset
save v(OUT) v(SENSE) v(xfe.fb) v(xfe.x)
tran 1n 3u
meas tran out_base_v find v(OUT) at=0.95u > /dev/null
meas tran out_top_v max v(OUT) from=1u to=3u > /dev/null
meas tran x_top_v max v(xfe.x) from=1u to=3u > /dev/null
meas tran fb_base_v find v(xfe.fb) at=0.95u > /dev/null
meas tran fb_top_v max v(xfe.fb) from=1u to=3u > /dev/null
let fb_near_top_v = fb_base_v + 0.99*(fb_top_v - fb_base_v)
meas tran near_top_s when v(xfe.fb)=$&fb_near_top_v rise=1 > /dev/null
let headroom = v(xfe.fb) - v(SENSE)
meas tran fb_less_sense_v find headroom at=$&near_top_s > /dev/null
let gain_1p5pc_mv_per_fc = (out_top_v - out_base_v)*1e3/1500
print out_top_v x_top_v fb_less_sense_v gain_1p5pc_mv_per_fc

* rise and SENSE crossing THR, 200 fC in 1 ns
alterparam qin=200f
alterparam tpulse=1n
alterparam tedge=0.2n
reset
save v(OUT) v(SENSE) v(THR)
tran 0.1n 1.5u
meas tran fast_base_v find v(OUT) at=0.95u > /dev/null
meas tran fast_peak_v max v(OUT) from=1u to=1.5u > /dev/null
let v10 = fast_base_v + 0.1*(fast_peak_v - fast_base_v)
let v90 = fast_base_v + 0.9*(fast_peak_v - fast_base_v)
meas tran rise_s trig v(OUT) val=$&v10 rise=1 targ v(OUT) val=$&v90 rise=1 > /dev/null
let rise_ns = rise_s*1e9
let sense_over_thr = v(SENSE) - v(THR)
meas tran cross_s when sense_over_thr=0 fall=1 > /dev/null
let sense_cross_ns = (cross_s - 1u)*1e9
print rise_ns sense_cross_ns

* loop gain by Tian's method
save v(X_loop) i(Vprobe)
alter Vprobe ac = 1
alter Iprobe ac = 0
ac dec 40 10k 1g
set voltage_run = $curplot
alter Vprobe ac = 0
alter Iprobe ac = 1
ac dec 40 10k 1g
let v1 = {$voltage_run}.x_loop
let i1 = {$voltage_run}.vprobe#branch
let v2 = x_loop
let i2 = vprobe#branch
let loop = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
let loop_db = db(loop)
let loop_deg = 180*cph(loop)/pi
meas ac crossover_hz when loop_db=0 > /dev/null
meas ac crossover_deg find loop_deg when loop_db=0 > /dev/null
let csa_pm_deg = 180 + crossover_deg
let csa_crossover_mhz = crossover_hz*1e-6
print csa_pm_deg csa_crossover_mhz
.endc

.end
