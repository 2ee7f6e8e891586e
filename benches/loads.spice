* ============================================================================
* loads.spice   output loads and trim pin drive of the channel
* ============================================================================

* The trim code is held by sources through 1 kOhm, as a pin driver would.
.subckt channel_loads EOUT TOUT TRIM0 TRIM1 TRIM2 params: code=4
Ceout   EOUT   0      5p
Ctout   TOUT   0      0.5p
Vdrive0 drive0 0      {vdd*(code-2*floor(code/2))}
Vdrive1 drive1 0      {vdd*(floor(code/2)-2*floor(code/4))}
Vdrive2 drive2 0      {vdd*floor(code/4)}
Rdrive0 drive0 TRIM0  1k
Rdrive1 drive1 TRIM1  1k
Rdrive2 drive2 TRIM2  1k
.ends channel_loads
