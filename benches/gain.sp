roastrip charge gain at the CSA output

* ============================================================================
* gain.sp   charge gain at OUT, 200 fC in 100 ns
* ============================================================================

.include detector.spice
.include loads.spice
.include ../circuits/follower_bank.spice
.include ../circuits/frontend.spice
.include ../circuits/shaper.spice
.include ../circuits/channel.spice

Vdd       vdd 0   {vdd}
Xdetector in      detector charge1=200f onset1=1u
Xchannel  in eout tout trim0 trim1 trim2 vdd 0 channel
Xloads    eout tout trim0 trim1 trim2 channel_loads code=4

.control
set num_threads=1
save v(xchannel.out)
tran 1n 8u 0 5n

* step and decay
meas tran base     find v(xchannel.out) at=0.95u
meas tran top      max  v(xchannel.out) from=1u to=3u
meas tran top_time max_at v(xchannel.out) from=1u to=3u
meas tran late     find v(xchannel.out) at=7u
let step = top - base
let gain_mv_per_fc = 1000 * step / 200
let cf_effective_pf = 0.2 / step
let tau_f_us = 1e6 * (7u - top_time) / ln(step / (late - base))

* droop of a 100 ns pulse through R_f, first order
let pulse_loss_pct = 100 * 0.05 / tau_f_us
print gain_mv_per_fc cf_effective_pf tau_f_us pulse_loss_pct
.endc

.end
