* ============================================================================
* rf_unit.spice   MOS feedback resistor unit, 5 MOhm
* ============================================================================

.subckt rf_unit S D G

* long triode pMOS; its well rides on S so the overdrive follows OUT
XM1 D G S S sg13_hv_pmos w=0.5u l=100u

.ends rf_unit
