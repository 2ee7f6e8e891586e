* ============================================================================
* detector.spice   silicon pad detector with charge pulses
* ============================================================================

* Up to three events, each a trapezoid of the given width whose area is
* exactly its charge. The sensor draws the current out of IN.
.subckt detector IN
+ params: charge1=0 onset1=1u charge2=0 onset2=40u charge3=0 onset3=80u
+ width=100n edge=1n

* pad and bond
Cpad    IN 0  0.5p
Rseries IN D  20

* sensor
Cdet    D 0   20p
Ileak   D 0   20n
Isignal D 0   PWL(0 0
+ {onset1} 0 {onset1+edge} {charge1/width} {onset1+width} {charge1/width} {onset1+width+edge} 0
+ {onset2} 0 {onset2+edge} {charge2/width} {onset2+width} {charge2/width} {onset2+width+edge} 0
+ {onset3} 0 {onset3+edge} {charge3/width} {onset3+width} {charge3/width} {onset3+width+edge} 0)

* leakage shot noise
* A current source is noiseless in .noise, so 2qI comes from a shorted
* resistor of 2kT/(qI) copied into D. tc1 keeps 4kT/R equal to 2qI at any
* temperature.
Rshot   NS 0  {2*1.380649e-23*300.15/(1.602177e-19*20n)} tc1={1/300.15}
Vshot   NS 0  0
Fshot   D 0   Vshot 1

.ends detector
