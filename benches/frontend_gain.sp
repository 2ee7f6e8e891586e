roastrip front end charge gain on the project's bias

* ============================================================================
* frontend_gain.sp   charge gain of the front end alone, 200 fC in 100 ns
* ============================================================================

.include detector.spice
.include ../circuits/rf_unit.spice
.include ../circuits/frontend.spice
.include ../circuits/bias.spice

Vdd       VDD 0 {vdd}
Xdetector IN    detector charge1=200f onset1=1u
Xbias     VDD 0 IBCSA IBF IBSH IBBL IBCMP IBDAC VREF VRF VTRI bias
XFE       IN VREF OUT SENSE THR FBR IBCSA IBF VRF VTRI VDD 0 frontend

* ----------------------------------------------------------------------------
* Neighbours
* ----------------------------------------------------------------------------

* shaper input: C_d and R_pz into the virtual ground of A1 at VREF
Evirtual VIRTUAL 0 VREF 0 1
XCD      OUT VIRTUAL cap_cmim w=115.4u l=115.4u
XPZ1     OUT VIRTUAL VRF rf_unit
XPZ2     OUT VIRTUAL VRF rf_unit
XPZ3     OUT VIRTUAL VRF rf_unit
XPZ4     OUT VIRTUAL VRF rf_unit
XPZ5     OUT VIRTUAL VRF rf_unit
XPZ6     OUT VIRTUAL VRF rf_unit
XPZ7     OUT VIRTUAL VRF rf_unit
XPZ8     OUT VIRTUAL VRF rf_unit
XPZ9     OUT VIRTUAL VRF rf_unit
XPZ10    OUT VIRTUAL VRF rf_unit

* trim DAC at its middle code and the comparator inputs
Idac     FBR   0 0.5u
XCSEN    SENSE 0 cparasitic c=50f
XCTHR    THR   0 cparasitic c=50f

* Bias outputs of the other blocks are held near the diode voltages of their
* receivers, so that their cascodes stay in saturation.
Vibsh    IBSH  0 {vdd-0.9}
Vibbl    IBBL  0 {vdd-0.9}
Vibcmp   IBCMP 0 {vdd-0.9}
Vibdac   IBDAC 0 0.8

.control
set num_threads=1
save v(OUT)
tran 1n 8u 0 5n

* step over charge
meas tran base     find v(OUT) at=0.95u
meas tran top      max  v(OUT) from=1u to=3u
let step = top - base
let gain_mv_per_fc = 1000 * step / 200
let cf_effective_pf = 0.2 / step
print gain_mv_per_fc cf_effective_pf
.endc

.end
