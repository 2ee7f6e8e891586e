* ============================================================================
* comparator.spice   continuous latch-free comparator with a resistive preamp
* ============================================================================

.subckt comparator INP INM OUT IB VDD VSS

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

XMB    IB    IB VDD VDD sg13_hv_pmos w=5u  l=2u              $ 5 uA from IB
XMTP   ptail IB VDD VDD sg13_hv_pmos w=14u l=2u ng=2         $ 14 uA preamp tail
XMT    tail  IB VDD VDD sg13_hv_pmos w=8u  l=2u ng=2         $ 8 uA core tail

* ----------------------------------------------------------------------------
* Preamp
* ----------------------------------------------------------------------------

* A millivolt at the inputs is only 0.06 uA of threshold at SENSE, so a
* resistive stage with a gain of 7.5 comes first. It sets the offset and cuts
* the overdrive that the core needs to fire within a 100 ns pulse.
* The pair wells are on VDD. SENSE and THR rest near 0.35 V, and without the
* body effect the tail would sit too close to the load resistors.
XP1    pre1 INP ptail VDD sg13_hv_pmos w=96u l=1u ng=12      $ weak inversion, 96 um2 for offset
XP2    pre2 INM ptail VDD sg13_hv_pmos w=96u l=1u ng=12      $ as XP1
XRL1   pre1 VSS VSS rppd w=1u l=230u                         $ 60 kOhm, 0.42 V at 7 uA
XRL2   pre2 VSS VSS rppd w=1u l=230u                         $ as XRL1

* ----------------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------------

* The preamp inverts, so pre2 drives the side that INP drove.
XM1    side1 pre2 tail VDD sg13_hv_pmos w=16u l=1u ng=2      $ weak inversion, small load on the preamp
XM2    side2 pre1 tail VDD sg13_hv_pmos w=16u l=1u ng=2      $ as XM1

* The cross-coupled pair at about a third of the diode width raises the gain
* without hysteresis.
XM3    side1 side1 VSS VSS sg13_hv_nmos w=2u    l=4u         $ diode load
XM4    side2 side2 VSS VSS sg13_hv_nmos w=2u    l=4u         $ as XM3
XM5    side1 side2 VSS VSS sg13_hv_nmos w=0.72u l=4u         $ 0.36 of XM3
XM6    side2 side1 VSS VSS sg13_hv_nmos w=0.72u l=4u         $ as XM5

* ----------------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------------

* current comparison at decide, which swings rail to rail
XM7    decide side1  VSS VSS sg13_hv_nmos w=2u l=4u          $ 1:1 with XM3
XM8    mirror side2  VSS VSS sg13_hv_nmos w=2u l=4u          $ 1:1 with XM4
XM9    mirror mirror VDD VDD sg13_hv_pmos w=4u l=2u          $ 2.6 uA
XM10   decide mirror VDD VDD sg13_hv_pmos w=4u l=2u          $ as XM9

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
XCW3   ptail  VSS cparasitic c=5f
XCW4   pre1   VSS cparasitic c=10f
XCW5   pre2   VSS cparasitic c=10f
XCW6   tail   VSS cparasitic c=5f
XCW7   side1  VSS cparasitic c=5f
XCW8   side2  VSS cparasitic c=5f
XCW9   mirror VSS cparasitic c=5f
XCW10  decide VSS cparasitic c=5f
XCW11  drive  VSS cparasitic c=5f
XCW12  OUT    VSS cparasitic c=20f
XCW13  IB     VSS cparasitic c=10f

.ends comparator
