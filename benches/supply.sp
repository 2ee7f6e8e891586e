roastrip outputs against the supply

* ============================================================================
* supply.sp   EOUT and TOUT against VDD, DC and a step
* ============================================================================

.include detector.spice
.include loads.spice
.include ../circuits/follower_bank.spice
.include ../circuits/frontend.spice
.include ../circuits/shaper.spice
.include ../circuits/channel.spice

.param step=10m

* corner supply and a 10 mV step in 100 ns at 2 us
Vdd       vdd   ripple dc {vdd}
Vstep     ripple 0     dc 0 pwl(0 0 2u 0 2.1u {step})
Xdetector in      detector
Xchannel  in eout tout trim0 trim1 trim2 vdd 0 channel
Xloads    eout tout trim0 trim1 trim2 channel_loads code=4

.control
set num_threads=1
save v(eout) v(tout) v(vdd) v(in) v(xchannel.out)

* ----------------------------------------------------------------------------
* DC baseline at two supplies
* ----------------------------------------------------------------------------

* The reference filters near 5 Hz would take seconds of transient to settle,
* so the DC move is taken between two operating points. The second supply is
* 0.1 V from the corner's own, toward the middle of 3.0 to 3.6 V, so that it
* stays inside the supply range at slow_cold and fast_hot.
op
let supply = @vdd[dc]
let supply_other = supply - 0.1
if supply < 3.25
  let supply_other = supply + 0.1
end
alter vdd dc = supply_other
op
alter vdd dc = op1.supply
let eout_baseline_mv_per_v = 1e3 * (v(eout) - op1.v(eout)) / (v(vdd) - op1.v(vdd))
let eout_dc_v = op1.v(eout)
let supply_other_v = v(vdd)
print eout_baseline_mv_per_v eout_dc_v supply_other_v

* ----------------------------------------------------------------------------
* Step
* ----------------------------------------------------------------------------

tran 5n 14u 0 20n
meas tran base    avg v(eout) from=1u  to=2u
meas tran high    max v(eout) from=2u  to=14u
meas tran low     min v(eout) from=2u  to=14u
meas tran in0     avg v(in)   from=1u  to=2u
meas tran out0    avg v(xchannel.out) from=1u to=2u
meas tran vdd_end avg v(vdd)  from=12u to=14u
let step_v = vdd_end - v(vdd)[0]
let swing = high - base
if abs(low - base) > abs(swing)
  let swing = low - base
end
let eout_step_mv_per_v = 1e3 * swing / step_v
let in_step_mv_per_v = 1e3 * vecmax(abs(v(in) - in0)) / step_v
let out_step_mv_per_v = 1e3 * vecmax(abs(v(xchannel.out) - out0)) / step_v

* TOUT pulses, as rising crossings of half the supply at the pin. A TOUT
* already high at the operating point counts as one.
let tout_high = v(tout) gt 0.5 * v(vdd)
let points = length(tout_high)
let later = tout_high[1, points - 1]
let earlier = tout_high[0, points - 2]
let tout_pulses = floor(tout_high[0] + (points - 1) * mean(later gt earlier) + 0.5)

print eout_step_mv_per_v in_step_mv_per_v out_step_mv_per_v tout_pulses
.endc

.end
