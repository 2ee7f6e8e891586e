* ============================================================================
* csa.spice   folded-cascode charge amplifier core
* ============================================================================

.subckt csa IN VREF X FB OUT IBCSA VRF START_N VDD VSS

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

* reference and copies, 10 uA each
XMB0  IBCSA      IBCSA      VDD        VDD        sg13_hv_pmos  w=6u     l=1u             $ unit of the tail
XMB1  VBN_DIODE  VBP        VDD        VDD        sg13_hv_pmos  w=6u     l=1u             $ unit
XMB2  VCN_DIODE  VBP        VDD        VDD        sg13_hv_pmos  w=6u     l=1u             $ unit

* sink gate
* The replica resistor is long by the contact heads of the short sink
* resistors, which would otherwise leave the sinks low.
XMB4  VBN_DIODE  VBN_DIODE  REPLICA    VSS        sg13_hv_nmos  w=6.06u  l=1u             $ 1/33 of XM3
XRB4  REPLICA    VSS        VSS                   rppd          w=1u     l=120u           $ 33 x XR3 plus heads

* nMOS cascode gate
XMB5  VCN_DIODE  VCN_DIODE  CASCODE    VSS        sg13_hv_nmos  w=3u     l=4u             $ weak diode, fold nodes near 0.5 V
XRB5  CASCODE    VSS        VSS                   rppd          w=1u     l=120u           $ tracks the sink drop

* pMOS cascode gate
XMB3  VCP        VCP        VDD        VDD        sg13_hv_pmos  w=3u     l=4u             $ weak diode, VCP near VDD - 1.65 V
XMB6  VCP        VBN_DIODE  LOAD       VSS        sg13_hv_nmos  w=6.06u  l=1u             $ 10 uA, as XMB4
XRB6  LOAD       VSS        VSS                   rppd          w=1u     l=120u           $ as XRB4

* gate filters
* The diodes above are small, and their noise would reach IN through the
* tail and fold nodes. Each gate line is filtered by a long triode device
* into a MOS capacitor. The time constants reach 9 us and set how fast the
* core settles at power-up.
XMF1  VBP        VSS        IBCSA      VDD        sg13_hv_pmos  w=0.5u   l=25u            $ about 1 MOhm
XMC1  VDD        VBP        VDD        VDD        sg13_hv_pmos  w=200u   l=10u    ng=10   $ about 8 pF, short fingers for low channel noise
XMF2  VBN        VDD        VBN_DIODE  VSS        sg13_hv_nmos  w=0.5u   l=100u           $ about 1.3 MOhm
XMC2  VSS        VBN        VSS        VSS        sg13_hv_nmos  w=33u    l=33u            $ about 4.5 pF
XMF3  VCN        VDD        VCN_DIODE  VSS        sg13_hv_nmos  w=0.5u   l=100u           $ about 1.9 MOhm
XMC3  VSS        VCN        VSS        VSS        sg13_hv_nmos  w=33u    l=33u            $ about 4.5 pF

* filter bypass at power-up
* The filters would hold the tail and the sinks off for tens of us, and the
* tail comes up first and drives the fold nodes to VDD. Each filter is
* shunted while START_N is low.
XSB1  VBP        START_N    IBCSA      VDD        sg13_hv_pmos  w=2u     l=0.5u           $ tens of kOhm, 0.2 us with 8 pF
XSB2  VBN        START_N    VBN_DIODE  VBN_DIODE  sg13_hv_pmos  w=2u     l=0.5u           $ well on the source, VSG near 1.2 V
XSB3  VCN        START_N    VCN_DIODE  VCN_DIODE  sg13_hv_pmos  w=2u     l=0.5u           $ as XSB2

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------

* Wells are on TAIL. The body effect would otherwise push TAIL up into the
* tail device at 3.0 V.
XMT   TAIL       VBP        VDD        VDD        sg13_hv_pmos  w=330u   l=1u     ng=55   $ 550 uA, 55 units
XM1   FOLD1      IN         TAIL       TAIL       sg13_hv_pmos  w=2400u  l=0.5u   ng=120  $ 5.2 mS at 275 uA, near weak inversion
XM2   FOLD2      VREF       TAIL       TAIL       sg13_hv_pmos  w=2400u  l=0.5u   ng=120  $ as XM1

* ----------------------------------------------------------------------------
* Folded cascode
* ----------------------------------------------------------------------------

* degenerated sinks
XM3   FOLD1      VBN        SINK1      VSS        sg13_hv_nmos  w=200u   l=1u     ng=32   $ 330 uA, pair plus 55 uA of branch
XR3   SINK1      VSS        VSS                   rppd          w=4u     l=13.73u         $ 0.3 V drop, sink noise near 4kT/R
XM4   FOLD2      VBN        SINK2      VSS        sg13_hv_nmos  w=200u   l=1u     ng=32   $ as XM3
XR4   SINK2      VSS        VSS                   rppd          w=4u     l=13.73u         $ as XR3

* nMOS cascodes
XM5   X          VCN        FOLD1      VSS        sg13_hv_nmos  w=40u    l=0.6u   ng=4    $ 55 uA, VDS,sat near 0.15 V
XM6   MIRROR     VCN        FOLD2      VSS        sg13_hv_nmos  w=40u    l=0.6u   ng=4    $ as XM5

* cascoded pMOS mirror
XM7   LOAD1      MIRROR     VDD        VDD        sg13_hv_pmos  w=44u    l=2u     ng=4    $ 0.4 V overdrive, low gm for noise
XM8   LOAD2      MIRROR     VDD        VDD        sg13_hv_pmos  w=44u    l=2u     ng=4    $ matched to XM7
XM9   X          VCP        LOAD1      VDD        sg13_hv_pmos  w=80u    l=0.5u   ng=8    $ lets X reach VDD - 0.8 V
XM10  MIRROR     VCP        LOAD2      VDD        sg13_hv_pmos  w=80u    l=0.5u   ng=8    $ as XM9

* ----------------------------------------------------------------------------
* Compensation and feedback
* ----------------------------------------------------------------------------

XCC   X          VSS                              cap_cmim      w=72u    l=72u            $ 7.8 pF dominant pole, 34 ns rise

* The bottom plate (second pin) of C_f is on IN, which keeps its substrate
* capacitance off FB.
XCF   FB         IN                               cap_cmim      w=36.195u l=36.195u       $ 1.971 pF, centred in the gain window
XRF   OUT        IN         VRF                   rf_unit

* power-up charge of IN
* IN starts at VSS with 20 pF on it, which R_f alone would charge at about
* 0.3 uA over 100 us. While START_N is low XSU ties IN to VREF and XSH
* shunts R_f, so the loop stays closed and out of saturation as the
* references come up. Both are off with no more than 0.1 V across them
* afterwards.
XSU   IN         START_N    VREF       VREF       sg13_hv_pmos  w=0.5u   l=2u             $ about 100 kOhm, 2 us with the detector
XSH   IN         START_N    OUT        OUT        sg13_hv_pmos  w=0.5u   l=10u            $ about 300 kOhm, DC feedback

.ends csa
