* ============================================================================
* follower_bank.spice   output, sense and copy followers with triodes
* ============================================================================

.subckt follower_bank X FB OUT SENSE THR FBR IBF VTRI VDD VSS

* follower load gate
XMBF    IBF    IBF   VDD  VDD  sg13_hv_pmos  w=16u  l=8u  ng=2   $ 5 uA, two of the ten load fingers

* sense follower and its copy
XF1     X  FB   SENSE  IBF  VDD  follower
XF1C    X  FBR  THR    IBF  VDD  follower

* triode sense devices
XMS     SENSE  VTRI  VSS  VSS  sg13_hv_nmos  w=6u   l=15u   $ 14 kOhm, VDS under half of VDS,sat
XMR     THR    VTRI  VSS  VSS  sg13_hv_nmos  w=6u   l=15u   $ matched to XMS

* output follower, ten units
XF2_1   X  OUT  VSS    IBF  VDD  follower
XF2_2   X  OUT  VSS    IBF  VDD  follower
XF2_3   X  OUT  VSS    IBF  VDD  follower
XF2_4   X  OUT  VSS    IBF  VDD  follower
XF2_5   X  OUT  VSS    IBF  VDD  follower
XF2_6   X  OUT  VSS    IBF  VDD  follower
XF2_7   X  OUT  VSS    IBF  VDD  follower
XF2_8   X  OUT  VSS    IBF  VDD  follower
XF2_9   X  OUT  VSS    IBF  VDD  follower
XF2_10  X  OUT  VSS    IBF  VDD  follower

.ends follower_bank
