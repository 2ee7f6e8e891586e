* ============================================================================
* frontend.spice   charge amplifier with sense and output followers
* ============================================================================

* The stability bench opens the loop at X between these two instances.
.subckt frontend IN VREF OUT SENSE THR FBR IBCSA IBF VRF VTRI START_N VDD VSS
XCSA    IN VREF X FB OUT IBCSA VRF START_N VDD VSS  csa
XBANK   X FB OUT SENSE THR FBR IBF VTRI VDD VSS  follower_bank
.ends frontend
