roastrip sense path margins on the schematic

* ============================================================================
* sense_margins.sp   triode ratios and follower margins, schematic only
* ============================================================================

.include detector.spice
.include loads.spice
.include ../circuits/follower_bank.spice
.include ../circuits/frontend.spice
.include ../circuits/shaper.spice
.include ../circuits/channel.spice

.param charge=200f width=1n edge=0.2n

Vdd       vdd 0   {vdd}
Xdetector in      detector charge1={charge} onset1=1u width={width} edge={edge}
Xchannel  in eout tout trim0 trim1 trim2 vdd 0 channel
Xloads    eout tout trim0 trim1 trim2 channel_loads code=4

* AC probe of the SENSE node, zero in every transient
Isense    0 xchannel.sense dc 0 ac 1

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Fast pulse, 200 fC in 1 ns
* ----------------------------------------------------------------------------

save v(vdd) v(xchannel.out) v(tout) v(xchannel.xfrontend.fb) v(xchannel.sense)
tran 0.1n 2u 0 1n
meas tran supply find v(vdd) at=0.99u
meas tran base find v(xchannel.out) at=0.99u
meas tran top  max  v(xchannel.out) from=1u to=1.5u
let low  = base + 0.1 * (top - base)
let high = base + 0.9 * (top - base)
meas tran rise_s trig v(xchannel.out) val=$&low rise=1 targ v(xchannel.out) val=$&high rise=1
let half = 0.5 * supply
meas tran fire_s when v(tout)=$&half rise=1
let rise_ns = 1e9 * rise_s
let fire_ns = 1e9 * (fire_s - 1u)
let headroom = v(xchannel.xfrontend.fb) - v(xchannel.sense)
meas tran fb_less_sense_v min headroom from=0.9u to=2u
print rise_ns fire_ns

* ----------------------------------------------------------------------------
* Share of F1's current change in the detector current, 1 uA for 100 ns
* ----------------------------------------------------------------------------

* The excess over 1 bounds the capacitance on FB besides C_f, as a share of
* C_f, because FB ramps at the detector current over C_f.
alterparam charge=100f
alterparam width=100n
alterparam edge=1n
reset
save @n.xchannel.xfrontend.xbank.xf1.xm1.nsg13_hv_pmos[ids]
tran 1n 1.5u 0 2n
meas tran f1_before find @n.xchannel.xfrontend.xbank.xf1.xm1.nsg13_hv_pmos[ids] at=0.95u
meas tran f1_during find @n.xchannel.xfrontend.xbank.xf1.xm1.nsg13_hv_pmos[ids] at=1.095u
let f1_current_ratio = (f1_before - f1_during) / 1u
let fb_extra_cap_pct = 100 * (f1_current_ratio - 1)
print f1_current_ratio fb_extra_cap_pct

* ----------------------------------------------------------------------------
* Full scale, 1.5 pC in 100 ns, idle and the 10 us after it
* ----------------------------------------------------------------------------

alterparam charge=1.5p
reset
save v(xchannel.sense) v(xchannel.thr) v(xchannel.xfrontend.fb) v(xchannel.vtri)
save @n.xchannel.xfrontend.xbank.xms.nsg13_hv_nmos[vds] @n.xchannel.xfrontend.xbank.xms.nsg13_hv_nmos[vdss]
save @n.xchannel.xfrontend.xbank.xmr.nsg13_hv_nmos[vds] @n.xchannel.xfrontend.xbank.xmr.nsg13_hv_nmos[vdss]
save @n.xchannel.xfrontend.xbank.xf1.xm1.nsg13_hv_pmos[vds] @n.xchannel.xfrontend.xbank.xf1.xm1.nsg13_hv_pmos[vdss]
save @n.xchannel.xfrontend.xbank.xf1c.xm1.nsg13_hv_pmos[vds] @n.xchannel.xfrontend.xbank.xf1c.xm1.nsg13_hv_pmos[vdss]
* fold cascode XM5, which the constant-gm tail squeezes at ss, 85 C, 3.0 V, bcs
save @n.xchannel.xfrontend.xcsa.xm5.nsg13_hv_nmos[vds] @n.xchannel.xfrontend.xcsa.xm5.nsg13_hv_nmos[vdss]
tran 2n 11u 0 5n
let ms_ratio = @n.xchannel.xfrontend.xbank.xms.nsg13_hv_nmos[vds] / @n.xchannel.xfrontend.xbank.xms.nsg13_hv_nmos[vdss]
let mr_ratio = @n.xchannel.xfrontend.xbank.xmr.nsg13_hv_nmos[vds] / @n.xchannel.xfrontend.xbank.xmr.nsg13_hv_nmos[vdss]
let f1_margin = @n.xchannel.xfrontend.xbank.xf1.xm1.nsg13_hv_pmos[vds] - @n.xchannel.xfrontend.xbank.xf1.xm1.nsg13_hv_pmos[vdss]
let f1c_margin = @n.xchannel.xfrontend.xbank.xf1c.xm1.nsg13_hv_pmos[vds] - @n.xchannel.xfrontend.xbank.xf1c.xm1.nsg13_hv_pmos[vdss]
meas tran ms_triode_ratio max ms_ratio from=0.2u to=11u
meas tran mr_triode_ratio max mr_ratio from=0.2u to=11u
meas tran f1_margin_v min f1_margin from=0.2u to=11u
meas tran f1_copy_margin_v min f1c_margin from=0.2u to=11u
let xm5_margin = @n.xchannel.xfrontend.xcsa.xm5.nsg13_hv_nmos[vds] - @n.xchannel.xfrontend.xcsa.xm5.nsg13_hv_nmos[vdss]
meas tran xm5_vds_v find @n.xchannel.xfrontend.xcsa.xm5.nsg13_hv_nmos[vds] at=0.95u
meas tran xm5_vdsat_v find @n.xchannel.xfrontend.xcsa.xm5.nsg13_hv_nmos[vdss] at=0.95u
meas tran xm5_margin_v min xm5_margin from=0.2u to=11u
meas tran sense_idle_v find v(xchannel.sense) at=0.95u
meas tran thr_idle_v find v(xchannel.thr) at=0.95u
meas tran fb_idle_v find v(xchannel.xfrontend.fb) at=0.95u
meas tran vtri_idle_v find v(xchannel.vtri) at=0.95u
meas tran sense_low_v min v(xchannel.sense) from=1u to=1.2u

* SENSE and VTRI must be back at idle 10 us after the event
meas tran sense_late_v find v(xchannel.sense) at=11u
meas tran vtri_late_v find v(xchannel.vtri) at=11u
meas tran vtri_top_v max v(xchannel.vtri) from=1u to=11u
meas tran vtri_bottom_v min v(xchannel.vtri) from=1u to=11u
let sense_drift_mv = 1e3 * (sense_late_v - sense_idle_v)
let vtri_drift_mv = 1e3 * (vtri_late_v - vtri_idle_v)
let vtri_swing_mv = 1e3 * (vtri_top_v - vtri_bottom_v)
print ms_triode_ratio mr_triode_ratio f1_margin_v f1_copy_margin_v
print xm5_vds_v xm5_vdsat_v xm5_margin_v
print sense_idle_v thr_idle_v fb_idle_v vtri_idle_v sense_low_v
print sense_drift_mv vtri_drift_mv vtri_swing_mv

* ----------------------------------------------------------------------------
* SENSE time constant from its impedance
* ----------------------------------------------------------------------------

save v(xchannel.sense)
ac dec 50 100k 10g
let sense_ohm = mag(v(xchannel.sense))
let sense_dc_ohm = sense_ohm[0]
let corner_ohm = sense_dc_ohm / sqrt(2)
meas ac sense_corner_hz when sense_ohm=$&corner_ohm fall=1
let sense_tau_ns = 1e9 / (2 * pi * sense_corner_hz)
let sense_kohm = sense_dc_ohm / 1e3
print sense_kohm sense_tau_ns
.endc

.end
