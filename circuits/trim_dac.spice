* ============================================================================
* trim_dac.spice   3-bit binary-weighted threshold current sink
* ============================================================================

.subckt trim_dac D0 D1 D2 IOUT IREF VDD VSS

* ----------------------------------------------------------------------------
* Reference
* ----------------------------------------------------------------------------

* twenty units of w=1u l=20u from the 1.2 uA of IREF
* The trigger fires at about 0.04 uA plus 1.11 times the DAC current with
* 100 ns pulses at tt, and about 0.1 uA higher at ss and ff (trim, 27 C).
* The offset of 3.5 units keeps the lowest code clear of firing at idle for a
* comparator offset near 3 mV, and the step is 0.067 uA.
XMR    IREF IREF VSS VSS sg13_hv_nmos w=20u l=20u ng=20      $ 0.06 uA a unit

* ----------------------------------------------------------------------------
* Current sinks
* ----------------------------------------------------------------------------

* Each bit runs all the time and is steered either to IOUT or to VDD. A
* switch in the source would let the source node float up when off and
* pull about 100 fC out of IOUT at the next code change.
XMOF   offset IREF VSS VSS sg13_hv_nmos w=3.5u  l=20u       $ 0.21 uA
XMB0   bit0   IREF VSS VSS sg13_hv_nmos w=1u    l=20u       $ 0.06 uA
XMB1   bit1   IREF VSS VSS sg13_hv_nmos w=2u    l=20u ng=2  $ 0.12 uA
XMB2   bit2   IREF VSS VSS sg13_hv_nmos w=4u    l=20u ng=4  $ 0.24 uA

* steering switches, small to keep IOUT near 15 fF
XMSOF  IOUT VDD    offset VSS sg13_hv_nmos w=1u l=0.6u       $ always on
XMS0   IOUT D0     bit0   VSS sg13_hv_nmos w=1u l=0.6u
XMD0   VDD  d0_bar bit0   VSS sg13_hv_nmos w=1u l=0.6u
XMS1   IOUT D1     bit1   VSS sg13_hv_nmos w=1u l=0.6u
XMD1   VDD  d1_bar bit1   VSS sg13_hv_nmos w=1u l=0.6u
XMS2   IOUT D2     bit2   VSS sg13_hv_nmos w=1u l=0.6u
XMD2   VDD  d2_bar bit2   VSS sg13_hv_nmos w=1u l=0.6u

* code inverters
XMI0N  d0_bar D0 VSS VSS sg13_hv_nmos w=1u l=0.6u           $ full supply
XMI0P  d0_bar D0 VDD VDD sg13_hv_pmos w=1u l=0.5u
XMI1N  d1_bar D1 VSS VSS sg13_hv_nmos w=1u l=0.6u
XMI1P  d1_bar D1 VDD VDD sg13_hv_pmos w=1u l=0.5u
XMI2N  d2_bar D2 VSS VSS sg13_hv_nmos w=1u l=0.6u
XMI2P  d2_bar D2 VDD VDD sg13_hv_pmos w=1u l=0.5u

* ----------------------------------------------------------------------------
* Wire loads, estimate
* ----------------------------------------------------------------------------

XCW1   IOUT VSS cparasitic c=10f
XCW2   IREF VSS cparasitic c=10f
XCW3   D0   VSS cparasitic c=5f
XCW4   D1   VSS cparasitic c=5f
XCW5   D2   VSS cparasitic c=5f

.ends trim_dac
