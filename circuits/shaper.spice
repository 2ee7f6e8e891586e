* ============================================================================
* shaper.spice   CR-RC2 shaper with pole-zero cancellation
* ============================================================================

.subckt shaper OUT EOUT VREF VREFB VRF IBSH VDD VSS

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

* IBSH diode and copies
XMP0  IBSH IBSH VDD  VDD  sg13_hv_pmos w=10u l=1u ng=2    $ 10 uA, 5 um fingers as in the amplifiers
XMP1  NB   IBSH VDD  VDD  sg13_hv_pmos w=5u  l=1u ng=1    $ 5 uA into the sink diode

* amplifier bias sinks
XMN0  NB   NB   VSS  VSS  sg13_hv_nmos w=10u l=4u ng=5    $ 1 uA a finger
XMN1  IB1  NB   VSS  VSS  sg13_hv_nmos w=12u l=4u ng=6    $ 6 uA from A1
XMN2  IB2  NB   VSS  VSS  sg13_hv_nmos w=12u l=4u ng=6    $ 6 uA from A2

* ----------------------------------------------------------------------------
* Stage 1, CR with pole-zero cancellation
* ----------------------------------------------------------------------------

* C_d, ten 2 pF units like C_f
XCD1  OUT  SUM1 cap_cmim w=36.195u l=36.195u
XCD2  OUT  SUM1 cap_cmim w=36.195u l=36.195u
XCD3  OUT  SUM1 cap_cmim w=36.195u l=36.195u
XCD4  OUT  SUM1 cap_cmim w=36.195u l=36.195u
XCD5  OUT  SUM1 cap_cmim w=36.195u l=36.195u
XCD6  OUT  SUM1 cap_cmim w=36.195u l=36.195u
XCD7  OUT  SUM1 cap_cmim w=36.195u l=36.195u
XCD8  OUT  SUM1 cap_cmim w=36.195u l=36.195u
XCD9  OUT  SUM1 cap_cmim w=36.195u l=36.195u
XCD10 OUT  SUM1 cap_cmim w=36.195u l=36.195u

* R_pz, ten copies of R_f
XRPZ1  OUT SUM1 VRF rf_unit
XRPZ2  OUT SUM1 VRF rf_unit
XRPZ3  OUT SUM1 VRF rf_unit
XRPZ4  OUT SUM1 VRF rf_unit
XRPZ5  OUT SUM1 VRF rf_unit
XRPZ6  OUT SUM1 VRF rf_unit
XRPZ7  OUT SUM1 VRF rf_unit
XRPZ8  OUT SUM1 VRF rf_unit
XRPZ9  OUT SUM1 VRF rf_unit
XRPZ10 OUT SUM1 VRF rf_unit

* A1 with R_1 and C_1
XA1   VREF SUM1 V1 IB1 VDD VSS opamp
XR1   SUM1 V1   VSS rppd w=1u l=194.3u                   $ 50 kOhm, sets the noise of stage 1
XC1   SUM1 V1   cap_cmim w=81.6u l=81.6u                 $ 10 pF, 0.5 us with R1, V1 swings 1.3 V at 1.5 pC

* ----------------------------------------------------------------------------
* Stage 2, inverting integrator with gain
* ----------------------------------------------------------------------------

XA2   VREFB SUM2 V2 IB2 VDD VSS opamp_ab
XR2   V1   SUM2 VSS rppd w=1u l=30.86u                   $ 8 kOhm, kT/C of stage 2
XR2F  SUM2 V2   VSS rppd w=1u l=72.45u                   $ 18.7 kOhm, gain 2.34 for 1.0 V at 1.5 pC
XC2   SUM2 V2   cap_cmim w=126.7u l=126.7u               $ 24.1 pF, 0.45 us
XCS   VSS  SUM2 cap_cmim w=126.7u l=126.7u               $ halves the loop gain of A2 above 1 MHz

* A2 works about VREFB, 0.11 V below VREF, which holds V2 about 0.37 V
* below VREF with the gain of stage 2, and no baseline current enters SUM2

* ----------------------------------------------------------------------------
* Stage 3, passive output pole
* ----------------------------------------------------------------------------

* The last pole is passive so that no amplifier noise reaches EOUT unfiltered.
* Its time constant counts the 5 pF load on EOUT.
XRO   V2   EOUT VSS rppd w=1u l=21.52u                   $ 5.6 kOhm
XCO1  VSS  EOUT cap_cmim w=111.8u l=111.8u               $ 4 x 18.75 pF, 0.45 us with the load
XCO2  VSS  EOUT cap_cmim w=111.8u l=111.8u
XCO3  VSS  EOUT cap_cmim w=111.8u l=111.8u
XCO4  VSS  EOUT cap_cmim w=111.8u l=111.8u

* ----------------------------------------------------------------------------
* Wire loads, estimate
* ----------------------------------------------------------------------------

XCW1  SUM1 VSS cparasitic c=40f
XCW2  V1   VSS cparasitic c=20f
XCW3  SUM2 VSS cparasitic c=20f
XCW4  V2   VSS cparasitic c=30f
XCW5  EOUT VSS cparasitic c=30f
XCW6  NB   VSS cparasitic c=10f
XCW7  IB1  VSS cparasitic c=10f
XCW8  IB2  VSS cparasitic c=10f

.ends shaper
