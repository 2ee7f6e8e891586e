* ============================================================================
* follower.spice   pMOS source follower with current-source load
* ============================================================================

.subckt follower G S D IB VDD

* The well of XM1 is on S. Without the body effect VSG stays low, which keeps
* X clear of the cascodes at 3.0 V and cold.
XM1  D  G   S    S    sg13_hv_pmos  w=80u  l=0.5u  ng=8    $ near weak inversion, output pole above 30 MHz
XM2  S  IB  VDD  VDD  sg13_hv_pmos  w=80u  l=8u    ng=10   $ 25 uA, long for output resistance, 0.11% sigma between copies

.ends follower
