.subckt vco_core p n vtune b0 b1 b2 vvar1 vvar2 vvar3 itail vdd vss
* CORE PAIR
XM1 p n tail vss sg13_lv_nmos w=48u l=0.2u ng=24 ; gm 3 x the tank loss at 1.5 mA, its gate is tank capacitance
XM2 n p tail vss sg13_lv_nmos w=48u l=0.2u ng=24 ; pair of XM1

* TAIL
XM3 itail itail vss vss sg13_lv_nmos w=5u l=1u ng=5 ; reference diode, 50 uA in 5 units
XR1 itail tail_gate vss rppd w=0.5u l=9.5u ; 5 k: with XC1 and the tail's gate a 6 MHz filter on the reference's noise
XC1 tail_gate vss cap_cmim w=36u l=36u ; 2 pF, plus the tail's own 3 pF gate
XM4 tail tail_gate vss vss sg13_lv_nmos w=285u l=1u ng=285 ; 57 units: 3 mA, the tail's higher VDS adds 5 %

* BIAS LEVELS
XM5 fixed_channel itail vss vss sg13_lv_nmos w=1u l=1u ng=1 ; 1 unit: 10 uA, 0.3 V or more across it
XM6 fixed_upper fixed_upper vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 ; diode in weak inversion: 0.42 V that hardly moves with the current
XM7 fixed_channel fixed_channel fixed_upper fixed_upper sg13_lv_pmos w=8u l=0.5u ng=4 ; second diode in its own well: channels 0.84 V below vdd
XC2 fixed_channel vdd cap_cmim w=36u l=36u ; 2 pF: the channels' 2 f0 current returns here
XM8 mirror itail vss vss sg13_lv_nmos w=1u l=1u ng=1 ; 1 unit: 10 uA
XM9 mirror mirror vdd vdd sg13_lv_pmos w=4u l=2u ng=2 ; diode
XM10 bank_bias mirror vdd vdd sg13_lv_pmos w=4u l=2u ng=2 ; 10 uA source with 0.8 V headroom
XR2 bank_bias vss vss rppd w=0.5u l=57u ; 30 k: 0.3 V
XC3 bank_bias vss cap_cmim w=20u l=20u ; 0.6 pF

* FIXED CAPACITOR
* The gates are the tank and the channels sit two PMOS diodes below vdd, so VGS, and with it the capacitance,
* does not follow the supply. Its corner (-5 % at ss, +5 % at ff) offsets the MIM capacitors' (+-10 %),
* and XC4 sets the balance.
XM11 fixed_channel p fixed_channel vss sg13_lv_nmos w=1u l=0.13u ng=1 m=164 rfmode=1 ; 0.48 pF in inversion, one rf cell per m: the rf gate resistance is per cell
XM12 fixed_channel n fixed_channel vss sg13_lv_nmos w=1u l=0.13u ng=1 m=164 rfmode=1 ; as XM11
XC4 p n cap_cmim w=3.3u l=3.3u ; 17 fF: centres the range with the extracted gate fringe back and slice 2 at 20 cells

* BANK
XC5 p bank0_p cap_cmim w=5.05u l=5.05u ; unit 38 fF: 85 MHz at the top band at ss
XC6 n bank0_n cap_cmim w=5.05u l=5.05u ; as XC5
XM13 bank0_p b0 bank0_n vss sg13_lv_nmos w=24u l=0.13u ng=12 ; Ron 27 ohm against 690 ohm of the unit: band 7 keeps its Q at 125 C
XR3 bank0_p bank_bias vss rppd w=0.5u l=38u ; 20 k: drains at 0.3 V keep an off switch off through the swing
XR4 bank0_n bank_bias vss rppd w=0.5u l=38u ; 20 k
XC7 p bank1_p cap_cmim w=10.1u l=5.05u ; 2 units
XC8 n bank1_n cap_cmim w=10.1u l=5.05u ; as XC7
XM14 bank1_p b1 bank1_n vss sg13_lv_nmos w=48u l=0.13u ng=24 ; 2 x XM13
XR5 bank1_p bank_bias vss rppd w=0.5u l=38u ; 20 k
XR6 bank1_n bank_bias vss rppd w=0.5u l=38u ; 20 k
XC9 p bank2_p cap_cmim w=10.1u l=10.1u ; 4 units
XC10 n bank2_n cap_cmim w=10.1u l=10.1u ; as XC9
XM15 bank2_p b2 bank2_n vss sg13_lv_nmos w=96u l=0.13u ng=48 ; 4 x XM13
XR7 bank2_p bank_bias vss rppd w=0.5u l=38u ; 20 k
XR8 bank2_n bank_bias vss rppd w=0.5u l=38u ; 20 k

* VARACTORS
* Gates on vtune, sources and drains AC-coupled: the gain is negative, as a positive one would need
* ground-referred biases above 1 V.
XC11 p var1_p cap_cmim w=21.3u l=21.3u ; 3 x the slice at inversion
XC12 n var1_n cap_cmim w=21.3u l=21.3u ; as XC11
XM16 var1_p vtune var1_p vss sg13_lv_nmos w=1u l=0.26u ng=1 m=36 rfmode=1 ; source and drain at 0 V: inverts from vtune 0.3 V, peaks near 0.5 V
XM17 var1_n vtune var1_n vss sg13_lv_nmos w=1u l=0.26u ng=1 m=36 rfmode=1 ; as XM16
XR9 var1_p vvar1 vss rppd w=0.5u l=9.5u ; 5 k: 5 ns with XC11, 6 % of the tank's Q
XR10 var1_n vvar1 vss rppd w=0.5u l=9.5u ; 5 k
XC13 p var2_p cap_cmim w=15.9u l=15.9u ; 3 x the slice at inversion
XC14 n var2_n cap_cmim w=15.9u l=15.9u ; as XC13
XM18 var2_p vtune var2_p vss sg13_lv_nmos w=1u l=0.26u ng=1 m=20 rfmode=1 ; 0.25 V: fills the dip between its neighbours, deepest at the slow corner's small swing; 20 cells hold 430 MHz/V there on the drawn tank
XM19 var2_n vtune var2_n vss sg13_lv_nmos w=1u l=0.26u ng=1 m=20 rfmode=1 ; as XM18
XR11 var2_p vvar2 vss rppd w=0.5u l=9.5u ; 5 k
XR12 var2_n vvar2 vss rppd w=0.5u l=9.5u ; 5 k
XC15 p var3_p cap_cmim w=21u l=21u ; 3 x the slice at inversion
XC16 n var3_n cap_cmim w=21u l=21u ; as XC15
XM20 var3_p vtune var3_p vss sg13_lv_nmos w=1u l=0.26u ng=1 m=35 rfmode=1 ; 0.45 V: carries the upper half of the window
XM21 var3_n vtune var3_n vss sg13_lv_nmos w=1u l=0.26u ng=1 m=35 rfmode=1 ; as XM20
XR13 var3_p vvar3 vss rppd w=0.5u l=9.5u ; 5 k
XR14 var3_n vvar3 vss rppd w=0.5u l=9.5u ; 5 k

.ends vco_core
