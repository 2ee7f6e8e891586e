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
Xbias     VDD 0 IBCSA IBF IBSH IBBL IBCMP IBDAC VREF VRF VTRI START_N bias
XFE       IN VREF OUT SENSE THR FBR IBCSA IBF VRF VTRI START_N VDD 0 frontend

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

* the other blocks' bias diodes, as in their own netlists
XMSH     IBSH  IBSH  VDD VDD sg13_hv_pmos w=10u l=1u ng=2
XMBL     IBBL  IBBL  VDD VDD sg13_hv_pmos w=10u l=1u ng=2
XMCMP    IBCMP IBCMP VDD VDD sg13_hv_pmos w=5u  l=2u
XMDAC    IBDAC IBDAC 0   0   sg13_hv_nmos w=15u l=20u ng=15

* wires between the blocks, as in channel.spice
XCW1     VREF  0 cparasitic c=60f
XCW2     VRF   0 cparasitic c=60f
XCW3     VTRI  0 cparasitic c=30f
XCW4     IBCSA 0 cparasitic c=20f
XCW5     IBF   0 cparasitic c=20f
XCW9     OUT   0 cparasitic c=40f
XCW10    SENSE 0 cparasitic c=15f
XCW11    THR   0 cparasitic c=15f
XCW12    FBR   0 cparasitic c=10f
XCW14    START_N 0 cparasitic c=30f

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
