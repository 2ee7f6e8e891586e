roastrip supply rejection at the energy output

* ============================================================================
* psrr.sp   EOUT and IN per volt of VDD, .ac
* ============================================================================

.include detector.spice
.include loads.spice
.include ../circuits/follower_bank.spice
.include ../circuits/frontend.spice
.include ../circuits/shaper.spice
.include ../circuits/channel.spice

* The trim pin drivers keep their own DC, so the ripple reaches the channel
* through VDD alone.
Vdd       vdd 0   dc {vdd} ac 1
Xdetector in      detector
Xchannel  in eout tout trim0 trim1 trim2 vdd 0 channel
Xloads    eout tout trim0 trim1 trim2 channel_loads code=4

.control
set num_threads=1
save v(eout) v(in) v(xchannel.out)

* 40 points a decade put the sampled peak within 0.1% of the true one
ac dec 40 100 10meg
write psrr.raw v(eout) v(in) v(xchannel.out)

* peak of EOUT per volt, with its frequency and IN and OUT there
let eout_gain = mag(v(eout))
let eout_supply_v_per_v = vecmax(eout_gain)
let at_peak = eout_gain ge eout_supply_v_per_v
let eout_supply_peak_khz = 1e-3 * vecmax(real(frequency) * at_peak)
let in_supply_mv_per_v = 1e3 * vecmax(mag(v(in)) * at_peak)
let out_supply_mv_per_v = 1e3 * vecmax(mag(v(xchannel.out)) * at_peak)
print eout_supply_v_per_v eout_supply_peak_khz in_supply_mv_per_v out_supply_mv_per_v
.endc

.end
