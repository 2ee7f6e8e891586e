shaper_block: shaper driven by an ideal charge amplifier
* ============================================================================
* shaper_block.sp   shaper testbench with a CSA stand-in
* ============================================================================

.include ../circuits/shaper.spice
.include ../benches/detector.spice

.param vref={vdd-1.4}
.param charge=200f

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

Vdd   vdd  0 {vdd}
Vref  vref 0 {vref}
Vrefb vrefb 0 {vref-0.11}
Vrf   vrf  0 0.41
Ibsh  ibsh 0 10u

* ----------------------------------------------------------------------------
* CSA stand-in
* ----------------------------------------------------------------------------

* Its decay is exactly R_f C_f, and OUT idles 0.1 V above VREF on the leakage.
* The nodeset keeps the operating-point run on the working state, which it
* lost with the larger input pair of A1.
Xdet  in   detector charge1={charge}
Ecsa  out  0 vref in 1e5
.nodeset v(in)={vref} v(out)={vref+0.1}
XCF   in   out cap_cmim w=36.46u l=36.46u
XRF   out  in  vrf rf_unit

* ----------------------------------------------------------------------------
* Shaper and load
* ----------------------------------------------------------------------------

Xsh   out  eout vref vrefb vrf ibsh vdd 0 shaper
Cload eout 0 5p

* second copy on a noiseless OUT, for the noise of the shaper alone
Vdd2  vdd2 0 {vdd}
Ibsh2 ibsh2 0 10u
Vout2 out2 0 {vref+0.1}
Xsh2  out2 eout2 vref vrefb vrf ibsh2 vdd2 0 shaper
Cl2   eout2 0 5p

.control
set num_threads=1
save v(eout) v(xsh.v1) v(xsh.v2) i(vdd)

* ----------------------------------------------------------------------------
* Charge sweep
* ----------------------------------------------------------------------------

compose charges values 10f 50f 100f 200f 400f 700f 1000f 1500f
let peaks = vector(8)
let index = 0
foreach q 10f 50f 100f 200f 400f 700f 1000f 1500f
  alterparam charge = $q
  reset
  tran 5n 12u
  meas tran base find v(eout) at=0.95u > /dev/null
  meas tran top max v(eout) from=1u to=6u > /dev/null
  meas tran ttop max_at v(eout) from=1u to=6u > /dev/null
  meas tran tail find v(eout) at=11u > /dev/null
  meas tran idd avg i(vdd) from=0.2u to=0.9u > /dev/null
  meas tran v1min min v(xsh.v1) from=1u to=6u > /dev/null
  meas tran v2max max v(xsh.v2) from=1u to=6u > /dev/null
  meas tran ipeak min i(vdd) from=1u to=6u > /dev/null
  let height = top - base
  set height = "$&height"
  set base = "$&base"
  set ttop = "$&ttop"
  set tail = "$&tail"
  set idd = "$&idd"
  set v1min = "$&v1min"
  set v2max = "$&v2max"
  set ipeak = "$&ipeak"
  setplot const
  let peaks[index] = $height
  if index = 3
    let eout_baseline_v = $base
    let gain_mv_per_fc = 1e3*$height/200
    let peaking_us = ($ttop - 1e-6)*1e6
    let supply_ua = -1e6*$idd
  end
  if index = 7
    let eout_fs_v = $height
    let residual_pct = 100*($tail - $base)/$height
    let a1_low_v = $v1min
    let a2_high_v = $v2max
    let a2_source_ua = 1e6*($idd - $ipeak)
  end
  let index = index + 1
end

* ----------------------------------------------------------------------------
* Linearity against the least-squares line
* ----------------------------------------------------------------------------

let n = length(charges)
let sx = mean(charges)*n
let sy = mean(peaks)*n
let sxy = mean(charges*peaks)*n
let sxx = mean(charges*charges)*n
let slope = (n*sxy - sx*sy)/(n*sxx - sx*sx)
let offset = (sy - slope*sx)/n
let inl_pct = 100*vecmax(abs(peaks - slope*charges - offset))/peaks[7]

print eout_baseline_v gain_mv_per_fc peaking_us eout_fs_v residual_pct inl_pct
print supply_ua a1_low_v a2_high_v

* Above its idle current the shaper draws from VDD only what the pull-up of A2
* sources into the output network.
print a2_source_ua

* ----------------------------------------------------------------------------
* EOUT load
* ----------------------------------------------------------------------------

* 1.5 pC peak with 10 pF in place of 5 pF, per pF of load added
alterparam charge = 1500f
reset
alter cload 10p
tran 5n 6u
meas tran base10 find v(eout) at=0.95u > /dev/null
meas tran top10 max v(eout) from=1u to=6u > /dev/null
let height10 = top10 - base10
set height10 = "$&height10"
setplot const
let eout_peak_5pf_v = eout_fs_v
let eout_peak_10pf_v = $height10
let eout_load_pct_per_pf = 100*(eout_peak_5pf_v - eout_peak_10pf_v)/eout_peak_5pf_v/5
print eout_peak_5pf_v eout_peak_10pf_v eout_load_pct_per_pf

* ----------------------------------------------------------------------------
* Noise of the shaper alone, estimate
* ----------------------------------------------------------------------------

* EOUT noise from 1 kHz to 100 MHz over the peak that one electron makes
alter vout2 acmag=1
noise v(eout2) vout2 dec 20 1k 100meg
set gain = "$&const.gain_mv_per_fc"
let shaper_enc_e = onoise_total/($gain*1e-3*1.602177e-4)
print shaper_enc_e
.endc

.end
