* ============================================================================
* bias.spice   self-biased references with start-up
* ============================================================================

.subckt bias VDD VSS IBCSA IBF IBSH IBCMP IBDAC VREF VREFS VREFB VRF VTRI START_N

* ----------------------------------------------------------------------------
* Constant-gm core
* ----------------------------------------------------------------------------

* Long devices and a cascode on XM2 keep the current within 0.4 %/V of
* supply, which vref_raw inherits and VREF holds once the bypass opens part
* way up a slow ramp.
XMP1   ngate pgate VDD VDD sg13_hv_pmos w=24u l=12u ng=2    $ 5 uA a branch
XMP2   pgate pgate VDD VDD sg13_hv_pmos w=24u l=12u ng=2    $ as XMP1

* K = 4 in moderate inversion, so I*R1 is close to PTAT
XM1    ngate ngate VSS     VSS sg13_hv_nmos w=30u  l=6u ng=2 $ unit
XM2    n2mid ngate nsource VSS sg13_hv_nmos w=120u l=6u ng=8 $ four units
XMC2   pgate ncasc n2mid   VSS sg13_hv_nmos w=120u l=2u ng=8 $ cascode
XR1    nsource VSS VSS rppd w=1u l=58.8u                    $ 15.2 kOhm, 5 uA

* cascode gate bias
XMPN   ncasc pgate VDD VDD sg13_hv_pmos w=4.8u l=12u         $ 1 uA
XMNB   ncasc ncasc VSS VSS sg13_hv_nmos w=1u   l=8u          $ 0.3 V over a cascode
XMNP   pcasc ngate VSS VSS sg13_hv_nmos w=6u   l=6u          $ 1 uA
XMPB   pcasc pcasc VDD VDD sg13_hv_pmos w=1u   l=8u          $ 0.45 V over a cascode

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------

* The diode keeps the gate-source voltage of XMW under 3.3 V at 3.6 V.
XMWD   wsource wsource VDD VDD sg13_hv_pmos w=0.5u l=10u    $ drop near 0.8 V
XMW    start VSS wsource wsource sg13_hv_pmos w=0.5u l=100u $ 0.1 to 0.3 uA pull-up
XMD    start ngate VSS VSS sg13_hv_nmos w=2u   l=2u          $ beats XMW at 5 uA
XMK1   pgate start VSS VSS sg13_hv_nmos w=1u   l=1u          $ kick

* ----------------------------------------------------------------------------
* Constant-gm outputs
* ----------------------------------------------------------------------------

* cascoded, so each pin holds its current from VDD - 1.2 V to VDD - 0.6 V
XMO1   omid1 ngate VSS   VSS sg13_hv_nmos w=60u l=6u ng=4     $ 10 uA
XMOC1  IBCSA ncasc omid1 VSS sg13_hv_nmos w=20u l=2u ng=4     $ cascode
XMO2   omid2 ngate VSS   VSS sg13_hv_nmos w=60u l=6u ng=4     $ 10 uA
XMOC2  IBSH  ncasc omid2 VSS sg13_hv_nmos w=20u l=2u ng=4     $ cascode
XMO3   omid3 ngate VSS   VSS sg13_hv_nmos w=30u l=6u ng=2     $ 5 uA
XMOC3  IBCMP ncasc omid3 VSS sg13_hv_nmos w=10u l=2u ng=2     $ cascode

* ----------------------------------------------------------------------------
* Temperature-flat current
* ----------------------------------------------------------------------------

* CTAT part, the gate-source voltage of XMA across XRC
XMP3   ctat_bias pgate VDD VDD sg13_hv_pmos w=12u l=12u      $ 2.5 uA
XMA    ctat_bias vgs_node VSS VSS sg13_hv_nmos w=10u l=2u    $ near weak inversion
XMB    ctat_top ctat_bias vgs_node VSS sg13_hv_nmos w=4u l=2u $ follower
XRC    vgs_node VSS VSS rppd w=1u l=780u                     $ 201 kOhm, 3.3 uA
XMP4   pmid4 ctat_top VDD VDD sg13_hv_pmos w=8u l=4u         $ 3.3 uA
XMPC4  ctat_top pcasc pmid4 VDD sg13_hv_pmos w=8u l=2u ng=2  $ cascode

* sum of the CTAT copy and a PTAT share of the core
XMP6   pmid6 ctat_top VDD VDD sg13_hv_pmos w=8u l=4u         $ as XMP4
XMPC6  flat_n pcasc pmid6 VDD sg13_hv_pmos w=8u l=2u ng=2    $ cascode
XMP7   pmid7 pgate VDD VDD sg13_hv_pmos w=7.94u l=12u        $ 1.7 uA, flat at tt
XMPC7  flat_n pcasc pmid7 VDD sg13_hv_pmos w=8u l=2u ng=2    $ cascode

* nMOS side of the flat current
XMNF   fmid0 flat_n VSS   VSS sg13_hv_nmos w=20u l=4u ng=4   $ 5 uA
XMNCF  flat_n ncasc fmid0 VSS sg13_hv_nmos w=10u l=2u ng=2   $ cascode
XMOF   fmid1 flat_n VSS   VSS sg13_hv_nmos w=20u l=4u ng=4   $ 5 uA
XMOCF  IBF   ncasc  fmid1 VSS sg13_hv_nmos w=10u l=2u ng=2   $ cascode

* pMOS side of the flat current
XMNFP  fmid2 flat_n VSS   VSS sg13_hv_nmos w=20u l=4u ng=4   $ 5 uA
XMNCFP flat_p ncasc fmid2 VSS sg13_hv_nmos w=10u l=2u ng=2   $ cascode
XMPF   pmidf flat_p VDD   VDD sg13_hv_pmos w=10u l=2u ng=2   $ 5 uA
XMPCF  flat_p pcasc pmidf VDD sg13_hv_pmos w=8u l=2u ng=2    $ cascode

* trim DAC reference, sourced
XMOD   pmidd flat_p VDD   VDD sg13_hv_pmos w=2.34u l=2u     $ 1.2 uA
XMOCD  IBDAC pcasc  pmidd VDD sg13_hv_pmos w=2u   l=2u      $ cascode

* ----------------------------------------------------------------------------
* VREF, VREFS and VREFB above VSS
* ----------------------------------------------------------------------------

* The string carries the 38.8 uA of the source and the 1.2 uA that the VRF
* replicas return into vref_raw. Its 39 kOhm charge the 75 pF of the
* filters and the CSA's input pair with 3 us while the bypass is on.
XMPS   pmids flat_p VDD   VDD sg13_hv_pmos w=77.6u l=2u ng=16 $ 38.8 uA
XMPCS  vref_raw pcasc pmids VDD sg13_hv_pmos w=64u l=2u ng=16 $ cascode
XRDB   vref_raw vrefb_raw VSS rppd w=1u l=10.66u             $ 2.75 kOhm, 0.11 V for EOUT's baseline
XRS    vrefb_raw VSS VSS rppd w=1u l=140.5u                  $ 36.3 kOhm, vref_raw near 1.56 V

* The replica units' gate charge would move vref_raw, and with it
* rf_target, when VRF moves. The capacitor holds vref_raw still.
XCRAW  VSS vref_raw cap_cmim w=58u l=58u                     $ 5 pF
XCRAW2 VSS vref_raw cap_cmim w=58u l=58u                     $ 5 pF

* Pseudo-resistor of about 1.6 GOhm, 5 Hz with 20 pF. Its gate is biased by
* a 10 nA replica. At zero bias the device spans several decades over the
* corners and reaches tens of TOhm at tt, where the operating point of VREF
* is then set by the simulator's leakage terms.
XMNR   pseudo_gate flat_n VSS VSS sg13_hv_nmos w=0.5u l=100u $ 10 nA
XMPR0  pseudo_gate pseudo_gate vref_raw vref_raw sg13_hv_pmos w=9u  l=1u ng=2 $ 360 x XMPR1
XMPR1  VREF pseudo_gate vref_raw vref_raw sg13_hv_pmos w=1u l=40u $ about 1.6 GOhm, 5 Hz

* bypass, held on by the start-up timer
XMBY   VREF START_N vref_raw vref_raw sg13_hv_pmos w=2u l=1u $ 0.2 us with 20 pF

* The top plates go on VSS, because the kit's 55 mOhm plate resistor on a
* high-impedance node stops the operating point from converging.
XCF1   VSS VREF cap_cmim w=58u l=58u                         $ 20 pF in four units
XCF2   VSS VREF cap_cmim w=58u l=58u
XCF3   VSS VREF cap_cmim w=58u l=58u
XCF4   VSS VREF cap_cmim w=58u l=58u

* shaper's own copy
* The shaper's amplifiers kick their VREF input through the gate capacitance
* of their pairs, by 2 to 3 mV at 1.5 pC. On the CSA's VREF that kick
* moves IN and adds 4% to the charge gain, so the shaper gets a copy.
XMPR2  VREFS pseudo_gate vref_raw vref_raw sg13_hv_pmos w=1u l=40u $ as XMPR1
XMBY2  VREFS START_N vref_raw vref_raw sg13_hv_pmos w=2u l=1u $ as XMBY
XCS1   VSS VREFS cap_cmim w=58u l=58u
XCS2   VSS VREFS cap_cmim w=58u l=58u
XCS3   VSS VREFS cap_cmim w=58u l=58u
XCS4   VSS VREFS cap_cmim w=58u l=58u

* A2's reference, 0.11 V below VREFS, with a pseudo-resistor biased from its
* own tap so that the filter keeps its 5 Hz
XMNR2  pseudo_gate_b flat_n VSS VSS sg13_hv_nmos w=0.5u l=100u $ 10 nA
XMPR0B pseudo_gate_b pseudo_gate_b vrefb_raw vrefb_raw sg13_hv_pmos w=9u l=1u ng=2 $ as XMPR0
XMPR3  VREFB pseudo_gate_b vrefb_raw vrefb_raw sg13_hv_pmos w=1u l=40u $ as XMPR1
XMBY3  VREFB START_N vrefb_raw vrefb_raw sg13_hv_pmos w=2u l=1u $ as XMBY
XCB1   VSS VREFB cap_cmim w=58u l=58u
XCB2   VSS VREFB cap_cmim w=58u l=58u
XCB3   VSS VREFB cap_cmim w=58u l=58u
XCB4   VSS VREFB cap_cmim w=58u l=58u

* ----------------------------------------------------------------------------
* VRF servo
* ----------------------------------------------------------------------------

* Ten replica units carry 0.2 uA and are servoed to the drop of 1 uA across
* XRPP, so each unit is 50 x 100 kOhm. Their sources sit at vref_raw + 0.1 V
* and their drains at vref_raw, as R_f sits between OUT and IN.
XMI1   rf_target flat_p VDD VDD sg13_hv_pmos w=10u l=10u ng=5 $ 1 uA, five units
XMI2   rf_source flat_p VDD VDD sg13_hv_pmos w=2u  l=10u     $ 0.2 uA, one unit
XRPP   rf_target vref_raw VSS rppd w=1u l=388u               $ 100 kOhm
XRF1   rf_source vref_raw VRF rf_unit
XRF2   rf_source vref_raw VRF rf_unit
XRF3   rf_source vref_raw VRF rf_unit
XRF4   rf_source vref_raw VRF rf_unit
XRF5   rf_source vref_raw VRF rf_unit
XRF6   rf_source vref_raw VRF rf_unit
XRF7   rf_source vref_raw VRF rf_unit
XRF8   rf_source vref_raw VRF rf_unit
XRF9   rf_source vref_raw VRF rf_unit
XRF10  rf_source vref_raw VRF rf_unit

* One stage into 20 pF, so VRF is the dominant pole. The replica moves
* rf_source by only a few percent of VRF at DC, so the pair runs at 20 uA
* to settle within a few us. The gate charge that an OUT step pushes through
* the eleven units lands on the capacitor. The capacitor hangs behind 2 kOhm,
* because the pseudo-transient operating point stops with a time step too
* small at slow_cold and fast_hot with the capacitor straight on VRF.
XMT1   rf_tail  flat_p    VDD     VDD     sg13_hv_pmos w=40u l=2u ng=8  $ 20 uA tail
XMEA   rf_diode rf_target rf_tail rf_tail sg13_hv_pmos w=40u l=2u ng=8  $ pair, weak inversion
XMEB   rf_out   rf_source rf_tail rf_tail sg13_hv_pmos w=40u l=2u ng=8  $ pair
XMEL1  rf_diode rf_diode  VSS     VSS     sg13_hv_nmos w=16u l=4u ng=4  $ mirror
XMEL2  rf_out   rf_diode  VSS     VSS     sg13_hv_nmos w=16u l=4u ng=4  $ mirror
XRVO   rf_out   VRF       VSS     rppd w=1u l=0.5u                      $ output lead, where the stability bench opens the loop
XRVR   VRF      vrf_cap   VSS     rppd w=1u l=7.5u                      $ 2 kOhm
XCVR1  VSS      vrf_cap   cap_cmim w=57.7u l=57.7u                      $ 5 pF a unit, top plate on VSS
XCVR2  VSS      vrf_cap   cap_cmim w=57.7u l=57.7u
XCVR3  VSS      vrf_cap   cap_cmim w=57.7u l=57.7u
XCVR4  VSS      vrf_cap   cap_cmim w=57.7u l=57.7u

* ----------------------------------------------------------------------------
* VTRI servo
* ----------------------------------------------------------------------------

* replica MS, half width at half current, against 0.35 V from the flat current
XMI3   pmid3 flat_p VDD VDD sg13_hv_pmos w=25u l=2u ng=5     $ 12.5 uA
XMIC3  ms_drain pcasc pmid3 VDD sg13_hv_pmos w=20u l=2u ng=5 $ cascode
XMSR   ms_drain VTRI VSS VSS sg13_hv_nmos w=3u l=15u          $ half of MS
XMI4   pmid5 flat_p VDD VDD sg13_hv_pmos w=4u l=2u           $ 2 uA
XMIC4  drain_ref pcasc pmid5 VDD sg13_hv_pmos w=4u l=2u      $ cascode
XR08   drain_ref VSS VSS rppd w=1u l=673u                    $ 175 kOhm, 0.35 V

* Symmetrical OTA with VTRI as its one high-impedance node. The replica stays
* deep in triode, where its gain from VTRI to ms_drain is below 1. The output
* mirrors run 1:1, so VTRI slews up within a few us at power-up.
XMT2   tri_tail flat_p VDD VDD sg13_hv_pmos w=2u l=2u        $ 1 uA tail
XMVU   tri_up   drain_ref tri_tail tri_tail sg13_hv_pmos w=8u l=2u $ pair
XMVD   tri_down ms_drain  tri_tail tri_tail sg13_hv_pmos w=8u l=2u $ pair
XMNU   tri_up   tri_up   VSS VSS sg13_hv_nmos w=8u l=4u ng=2 $ as XMNU2
XMNDN  tri_down tri_down VSS VSS sg13_hv_nmos w=8u l=4u ng=2 $ as XMND3
XMNU2  tri_mirror tri_up VSS VSS sg13_hv_nmos w=8u l=4u ng=2 $ 0.5 uA
XMPO   tri_mirror tri_mirror VDD VDD sg13_hv_pmos w=8u l=2u ng=2 $ 1:1
XMPO2  VTRI tri_mirror VDD VDD sg13_hv_pmos w=8u l=2u ng=2  $ 1:1
XMND3  VTRI tri_down VSS VSS sg13_hv_nmos w=8u l=4u ng=2    $ 0.5 uA
XCVT   VSS VTRI cap_cmim w=37u l=37u                         $ 2 pF, dominant pole

* clamp, conducts above VDD - 0.7 V
XMCL   VSS clamp_gate VTRI VTRI sg13_hv_pmos w=1u l=4u       $ sinks the OTA's output current

* ----------------------------------------------------------------------------
* Supply monitor and bypass timer
* ----------------------------------------------------------------------------

* supply_ref hangs a fixed drop below VDD, so it passes vref_raw once VDD
* is near 2.5 V at tt and 2.8 V at ss, 85 C with bcs passives, since the
* drop and vref_raw both follow the flat current times an rppd. A lower
* level releases START_N earlier on a slow ramp, and VREF's filter then
* keeps vref_raw's further rise as an offset. clamp_gate lies near
* VDD - 1.36 V.
XRT1   VDD supply_ref VSS rppd w=1u l=720u                   $ 186 kOhm, 0.93 V at 5 uA
XRT2   supply_ref clamp_gate VSS rppd w=1u l=334u            $ 86 kOhm, 0.43 V
XMNT   tmid flat_n VSS    VSS sg13_hv_nmos w=20u l=4u ng=4   $ 5 uA
XMNCT  clamp_gate ncasc tmid VSS sg13_hv_nmos w=10u l=2u ng=2 $ cascode

* comparator, supply_ref against vref_raw
XMQT   qtail flat_n VSS VSS sg13_hv_nmos w=4u l=4u           $ 1 uA
XMQA   VDD    supply_ref qtail VSS sg13_hv_nmos w=20u l=4u ng=2 $ pair
XMQB   qdiode vref_raw   qtail VSS sg13_hv_nmos w=20u l=4u ng=2 $ pair
XMQP   qdiode qdiode VDD VDD sg13_hv_pmos w=2u l=4u           $ mirror
XMQP2  ready_n qdiode VDD VDD sg13_hv_pmos w=2u l=4u          $ 1:1, up to 1 uA while VDD is low

* The timer is held reset while the comparator sources into ready_n, or
* while vref_raw is below about 1 V, when the currents are not yet up.
XMRP   ready_n flat_p VDD VDD sg13_hv_pmos w=2u l=10u        $ 0.2 uA
XMRD   ready_n vref_raw rmid VSS sg13_hv_nmos w=1u l=10u      $ on above about 1 V
XMRS   rmid flat_n VSS VSS sg13_hv_nmos w=2u l=4u            $ 0.5 uA, beats XMRP alone
XMTR   timer ready_n VSS VSS sg13_hv_nmos w=1u l=1u          $ reset
XMTC   timer flat_p VDD VDD sg13_hv_pmos w=2u l=20u          $ 0.1 uA
XCT    VSS timer cap_cmim w=45u l=45u                        $ 3 pF, 40 us
XMG1P  timer_n timer VDD VDD sg13_hv_pmos w=1u l=1u          $ logic, full supply
XMG1N  timer_n timer VSS VSS sg13_hv_nmos w=1u l=1u
XMG2P  START_N timer_n VDD VDD sg13_hv_pmos w=1u l=1u
XMG2N  START_N timer_n VSS VSS sg13_hv_nmos w=1u l=1u

* ----------------------------------------------------------------------------
* Wire loads, estimate
* ----------------------------------------------------------------------------

XCW1   IBCSA    VSS cparasitic c=20f
XCW2   IBSH     VSS cparasitic c=20f
XCW3   IBCMP    VSS cparasitic c=20f
XCW4   IBF      VSS cparasitic c=20f
XCW5   IBDAC    VSS cparasitic c=20f
XCW6   VREF     VSS cparasitic c=30f
XCW18  VREFS    VSS cparasitic c=30f
XCW19  VREFB    VSS cparasitic c=30f
XCW7   VRF      VSS cparasitic c=30f
XCW8   VTRI     VSS cparasitic c=30f
XCW9   pgate    VSS cparasitic c=10f
XCW10  ngate    VSS cparasitic c=10f
XCW11  flat_n   VSS cparasitic c=10f
XCW12  flat_p   VSS cparasitic c=10f
XCW13  vref_raw VSS cparasitic c=15f
XCW14  rf_source VSS cparasitic c=10f
XCW15  ms_drain VSS cparasitic c=10f
XCW17  START_N  VSS cparasitic c=10f
XCW20  supply_ref VSS cparasitic c=10f
XCW21  ready_n  VSS cparasitic c=10f

.ends bias
