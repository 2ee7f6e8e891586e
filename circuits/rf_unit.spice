* ============================================================================
* rf_unit.spice   MOS feedback resistor unit, 5 MOhm
* ============================================================================

.subckt rf_unit S D G

* Long triode pMOS with its well on S, so the overdrive follows OUT. At 50 um
* the unit needs about 1.2 V of gate drive at tt, which leaves VRF near 0.5 V
* with S at a VSS-referred 1.7 V.
XM1 D G S S sg13_hv_pmos w=0.5u l=50u

.ends rf_unit
