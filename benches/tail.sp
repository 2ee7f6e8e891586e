roastrip shaper tail after a full-scale event

* ============================================================================
* tail.sp   EOUT 10 us after 1.5 pC, of its peak
* ============================================================================

.include detector.spice
.include loads.spice
.include ../circuits/follower_bank.spice
.include ../circuits/frontend.spice
.include ../circuits/shaper.spice
.include ../circuits/channel.spice

Vdd       vdd 0   {vdd}
Xdetector in      detector charge1=1.5p onset1=1u
Xchannel  in eout tout trim0 trim1 trim2 vdd 0 channel
Xloads    eout tout trim0 trim1 trim2 channel_loads code=4

.control
set num_threads=1
save v(eout)
tran 2n 13u 0 10n
meas tran base  avg  v(eout) from=0.5u to=0.98u
meas tran top   max  v(eout) from=1u to=5u
meas tran late  find v(eout) at=11u
let eout_peak_v = top - base
let residual_pct = 100 * (late - base) / eout_peak_v
print eout_peak_v residual_pct
.endc

.end
