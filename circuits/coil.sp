.subckt coil p n ct
* WINDING
* The halves are left uncoupled: a K element makes ngspice start every later tran of a session
* from a wrong state. The differential inductance is the same, the common-mode one is higher.
L1 p x 0.5n ; half winding: 1 nH differential
L2 y n 0.5n ; half winding
R1 x ct 1.742 ; half of 3.48 ohm: Q = 2 pi 6.1 GHz 1 nH / 3.48 = 11
R2 ct y 1.742 ; half of 3.48 ohm

* SUBSTRATE
C1 p 0 25f ; half of about 50 fF winding-to-substrate, under the thick top metal
C2 n 0 25f ; half of about 50 fF winding-to-substrate
.ends coil
