roastrip charge gain of the drawn front end alone

* ============================================================================
* frontend_gain.sp   charge gain at OUT, front end alone, 200 fC
* ============================================================================

* The references are those that the bias block gives at the same corner,
* set as parameters of the corner. The shaper's input is its 20 pF C_d and
* R_pz into A1's virtual ground, which A1 holds through about 1.2 kOhm over
* the pulse (SUM1 rises 23 mV for 19 uA in the gain bench at tt).

.include detector.spice
.include ../circuits/follower_bank.spice
.include ../circuits/frontend.spice

Vdd       vdd     0      {vdd}
Xdetector in      detector charge1=200f onset1=1u
Xfrontend in vref out sense thr fbr ibcsa ibf vrf vtri vdd vdd 0 frontend

* references
Vref      vref    0      {vref}
Vrf       vrf     0      {vrf}
Vtri      vtri    0      {vtri}
Icsa      ibcsa   0      {icsa}
Ibf       ibf     0      {ibf}

* next stages
Cd        out     sum1   20p
Rpz       out     sum1   {rpz}
Rsum      sum1    ground 1.2k
Vsum      ground  0      {vref}
Cwire     out     0      40f
Cfbr      fbr     0      50f

.control
set num_threads=1
save v(out)
tran 1n 8u 0 5n

* step and decay
meas tran base     find v(out) at=0.95u
meas tran top      max  v(out) from=1u to=3u
meas tran top_time max_at v(out) from=1u to=3u
meas tran late     find v(out) at=7u
let step = top - base
let gain_mv_per_fc = 1000 * step / 200
let tau_f_us = 1e6 * (7u - top_time) / ln(step / (late - base))
print gain_mv_per_fc tau_f_us base
.endc

.end
