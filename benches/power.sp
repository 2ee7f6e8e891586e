roastrip supply power at idle

* ============================================================================
* power.sp   supply power averaged over an idle transient
* ============================================================================

.include detector.spice
.include loads.spice
.include ../circuits/follower_bank.spice
.include ../circuits/frontend.spice
.include ../circuits/shaper.spice
.include ../circuits/channel.spice

Vdd       vdd 0   {vdd}
Xdetector in      detector
Xchannel  in eout tout trim0 trim1 trim2 vdd 0 channel
Xloads    eout tout trim0 trim1 trim2 channel_loads code=4

* The operating point is not trusted alone, since a failed one falls back to
* a transient silently, so the current is averaged over a settled stretch.
.control
set num_threads=1
save v(vdd) i(Vdd)
tran 10n 20u
meas tran supply_current avg i(Vdd)  from=10u to=20u
meas tran supply_voltage avg v(vdd)  from=10u to=20u
let supply_ma = -1000 * supply_current
let power_mw = supply_ma * supply_voltage
print supply_ma power_mw
.endc

.end
