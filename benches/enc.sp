roastrip equivalent noise charge

* ============================================================================
* enc.sp   ENC at EOUT from .noise, an estimate
* ============================================================================

.include detector.spice
.include loads.spice
.include ../circuits/follower_bank.spice
.include ../circuits/frontend.spice
.include ../circuits/shaper.spice
.include ../circuits/channel.spice

Vdd       vdd 0   {vdd}
Xdetector in      detector charge1=200f onset1=1u
Xchannel  in eout tout trim0 trim1 trim2 vdd 0 channel
Xloads    eout tout trim0 trim1 trim2 channel_loads code=4

* input reference of the noise analysis only, no DC
Iprobe    in 0    dc 0 ac 1

.control
set num_threads=1

* output noise, with each device's share kept for roastrip.enc
noise v(eout) Iprobe dec 20 100 100meg 1
print all > noise_totals.txt

* EOUT peak per electron; a save list would starve the noise run above
save v(eout)
tran 2n 4u 0 10n
meas tran base avg v(eout) from=0.5u to=0.98u
meas tran top  max v(eout) from=1u   to=4u
let volts_per_electron = (top - base) * 1.602176634e-19 / 200e-15
echo $&volts_per_electron > enc_scale.txt
let enc_e = noise2.onoise_total / volts_per_electron
print enc_e
.endc

.end
