roastrip energy output against a supply step

* ============================================================================
* supply.sp   EOUT move per volt of a VDD step
* ============================================================================

.include detector.spice
.include loads.spice
.include ../circuits/follower_bank.spice
.include ../circuits/frontend.spice
.include ../circuits/shaper.spice
.include ../circuits/channel.spice

.param step=10m

* 10 mV in 100 ns at 2 us, well inside the small-signal range of every loop
Vdd       vdd 0   dc {vdd} pwl(0 {vdd} 2u {vdd} 2.1u {vdd+step})
Xdetector in      detector
Xchannel  in eout tout trim0 trim1 trim2 vdd 0 channel
Xloads    eout tout trim0 trim1 trim2 channel_loads code=4

.control
set num_threads=1
save v(eout) v(vdd) v(xchannel.vref) v(xchannel.out) v(xchannel.xshaper.v2)
tran 5n 14u 0 20n
meas tran base    avg v(eout) from=1u   to=2u
meas tran high    max v(eout) from=2u   to=14u
meas tran low     min v(eout) from=2u   to=14u
meas tran late    avg v(eout) from=12u  to=14u
meas tran vdd_end avg v(vdd)  from=12u  to=14u
meas tran ref0    avg v(xchannel.vref) from=1u  to=2u
meas tran ref1    avg v(xchannel.vref) from=12u to=14u
meas tran out0    avg v(xchannel.out) from=1u  to=2u
meas tran outtop  max v(xchannel.out) from=2u  to=14u
let step_v = vdd_end - v(vdd)[0]
let swing = high - base
if abs(low - base) > abs(swing)
  let swing = low - base
end
let eout_supply_mv_per_v = 1e3 * swing / step_v
let eout_supply_settled_mv_per_v = 1e3 * (late - base) / step_v
let out_supply_mv_per_v = 1e3 * (outtop - out0) / step_v

* EOUT against VREF once settled, the part that the baseline current sets
let eout_baseline_mv_per_v = 1e3 * ((late - base) - (ref1 - ref0)) / step_v
print eout_supply_mv_per_v eout_supply_settled_mv_per_v out_supply_mv_per_v eout_baseline_mv_per_v
.endc

.end
