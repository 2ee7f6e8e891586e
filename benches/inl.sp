roastrip peak linearity of the energy output

* ============================================================================
* inl.sp   EOUT peaks from 10 fC to 1.5 pC
* ============================================================================

.include detector.spice
.include loads.spice
.include ../circuits/follower_bank.spice
.include ../circuits/frontend.spice
.include ../circuits/shaper.spice
.include ../circuits/channel.spice

.param charge=10f

Vdd       vdd 0   {vdd}
Xdetector in      detector charge1={charge} onset1=1u
Xchannel  in eout tout trim0 trim1 trim2 vdd 0 channel
Xloads    eout tout trim0 trim1 trim2 channel_loads code=4

* one run a charge; roastrip.inl fits the table written here
.control
set num_threads=1
save v(eout)
compose charges_fc values 10 30 100 200 400 700 1000 1500
echo > peaks.txt
let index = 0
while index < length(charges_fc)
  let charge_fc = charges_fc[index]
  let charge = charge_fc * 1e-15
  alterparam charge = $&charge
  reset
  tran 2n 4u 0 10n
  meas tran base avg v(eout) from=0.5u to=0.98u
  meas tran top  max v(eout) from=1u   to=4u
  let amplitude = top - base
  echo $&charge_fc $&amplitude >> peaks.txt
  let index = index + 1
end
.endc

.end
