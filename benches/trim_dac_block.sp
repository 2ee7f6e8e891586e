trim_dac_block: codes, output compliance, glitch and capacitance of the trim DAC
* ============================================================================
* trim_dac_block.sp   trim DAC block testbench
* ============================================================================

.include ../circuits/trim_dac.spice

* ----------------------------------------------------------------------------
* Supply, reference and output
* ----------------------------------------------------------------------------

* The reference is a constant PWL source. Under the optran power-up of the
* [spice] init, ngspice leaves a DC-only current source at zero.
Vdd     vdd  0 {vdd}
Iref    vdd  iref pwl(0 1.2u 1 1.2u)
Xdac    d0 d1 d2 iout iref vdd 0 trim_dac

* FBR held at 2.0 V, then 1.7 V and 2.9 V from 20 us
Vout    fbr  0 pwl(0 2.0 20u 2.0 20.01u 1.7 22u 1.7 22.01u 2.9
+                  24u 2.9 24.01u 1.7 26u 1.7 26.01u 2.9)
Vmeas   fbr  iout 0 ac 1

* ----------------------------------------------------------------------------
* Code pins through 1 kOhm with 1 ns edges
* ----------------------------------------------------------------------------

* codes 0 to 7 in 2 us steps, then 0 from 16 us, 7 from 18 us and 0 from 24 us
Vd0     p0 0 pwl(0 0 2u 0 2.001u {vdd} 4u {vdd} 4.001u 0 6u 0 6.001u {vdd}
+                8u {vdd} 8.001u 0 10u 0 10.001u {vdd} 12u {vdd} 12.001u 0
+                14u 0 14.001u {vdd} 16u {vdd} 16.001u 0 18u 0 18.001u {vdd}
+                24u {vdd} 24.001u 0)
Vd1     p1 0 pwl(0 0 4u 0 4.001u {vdd} 8u {vdd} 8.001u 0 12u 0 12.001u {vdd}
+                16u {vdd} 16.001u 0 18u 0 18.001u {vdd} 24u {vdd} 24.001u 0)
Vd2     p2 0 pwl(0 0 8u 0 8.001u {vdd} 16u {vdd} 16.001u 0 18u 0 18.001u {vdd}
+                24u {vdd} 24.001u 0)
Rd0     p0 d0 1k
Rd1     p1 d1 1k
Rd2     p2 d2 1k

.control
set num_threads=1
save i(vmeas) v(iout)

* ----------------------------------------------------------------------------
* IOUT capacitance and output resistance at code 000
* ----------------------------------------------------------------------------

ac lin 1 1meg 1meg
let iout_cap_ff   = -imag(i(vmeas))/(2*pi*1meg)*1e15
let iout_res_mohm = -1/real(i(vmeas))/1e6
print iout_cap_ff iout_res_mohm

* ----------------------------------------------------------------------------
* Codes, compliance and glitch
* ----------------------------------------------------------------------------

tran 0.5n 28u

meas tran c0_a avg i(vmeas) from=1u  to=2u
meas tran c1_a avg i(vmeas) from=3u  to=4u
meas tran c2_a avg i(vmeas) from=5u  to=6u
meas tran c3_a avg i(vmeas) from=7u  to=8u
meas tran c4_a avg i(vmeas) from=9u  to=10u
meas tran c5_a avg i(vmeas) from=11u to=12u
meas tran c6_a avg i(vmeas) from=13u to=14u
meas tran c7_a avg i(vmeas) from=15u to=16u
meas tran c0_back_a avg i(vmeas) from=17u to=18u
meas tran c7_1v7_a  avg i(vmeas) from=21u to=22u
meas tran c7_2v9_a  avg i(vmeas) from=23u to=24u
meas tran c0_1v7_a  avg i(vmeas) from=25u to=26u
meas tran c0_2v9_a  avg i(vmeas) from=27u to=28u

* charge beyond the new level in the first microsecond after 011 to 100
* and after 111 to 000
meas tran q34_c integ i(vmeas) from=8u  to=9u
meas tran q70_c integ i(vmeas) from=16u to=17u

let code = vector(8)
let dac_ua = vector(8)
let dac_ua[0] = c0_a*1e6
let dac_ua[1] = c1_a*1e6
let dac_ua[2] = c2_a*1e6
let dac_ua[3] = c3_a*1e6
let dac_ua[4] = c4_a*1e6
let dac_ua[5] = c5_a*1e6
let dac_ua[6] = c6_a*1e6
let dac_ua[7] = c7_a*1e6
let target_ua = (3.5 + code)*1.2/20
let steps_ua  = dac_ua[1,7] - dac_ua[0,6]

let dac0_ua = dac_ua[0]
let dac1_ua = dac_ua[1]
let dac2_ua = dac_ua[2]
let dac3_ua = dac_ua[3]
let dac4_ua = dac_ua[4]
let dac5_ua = dac_ua[5]
let dac6_ua = dac_ua[6]
let dac7_ua = dac_ua[7]
let step_ua       = (dac7_ua - dac0_ua)/7
let step_min_ua   = vecmin(steps_ua)
let step_max_ua   = vecmax(steps_ua)
let code_error_ua = vecmax(abs(dac_ua - target_ua))
let dac7_1v7_ua   = c7_1v7_a*1e6
let dac7_2v9_ua   = c7_2v9_a*1e6
let dac0_1v7_ua   = c0_1v7_a*1e6
let dac0_2v9_ua   = c0_2v9_a*1e6
let glitch_3to4_fc = (q34_c - c4_a*1u)*1e15
let glitch_7to0_fc = (q70_c - c0_back_a*1u)*1e15

print dac0_ua dac1_ua dac2_ua dac3_ua dac4_ua dac5_ua dac6_ua dac7_ua
print step_ua step_min_ua step_max_ua code_error_ua
print dac7_1v7_ua dac7_2v9_ua dac0_1v7_ua dac0_2v9_ua
print glitch_3to4_fc glitch_7to0_fc
.endc

.end
