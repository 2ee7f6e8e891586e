comparator_block: offset, delay, output levels and current of the comparator
* ============================================================================
* comparator_block.sp   comparator block testbench
* ============================================================================

.include ../circuits/comparator.spice

* ----------------------------------------------------------------------------
* Supply, bias and load
* ----------------------------------------------------------------------------

* Current sources are written as constant PWL sources. Under the optran
* power-up of the [spice] init, ngspice leaves a DC-only current source at
* zero for the whole run.
Vdd     vdd 0 {vdd}
Ibias   ib  0 pwl(0 5u 1 5u)
Xcmp    inp inm out ib vdd 0 comparator
Cload   out 0 0.5p

* ----------------------------------------------------------------------------
* Inputs through the triode impedance of MR and MS, 14 kOhm
* ----------------------------------------------------------------------------

* SENSE idles 7 mV above THR, as it does at the middle DAC code. It then
* crosses by 100 mV and by 3 mV, and ramps by 0.5 mV/us through THR and back.
Vthr    thr   0 0.33
Rinp    thr   inp 14k
Vsense  sense 0 pwl(0 0.337 2u 0.337 2.001u 0.23 3u 0.23 3.001u 0.337
+                   4u 0.337 4.001u 0.327 5u 0.327 5.001u 0.337
+                   6u 0.337 6.001u 0.335 26u 0.325 46u 0.335)
Rinm    sense inm 14k

.control
set num_threads=1
save v(out) v(inp) v(inm) v(vdd) i(vdd)
tran 0.2n 46u

let vhalf = v(vdd)[0]/2
let dv = v(inp) - v(inm)

* edges, each from the middle of its SENSE step
meas tran fire100_s  when v(out)=vhalf rise=1 from=2u
meas tran clear100_s when v(out)=vhalf fall=1 from=3u
meas tran fire3_s    when v(out)=vhalf rise=1 from=4u
meas tran clear3_s   when v(out)=vhalf fall=1 from=5u
let delay_100mv_ns    = (fire100_s - 2.0005u)*1e9
let release_100mv_ns  = (clear100_s - 3.0005u)*1e9
let delay_3mv_ns      = (fire3_s - 4.0005u)*1e9
let release_3mv_ns    = (clear3_s - 5.0005u)*1e9

* trip points on the slow ramps
meas tran trip_fire_s  when v(out)=vhalf rise=1 from=6u
meas tran trip_clear_s when v(out)=vhalf fall=1 from=26u
meas tran trip_fire_v  find dv at=trip_fire_s
meas tran trip_clear_v find dv at=trip_clear_s

* The ramp lags each trip by about 0.13 mV in opposite directions, so the
* mean of the two is the offset and their gap bounds the hysteresis.
let offset_mv     = (trip_fire_v + trip_clear_v)/2*1e3
let fire_trip_mv  = trip_fire_v*1e3
let hysteresis_mv = (trip_fire_v - trip_clear_v)*1e3

* static levels and idle current
meas tran out_low_v  find v(out) at=1.9u
meas tran out_high_v find v(out) at=2.9u
meas tran idd_low_a  avg i(vdd) from=0.5u to=1.9u
meas tran idd_high_a avg i(vdd) from=2.5u to=2.9u
let idd_low_ua  = -idd_low_a*1e6
let idd_high_ua = -idd_high_a*1e6

print delay_100mv_ns release_100mv_ns delay_3mv_ns release_3mv_ns
print offset_mv fire_trip_mv hysteresis_mv out_low_v out_high_v idd_low_ua idd_high_ua
.endc

.end
