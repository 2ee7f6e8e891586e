* ============================================================================
* opamp.spice   two-stage Miller amplifier for shaper stage 1
* ============================================================================

.subckt opamp INP INM O IB VDD VSS

* bias mirror
XMB  IB   IB   VDD  VDD  sg13_hv_pmos w=5u   l=1u   ng=1   $ 6 uA diode, 5 um fingers
XM5  TAIL IBF  VDD  VDD  sg13_hv_pmos w=120u l=1u   ng=24  $ 24 x IB, 72 uA a side for the thermal noise
XM7  O    IB   VDD  VDD  sg13_hv_pmos w=30u  l=1u   ng=6   $ 6 x IB, lifts D2 so that XM4 stays saturated; unfiltered so that V1 is held from the start

* bias filter
* Tail noise moves the tail node, and the gate capacitance of XM2 carries it
* onto VREF, which the CSA amplifies. The tail gate is therefore filtered.
XMF  IB   VSS  IBF  IB   sg13_hv_pmos w=0.5u l=25u          $ about 2 MOhm
XMCF VDD  IBF  VDD  VDD  sg13_hv_pmos w=250u l=10u ng=25 $ about 10 pF, 20 us; a cap_cmim here lost the operating point

* input pair
XM1  D1   INM  TAIL TAIL sg13_hv_pmos w=320u l=1u   ng=32  $ 320 um2 for 1/f, small gate load on VREF
XM2  D2   INP  TAIL TAIL sg13_hv_pmos w=320u l=1u   ng=32

* mirror load
XM3  D1   D1   VSS  VSS  sg13_hv_nmos w=100u l=10u  ng=10  $ 0.4 V overdrive, large area for 1/f
XM4  D2   D1   VSS  VSS  sg13_hv_nmos w=100u l=10u  ng=10

* output stage
XM6  O    D2   VSS  VSS  sg13_hv_nmos w=40u  l=2u   ng=4   $ VGS above the mirror overdrive, sinks about 200 uA at 1.5 pC

* compensation
XRZ  D2   CZ   VSS  rppd     w=1u  l=14u                   $ 3.7 kOhm, zero under the output pole
XCC  CZ   O    cap_cmim w=80u l=80u                          $ 9.6 pF, pair gm three times the first cut

* wire loads, estimate
XCW1 TAIL VSS cparasitic c=30f
XCW4 IBF  VSS cparasitic c=10f
XCW2 D2   VSS cparasitic c=10f
XCW3 O    VSS cparasitic c=15f

.ends opamp
