roastrip CSA rise and timing output delay

* ============================================================================
* rise.sp   rise at OUT and TOUT delay, 200 fC in 1 ns
* ============================================================================

.include detector.spice
.include loads.spice
.include ../circuits/follower_bank.spice
.include ../circuits/frontend.spice
.include ../circuits/shaper.spice
.include ../circuits/channel.spice

.param charge=200f width=1n edge=0.2n

Vdd       vdd 0   {vdd}
Xdetector in      detector charge1={charge} onset1=1u width={width} edge={edge}
Xchannel  in eout tout trim0 trim1 trim2 vdd 0 channel
Xloads    eout tout trim0 trim1 trim2 channel_loads code=4

.control
set num_threads=1

* fast pulse
save v(vdd) v(xchannel.out) v(tout) v(xchannel.xfrontend.fb) v(xchannel.sense)
tran 0.1n 2u 0 1n
meas tran supply find v(vdd) at=0.99u
meas tran base find v(xchannel.out) at=0.99u
meas tran top  max  v(xchannel.out) from=1u to=1.5u
let low  = base + 0.1 * (top - base)
let high = base + 0.9 * (top - base)
meas tran rise_s trig v(xchannel.out) val=$&low rise=1 targ v(xchannel.out) val=$&high rise=1
let half = 0.5 * supply
meas tran fire_s when v(tout)=$&half rise=1
let rise_ns = 1e9 * rise_s
let fire_ns = 1e9 * (fire_s - 1u)
let headroom = v(xchannel.xfrontend.fb) - v(xchannel.sense)
meas tran fb_less_sense_v min headroom from=0.9u to=2u
print rise_ns fire_ns

* share of F1's current change in the detector current, 1 uA for 100 ns
alterparam charge=100f
alterparam width=100n
alterparam edge=1n
reset
save @n.xchannel.xfrontend.xbank.xf1.xm1.nsg13_hv_pmos[ids]
tran 1n 1.5u 0 2n
meas tran f1_before find @n.xchannel.xfrontend.xbank.xf1.xm1.nsg13_hv_pmos[ids] at=0.95u
meas tran f1_during find @n.xchannel.xfrontend.xbank.xf1.xm1.nsg13_hv_pmos[ids] at=1.095u
let f1_current_ratio = (f1_before - f1_during) / 1u
print f1_current_ratio
.endc

.end
