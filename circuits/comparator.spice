* ============================================================================
* comparator.spice   continuous latch-free comparator, pMOS input
* ============================================================================

.subckt comparator INP INM OUT IB VDD VSS

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

XMB    IB   IB VDD VDD sg13_hv_pmos w=5u  l=2u              $ 5 uA from IB
XMT    tail IB VDD VDD sg13_hv_pmos w=24u l=2u ng=4          $ 24 uA tail

* ----------------------------------------------------------------------------
* Input stage
* ----------------------------------------------------------------------------

* The pair wells are on VDD. SENSE and THR rest near 0.35 V, and without the
* body effect the tail would sit too close to the load diodes.
XM1    side1 INP tail VDD sg13_hv_pmos w=64u l=1u ng=8      $ near weak inversion
XM2    side2 INM tail VDD sg13_hv_pmos w=64u l=1u ng=8      $ as XM1

* The cross-coupled pair at about a third of the diode width raises the gain
* without hysteresis. The nMOS loads set most of the offset, so their area is
* traded against the delay at 100 mV.
XM3    side1 side1 VSS VSS sg13_hv_nmos w=4.2u l=4.2u        $ 18 um2 for offset
XM4    side2 side2 VSS VSS sg13_hv_nmos w=4.2u l=4.2u        $ as XM3
XM5    side1 side2 VSS VSS sg13_hv_nmos w=1.5u l=4.2u        $ 0.36 of XM3
XM6    side2 side1 VSS VSS sg13_hv_nmos w=1.5u l=4.2u        $ as XM5

* ----------------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------------

* current comparison at decide, which swings rail to rail
XM7    decide side1  VSS VSS sg13_hv_nmos w=4.2u l=4.2u      $ 1:1 with XM3
XM8    mirror side2  VSS VSS sg13_hv_nmos w=4.2u l=4.2u      $ 1:1 with XM4
XM9    mirror mirror VDD VDD sg13_hv_pmos w=12u  l=2u ng=2   $ 24 um2 for offset
XM10   decide mirror VDD VDD sg13_hv_pmos w=12u  l=2u ng=2   $ as XM9

* The first inverter trips near 1 V rather than mid-supply. Decide rests near
* VSS between events, so the firing edge has less to swing.
XMI1N  drive decide VSS VSS sg13_hv_nmos w=3u  l=0.6u        $ strong, low trip
XMI1P  drive decide VDD VDD sg13_hv_pmos w=1u  l=0.5u        $ weak
XMI2N  OUT   drive  VSS VSS sg13_hv_nmos w=4u  l=0.6u        $ 0.5 pF in 2 ns
XMI2P  OUT   drive  VDD VDD sg13_hv_pmos w=10u l=0.5u        $ 0.5 pF in 1 ns

* ----------------------------------------------------------------------------
* Wire loads, estimate
* ----------------------------------------------------------------------------

XCW1   INP    VSS cparasitic c=10f
XCW2   INM    VSS cparasitic c=10f
XCW3   tail   VSS cparasitic c=5f
XCW4   side1  VSS cparasitic c=5f
XCW5   side2  VSS cparasitic c=5f
XCW6   mirror VSS cparasitic c=5f
XCW7   decide VSS cparasitic c=5f
XCW8   drive  VSS cparasitic c=5f
XCW9   OUT    VSS cparasitic c=20f
XCW10  IB     VSS cparasitic c=10f

.ends comparator
