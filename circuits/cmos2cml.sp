.subckt cmos2cml i op on vdd vss
* COMPLEMENT
XM1 i_n i vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; drives one 4 um gate in 15 ps
XM2 i_n i vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; half of XM1

* SWITCHED PAIR
* Rail-to-rail gates switch the pair fully; the tail resistor sets the current from vdd less one VGS.
XR1 vdd op vss rppd w=0.5u l=1.6u b=0 ; 950 ohm: 0.45 V swing at 0.48 mA
XR2 vdd on vss rppd w=0.5u l=1.6u b=0 ; 950 ohm
XM3 on i common vss sg13_lv_nmos w=4u l=0.13u ng=2 ; 0.6 V VGS at full current
XM4 op i_n common vss sg13_lv_nmos w=4u l=0.13u ng=2 ; pair of XM3
XR3 common vss vss rppd w=0.8u l=2u b=0 ; 730 ohm: 0.5 mA from 0.37 V at ss
.ends cmos2cml
