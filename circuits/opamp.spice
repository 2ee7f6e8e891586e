* ============================================================================
* opamp.spice   two-stage Miller amplifier for the shaper
* ============================================================================

.subckt opamp INP INM O IB VDD VSS

* bias mirror
XMB  IB   IB   VDD  VDD  sg13_hv_pmos w=10u  l=1u   ng=2   $ IB diode, 5 um fingers
XM5  TAIL IB   VDD  VDD  sg13_hv_pmos w=40u  l=1u   ng=8   $ 4 x IB, carries the Miller current of the A1 edge
XM7  O    IB   VDD  VDD  sg13_hv_pmos w=30u  l=1u   ng=6   $ 3 x IB, standing output current

* input pair
XM1  D1   INM  TAIL TAIL sg13_hv_pmos w=160u l=0.5u ng=16  $ near weak inversion for gm, area for 1/f
XM2  D2   INP  TAIL TAIL sg13_hv_pmos w=160u l=0.5u ng=16

* mirror load
XM3  D1   D1   VSS  VSS  sg13_hv_nmos w=8u   l=4u   ng=2   $ low gm for noise, still saturated at D2
XM4  D2   D1   VSS  VSS  sg13_hv_nmos w=8u   l=4u   ng=2

* output stage
XM6  O    D2   VSS  VSS  sg13_hv_nmos w=200u l=1u   ng=16  $ gm for the 8 pF load of A1 and its 270 uA sink

* compensation
XRZ  D2   CZ   VSS  rppd     w=1u  l=14u                   $ 3.7 kOhm, zero under the A1 output pole
XCC  CZ   O    cap_cmim w=46u l=46u                          $ 3.2 pF

* wire loads, estimate
XCW1 TAIL VSS cparasitic c=20f
XCW2 D2   VSS cparasitic c=10f
XCW3 O    VSS cparasitic c=15f

.ends opamp
