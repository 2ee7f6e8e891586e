bias_block: references, output compliance and start-up of the bias generator
* ============================================================================
* bias_block.sp   bias generator block testbench
* ============================================================================

.include ../circuits/rf_unit.spice
.include ../circuits/comparator.spice
.include ../circuits/trim_dac.spice
.include ../circuits/bias.spice

.param tramp=1u

* ----------------------------------------------------------------------------
* Supply and bias generator
* ----------------------------------------------------------------------------

Vdd     vdd  0 pwl(0 0 {tramp} {vdd})
Vbias   vdd  vddb 0
Xbias   vddb 0 ibcsa ibf ibsh ibcmp ibdac vref vrefs vrefb vrf vtri start_n bias

* ----------------------------------------------------------------------------
* Loads standing in for the channel
* ----------------------------------------------------------------------------

* pMOS diodes of the CSA, the front end and the shaper
Vcsa    vdd  pcsa 0
XLCSA   ibcsa ibcsa pcsa pcsa sg13_hv_pmos w=8u l=2u
Vf      vdd  pf 0
XLF     ibf ibf pf pf sg13_hv_pmos w=4u l=2u
Vsh     vdd  psh 0
XLSH    ibsh ibsh psh psh sg13_hv_pmos w=8u l=2u

* comparator idling low, and the DAC at code 000 into FBR at 2.0 V
Vcmp    icmp ibcmp 0
Vthr    thr  0 0.8
Vsense  sense 0 0.82
Xcmp    thr sense tout icmp vdd 0 comparator
Ctout   tout 0 0.5p
Vdac    ibdac iref 0
Vfbr    fbr  0 2.0
Xdac    0 0 0 fbr iref vdd 0 trim_dac

* Eleven rf_units on VRF, as in the CSA and shaper, with S at VREF + 0.1 V
* and D at VREF. The first one is measured.
Esrc    rfs  0 vref 0 1
Vrfs    rfs1 rfs 0.1
Edrn    rfd  0 vref 0 1
Vrfd    rfd1 rfd 0
XRF1    rfs1 rfd1 vrf rf_unit
XRF2    rfs1 rfd  vrf rf_unit
XRF3    rfs1 rfd  vrf rf_unit
XRF4    rfs1 rfd  vrf rf_unit
XRF5    rfs1 rfd  vrf rf_unit
XRF6    rfs1 rfd  vrf rf_unit
XRF7    rfs1 rfd  vrf rf_unit
XRF8    rfs1 rfd  vrf rf_unit
XRF9    rfs1 rfd  vrf rf_unit
XRF10   rfs1 rfd  vrf rf_unit
XRF11   rfs1 rfd  vrf rf_unit

* R_f's target is 50 times the servo's 100 kOhm rppd, read here on a copy
* at the same bias.
Etgt    tgtl 0 vref 0 1
Vtgt    tgth tgtl 0.1
XRTGT   tgth tgtl 0 rppd w=1u l=388u

* MS and MR with their drains at 0.8 V
Vms     msd  0 0.8
XMS     msd  vtri 0 0 sg13_hv_nmos w=6u l=20u
Vmr     mrd  0 0.8
XMR     mrd  vtri 0 0 sg13_hv_nmos w=6u l=20u

* ----------------------------------------------------------------------------
* Output compliance, two more generators with pins held by sources
* ----------------------------------------------------------------------------

Vlo1    vdd lo1 1.2
Vlo2    vdd lo2 1.2
Vlo3    vdd lo3 1.2
Vlo4    vdd lo4 1.2
Vlo5    lo5 0 0.8
Xlow    vdd 0 lo1 lo2 lo3 lo4 lo5 lo6 lo11 lo12 lo7 lo8 lo10 bias
Vhi1    vdd hi1 0.6
Vhi2    vdd hi2 0.6
Vhi3    vdd hi3 0.6
Vhi4    vdd hi4 0.6
Vhi5    hi5 0 0.8
Xhigh   vdd 0 hi1 hi2 hi3 hi4 hi5 hi6 hi11 hi12 hi7 hi8 hi10 bias

* 1 uA forced into this generator's VTRI outruns the OTA's 0.5 uA sink, so
* the clamp carries the rest and sets the level.
Iclamp  vdd  hi8 1u

.control
set num_threads=1
save v(vdd) v(vref) v(vrefb) v(vrf) v(vtri) v(start_n) v(hi8)
+ v(xbias.vref_raw) v(xbias.vrefb_raw) v(xbias.ms_drain) v(xbias.ready_n)
+ i(vbias) i(vcsa) i(vf) i(vsh) i(vcmp) i(vdac) i(vrfd) i(vtgt) i(vms)
+ i(vlo1) i(vlo2) i(vhi1) i(vhi2)
+ @n.xbias.xmel2.nsg13_hv_nmos[vds] @n.xbias.xmel2.nsg13_hv_nmos[vdss]
+ @n.xbias.xmcl.nsg13_hv_pmos[ids]

* ----------------------------------------------------------------------------
* 1 us supply ramp, levels at 200 us
* ----------------------------------------------------------------------------

tran 0.1u 201u

meas tran icsa_a     avg  i(vcsa)  from=150u to=200u
meas tran ibf_a      avg  i(vf)    from=150u to=200u
meas tran ibsh_a     avg  i(vsh)   from=150u to=200u
meas tran ibcmp_a    avg  i(vcmp)  from=150u to=200u
meas tran ibdac_a    avg  i(vdac)  from=150u to=200u
meas tran vref_v     find v(vref)  at=200u
meas tran vrefb_v    find v(vrefb) at=200u
meas tran vref_raw_v find v(xbias.vref_raw) at=200u
meas tran vrefb_raw_v find v(xbias.vrefb_raw) at=200u
meas tran vrf_v      find v(vrf)   at=200u
meas tran vtri_v     find v(vtri)  at=200u
meas tran ms_drain_v find v(xbias.ms_drain) at=200u
meas tran rf_a       find i(vrfd)  at=200u
meas tran target_a   find i(vtgt)  at=200u
meas tran ms_a       find i(vms)   at=200u
meas tran idd_a      avg  i(vbias) from=150u to=200u
meas tran lo1_a      find i(vlo1)  at=200u
meas tran lo2_a      find i(vlo2)  at=200u
meas tran hi1_a      find i(vhi1)  at=200u
meas tran hi2_a      find i(vhi2)  at=200u
meas tran mirror_vds find @n.xbias.xmel2.nsg13_hv_nmos[vds]  at=200u
meas tran mirror_sat find @n.xbias.xmel2.nsg13_hv_nmos[vdss] at=200u
meas tran clamp_a    find @n.xbias.xmcl.nsg13_hv_pmos[ids]   at=200u
meas tran clamp_v    find v(hi8)   at=200u

let icsa_ua        = icsa_a*1e6
let ibf_ua         = ibf_a*1e6
let ibsh_ua        = ibsh_a*1e6
let ibcmp_ua       = ibcmp_a*1e6
let ibdac_ua       = ibdac_a*1e6
let vref_tap_mv    = (vref_raw_v - vrefb_raw_v)*1e3
let rf_mohm        = 0.1/rf_a/1e6
let rf_target_mohm = 50*0.1/abs(target_a)/1e6
let rf_error_pct   = 100*(rf_mohm/rf_target_mohm - 1)
let xmel2_margin_v = mirror_vds - mirror_sat
let ms_ua          = -ms_a*1e6
let cgm_1v2_ua     = lo1_a*1e6
let cgm_0v6_ua     = hi1_a*1e6
let ibf_1v2_ua     = lo2_a*1e6
let ibf_0v6_ua     = hi2_a*1e6
let idd_ua         = idd_a*1e6
let clamp_na       = abs(clamp_a)*1e9
let clamp_below_vdd_v = v(vdd)[length(v(vdd))-1] - clamp_v

* The last time each reference leaves its band, less the ramp. Currents,
* VRF and VTRI have 1% of their final value, VREF 5 mV about vref_raw.
let n = length(time)
let late = abs(i(vcsa) - i(vcsa)[n-1]) gt 0.01*abs(i(vcsa)[n-1])
let late = late or (abs(i(vf) - i(vf)[n-1]) gt 0.01*abs(i(vf)[n-1]))
let late = late or (abs(i(vsh) - i(vsh)[n-1]) gt 0.01*abs(i(vsh)[n-1]))
let late = late or (abs(i(vcmp) - i(vcmp)[n-1]) gt 0.01*abs(i(vcmp)[n-1]))
let late = late or (abs(i(vdac) - i(vdac)[n-1]) gt 0.01*abs(i(vdac)[n-1]))
let late = late or (abs(v(vref) - v(xbias.vref_raw)) gt 5m)
let late = late or (abs(v(vrf) - v(vrf)[n-1]) gt 0.01*abs(v(vrf)[n-1]))
let late = late or (abs(v(vtri) - v(vtri)[n-1]) gt 0.01*abs(v(vtri)[n-1]))
let settle_fast_us = (vecmax(late*time) - 1u)*1e6
let vref_fast = v(vref)[n-1]

print icsa_ua ibf_ua ibsh_ua ibcmp_ua ibdac_ua
print vref_v vrefb_v vref_raw_v vrefb_raw_v vref_tap_mv
print vrf_v rf_mohm rf_target_mohm rf_error_pct xmel2_margin_v
print vtri_v ms_drain_v ms_ua clamp_na clamp_v clamp_below_vdd_v
print cgm_1v2_ua cgm_0v6_ua ibf_1v2_ua ibf_0v6_ua idd_ua settle_fast_us

* ----------------------------------------------------------------------------
* 1 ms supply ramp, trip supply and release
* ----------------------------------------------------------------------------

alterparam tramp=1m
reset
tran 0.5u 1.2m

* The comparator's trip is the last fall of ready_n through half the
* supply, and the release the last rise of START_N.
let ready_level = v(xbias.ready_n) - 0.5*v(vdd)
let start_level = v(start_n) - 0.5*v(vdd)
meas tran trip_s    when ready_level=0 fall=last
meas tran release_s when start_level=0 rise=last
meas tran vdd_trip_v    find v(vdd) at=trip_s
meas tran vdd_release_v find v(vdd) at=release_s

let n = length(time)
let late = abs(i(vcsa) - i(vcsa)[n-1]) gt 0.01*abs(i(vcsa)[n-1])
let late = late or (abs(i(vf) - i(vf)[n-1]) gt 0.01*abs(i(vf)[n-1]))
let late = late or (abs(i(vsh) - i(vsh)[n-1]) gt 0.01*abs(i(vsh)[n-1]))
let late = late or (abs(i(vcmp) - i(vcmp)[n-1]) gt 0.01*abs(i(vcmp)[n-1]))
let late = late or (abs(i(vdac) - i(vdac)[n-1]) gt 0.01*abs(i(vdac)[n-1]))
let late = late or (abs(v(vref) - v(xbias.vref_raw)) gt 5m)
let late = late or (abs(v(vrf) - v(vrf)[n-1]) gt 0.01*abs(v(vrf)[n-1]))
let late = late or (abs(v(vtri) - v(vtri)[n-1]) gt 0.01*abs(v(vtri)[n-1]))
let settle_slow_us = (vecmax(late*time) - 1m)*1e6

* VREF is held by the filter once the bypass opens, so whatever vref_raw
* moves with the rest of the ramp stays as an offset.
let vref_less_raw_mv = (v(vref)[n-1] - v(xbias.vref_raw)[n-1])*1e3
let vref_ramp_mv = (v(vref)[n-1] - tran1.vref_fast)*1e3

let settle_us = max(tran1.settle_fast_us, settle_slow_us)

print vdd_trip_v vdd_release_v settle_slow_us settle_us vref_less_raw_mv vref_ramp_mv
.endc

.end
