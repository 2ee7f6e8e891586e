* ============================================================================
* shaper.spice   CR-RC2 shaper with pole-zero cancellation
* ============================================================================

.subckt shaper OUT EOUT VREF VRF IBSH IBBL VDD VSS

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

* IBSH diode and copies
XMP0  IBSH IBSH VDD  VDD  sg13_hv_pmos w=10u l=1u ng=2    $ 10 uA, 5 um fingers as in the amplifiers
XMP1  NB   IBSH VDD  VDD  sg13_hv_pmos w=10u l=1u ng=2    $ 10 uA into the sink diode
XMP2  V2   IBSH VDD  VDD  sg13_hv_pmos w=50u l=1u ng=10   $ 50 uA, see stage 2
XMPB  IBBL IBBL VDD  VDD  sg13_hv_pmos w=10u l=1u ng=2    $ 5 uA, temperature-flat, for the baseline

* amplifier bias sinks
XMN0  NB   NB   VSS  VSS  sg13_hv_nmos w=10u l=4u ng=5    $ 2 uA a finger
XMN1  IB1  NB   VSS  VSS  sg13_hv_nmos w=12u l=4u ng=6    $ 12 uA from A1
XMN2  IB2  NB   VSS  VSS  sg13_hv_nmos w=12u l=4u ng=6    $ 12 uA from A2

* ----------------------------------------------------------------------------
* Stage 1, CR with pole-zero cancellation
* ----------------------------------------------------------------------------

* C_d, ten 2 pF units like C_f
XCD1  OUT  SUM1 cap_cmim w=36.46u l=36.46u
XCD2  OUT  SUM1 cap_cmim w=36.46u l=36.46u
XCD3  OUT  SUM1 cap_cmim w=36.46u l=36.46u
XCD4  OUT  SUM1 cap_cmim w=36.46u l=36.46u
XCD5  OUT  SUM1 cap_cmim w=36.46u l=36.46u
XCD6  OUT  SUM1 cap_cmim w=36.46u l=36.46u
XCD7  OUT  SUM1 cap_cmim w=36.46u l=36.46u
XCD8  OUT  SUM1 cap_cmim w=36.46u l=36.46u
XCD9  OUT  SUM1 cap_cmim w=36.46u l=36.46u
XCD10 OUT  SUM1 cap_cmim w=36.46u l=36.46u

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
XR1   SUM1 V1   VSS rppd w=1u l=155.4u                   $ 40 kOhm, sets the noise of stage 1
XC1   SUM1 V1   cap_cmim w=91.23u l=91.23u               $ 12.5 pF, 0.5 us with R1

* ----------------------------------------------------------------------------
* Stage 2, inverting integrator with gain
* ----------------------------------------------------------------------------

* XRL draws a fixed share of VDD - VREF through XR2F, which drops the
* baseline 1.1 V below VREF. A divider reference would put its own noise
* through a gain of four.
XA2   VREF SUM2 V2 IB2 VDD VSS opamp
XR2   V1   SUM2 VSS rppd w=1u l=77.55u                   $ 20 kOhm, noise against the A2 current
XR2F  SUM2 V2   VSS rppd w=1u l=226.96u                  $ 58.4 kOhm, gain 2.92 for 1.0 V at 1.5 pC
XC2   SUM2 V2   cap_cmim w=71.63u l=71.63u               $ 7.7 pF, 0.45 us
XRL   VDD  SUM2 VSS rppd w=1u l=288.8u                   $ 74.3 kOhm, baseline near 0.8 V
XCS   SUM2 VSS  cap_cmim w=71.6u l=71.6u                 $ halves the loop gain of A2 above 1 MHz

* At 1.5 pC the output of A2 needs about 90 uA more than it idles at, so
* XMP2 adds 50 uA of pull-up and keeps its sink side in class A.

* ----------------------------------------------------------------------------
* Stage 3, passive output pole
* ----------------------------------------------------------------------------

* The last pole is passive so that no amplifier noise reaches EOUT unfiltered.
* Its time constant counts the 5 pF load on EOUT.
XRO   V2   EOUT VSS rppd w=1u l=87.3u                    $ 22.5 kOhm
XCO   EOUT VSS  cap_cmim w=99.95u l=99.95u               $ 15 pF, 0.45 us with the load

* ----------------------------------------------------------------------------
* Wire loads, estimate
* ----------------------------------------------------------------------------

XCW1  SUM1 VSS cparasitic c=40f
XCW2  V1   VSS cparasitic c=20f
XCW3  SUM2 VSS cparasitic c=15f
XCW4  V2   VSS cparasitic c=20f
XCW5  EOUT VSS cparasitic c=20f
XCW6  NB   VSS cparasitic c=10f
XCW7  IB1  VSS cparasitic c=10f
XCW8  IB2  VSS cparasitic c=10f

.ends shaper
