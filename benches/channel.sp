roastrip whole channel, both outputs

* ============================================================================
* channel.sp   whole channel with three events and a code change
* ============================================================================

.include detector.spice
.include ../circuits/follower_bank.spice
.include ../circuits/frontend.spice
.include ../circuits/shaper.spice
.include ../circuits/channel.spice

* events: full scale at the lowest threshold, then one below and one above
* the threshold of code 4
Vdd       vdd 0   {vdd}
Xdetector in      detector charge1=1.5p onset1=1u charge2=20f onset2=25u charge3=1p onset3=30u
Xchannel  in eout tout trim0 trim1 trim2 vdd 0 channel
Ceout     eout 0  5p
Ctout     tout 0  0.5p

* trim code 0, then 4 from 18 us, through 1 kOhm with 1 ns edges
Vdrive0   drive0 0  0
Vdrive1   drive1 0  0
Vdrive2   drive2 0  PWL(0 0 18u 0 18.001u {vdd})
Rdrive0   drive0 trim0 1k
Rdrive1   drive1 trim1 1k
Rdrive2   drive2 trim2 1k

* roastrip.channel_check judges the events, roastrip.gatesource the devices
.control
set num_threads=1
save all @i.xdetector.isignal[current]
tran 2n 47u 0 10n
write channel.raw
listing expand > listing.txt

* VRF at the full-scale event
meas tran vrf_base find v(xchannel.vrf) at=0.95u
meas tran vrf_high max  v(xchannel.vrf) from=1u to=10u
meas tran vrf_low  min  v(xchannel.vrf) from=1u to=10u
let vrf_rise_mv = 1000 * (vrf_high - vrf_base)
let vrf_fall_mv = 1000 * (vrf_base - vrf_low)
print vrf_rise_mv vrf_fall_mv
.endc

.end
