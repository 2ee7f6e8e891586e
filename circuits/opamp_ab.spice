* ============================================================================
* opamp_ab.spice   two-stage Miller amplifier with class-AB output
* ============================================================================

.subckt opamp_ab INP INM O IB VDD VSS

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

XMB   IB   IB   VDD  VDD  sg13_hv_pmos w=5u   l=1u   ng=1   $ 6 uA diode, 5 um fingers
XM5   TAIL IBF  VDD  VDD  sg13_hv_pmos w=80u  l=1u   ng=16  $ 16 x IB, 48 uA a side for the thermal noise
XMIA  GP   IBF  VDD  VDD  sg13_hv_pmos w=10u  l=3u   ng=2   $ 4 uA through the floating pair, long for low gm
XMIN  VBN  IBF  VDD  VDD  sg13_hv_pmos w=5u   l=3u   ng=1   $ 2 uA into the nMOS stack

* bias filter, keeps tail noise off VREF through the gate of XM2
XMF   IB   VSS  IBF  IB   sg13_hv_pmos w=0.5u l=25u          $ about 2 MOhm
XMCF  VDD  IBF  VDD  VDD  sg13_hv_pmos w=250u l=10u ng=25  $ about 10 pF, 20 us

* nMOS stack, sets the gate of MNO at idle
XMBR  VBN  VBN  NREP VSS  sg13_hv_nmos w=5u   l=1u   ng=1   $ replica of MFN at 2 uA
XMNR  NREP NREP VSS  VSS  sg13_hv_nmos w=2u   l=1u   ng=1   $ MNO / 48

* pMOS stack, sets the gate of MPO at idle
XMPR  PREP PREP VDD  VDD  sg13_hv_pmos w=5u   l=0.5u ng=1   $ MPO / 48
XMAR  VBP  VBP  PREP PREP sg13_hv_pmos w=10u  l=1u   ng=2   $ replica of MFP at 2 uA
XMIP  VBP  NREP VSS  VSS  sg13_hv_nmos w=2u   l=1u   ng=1   $ 2 uA out of the pMOS stack

* ----------------------------------------------------------------------------
* Input stage
* ----------------------------------------------------------------------------

XM1   D1   INM  TAIL TAIL sg13_hv_pmos w=320u l=1u   ng=32  $ 320 um2 for 1/f, small gate load on VREF
XM2   GN   INP  TAIL TAIL sg13_hv_pmos w=320u l=1u   ng=32
XM3   D1   D1   VSS  VSS  sg13_hv_nmos w=100u l=10u  ng=10  $ 0.3 V overdrive, large area for 1/f
XM4   GN   D1   VSS  VSS  sg13_hv_nmos w=108.4u l=10u ng=10  $ 52/48 of XM3, returns the floating current

* ----------------------------------------------------------------------------
* Class-AB output
* ----------------------------------------------------------------------------

* The floating pair MFP and MFN holds VGS(MPO) + VSG of MFP and VGS(MNO) +
* VGS of MFN at the stack voltages, so the output idles at 48 x 2 uA and
* either device can carry several times that.
XMFP  GN   VBP  GP   GP   sg13_hv_pmos w=10u  l=1u   ng=2   $ floating, pMOS side
XMFN  GP   VBN  GN   VSS  sg13_hv_nmos w=5u   l=1u   ng=1   $ floating, nMOS side
* XM4 is 52/48 of XM3 and sinks the 4 uA of XMIA from GN. Both follow the
* tail, so the noise of the bias line cancels at GN, and no small sink adds
* its own.
XMPO  O    GP   VDD  VDD  sg13_hv_pmos w=240u l=0.5u ng=24  $ sources the rising edge, about 350 uA at 1.5 pC
XMNO  O    GN   VSS  VSS  sg13_hv_nmos w=96u  l=1u   ng=8   $ sinks the falling edge and the R_2F current

* compensation, one Miller path to each output gate
XRZN  GN   CZN  VSS  rppd     w=1u  l=14u                   $ 3.7 kOhm
XCCN  CZN  O    cap_cmim w=46u l=46u                         $ 3.2 pF
XRZP  GP   CZP  VSS  rppd     w=1u  l=14u                   $ 3.7 kOhm
XCCP  CZP  O    cap_cmim w=46u l=46u                         $ 3.2 pF

* wire loads, estimate
XCW1  TAIL VSS cparasitic c=30f
XCW2  GN   VSS cparasitic c=15f
XCW3  GP   VSS cparasitic c=15f
XCW4  O    VSS cparasitic c=20f
XCW5  IBF  VSS cparasitic c=10f

.ends opamp_ab
