roastrip bias start-up after supply ramps

* ============================================================================
* startup.sp   references after 1 us and 1 ms supply ramps
* ============================================================================

.include detector.spice
.include loads.spice
.include ../circuits/follower_bank.spice
.include ../circuits/frontend.spice
.include ../circuits/shaper.spice
.include ../circuits/channel.spice

.param ramp=1u

Vdd       vdd 0   PWL(0 0 {ramp} {vdd})
Xdetector in      detector
Xchannel  in eout tout trim0 trim1 trim2 vdd 0 channel
Xloads    eout tout trim0 trim1 trim2 channel_loads code=4

* Each reference current is read in the diode of the block that takes it.
* The drawn cells' devices are renumbered in their extraction, so IBCSA and
* IBF are read in the bias generator's output cascodes, which carry the same
* currents. VREF, VREFS and IN are judged against vref_raw, VREFB against
* its own tap, and the rest against their final values (roastrip.settle).
.control
set num_threads=1

* fast ramp
save v(vdd) v(in) v(xchannel.vref) v(xchannel.vrefs) v(xchannel.vrefb)
save v(xchannel.xbias.vref_raw) v(xchannel.xbias.vrefb_raw) v(xchannel.start_n)
save v(xchannel.vrf) v(xchannel.vtri)
save @n.xchannel.xbias.xmoc1.nsg13_hv_nmos[ids]
save @n.xchannel.xbias.xmocf.nsg13_hv_nmos[ids]
save @n.xchannel.xshaper.xmp0.nsg13_hv_pmos[ids]
save @n.xchannel.xcomparator.xmb.nsg13_hv_pmos[ids]
save @n.xchannel.xtrim.xmr.nsg13_hv_nmos[ids]
tran 20n 300u 0 100n
write startup_fast.raw

* slow ramp; save lists do not outlive a reset
alterparam ramp = 1m
reset
save v(vdd) v(in) v(xchannel.vref) v(xchannel.vrefs) v(xchannel.vrefb)
save v(xchannel.xbias.vref_raw) v(xchannel.xbias.vrefb_raw) v(xchannel.start_n)
save v(xchannel.vrf) v(xchannel.vtri)
save @n.xchannel.xbias.xmoc1.nsg13_hv_nmos[ids]
save @n.xchannel.xbias.xmocf.nsg13_hv_nmos[ids]
save @n.xchannel.xshaper.xmp0.nsg13_hv_pmos[ids]
save @n.xchannel.xcomparator.xmb.nsg13_hv_pmos[ids]
save @n.xchannel.xtrim.xmr.nsg13_hv_nmos[ids]
tran 100n 1.3m 0 500n
write startup_slow.raw
.endc

.end
