* ============================================================================
* channel.spice   roastrip readout channel, top level
* ============================================================================

.subckt channel IN EOUT TOUT TRIM0 TRIM1 TRIM2 VDD VSS

* references
Xbias       VDD VSS IBCSA IBF IBSH IBCMP IBDAC VREF VREFS VREFB VRF VTRI START_N bias

* charge amplifier, followers and sense triodes
Xfrontend   IN VREF OUT SENSE THR FBR IBCSA IBF VRF VTRI START_N VDD VSS frontend

* energy path
Xshaper     OUT EOUT VREFS VREFB VRF IBSH VDD VSS shaper

* timing path
Xcomparator THR SENSE TOUT IBCMP VDD VSS comparator
Xtrim       TRIM0 TRIM1 TRIM2 FBR IBDAC VDD VSS trim_dac

* wires between blocks, estimates
XCW1  VREF  VSS cparasitic c=60f
XCW15 VREFS VSS cparasitic c=60f
XCW16 VREFB VSS cparasitic c=60f
XCW2  VRF   VSS cparasitic c=60f
XCW3  VTRI  VSS cparasitic c=30f
XCW4  IBCSA VSS cparasitic c=20f
XCW5  IBF   VSS cparasitic c=20f
XCW6  IBSH  VSS cparasitic c=30f
XCW7  IBCMP VSS cparasitic c=30f
XCW8  IBDAC VSS cparasitic c=20f
XCW9  OUT   VSS cparasitic c=40f
XCW10 SENSE VSS cparasitic c=15f
XCW11 THR   VSS cparasitic c=15f
XCW12 FBR   VSS cparasitic c=10f
XCW14 START_N VSS cparasitic c=30f

.ends channel
