.subckt out_buf ip in out outb vdd vss
* TAIL REFERENCE
* The ports leave no room for a bias input, so the tails mirror a local reference. The CML swing is
* I x R with I from vdd less one VGS over an rppd resistor, so it does not follow the resistor corner.
XR1 vdd reference vss rppd w=0.5u l=11u b=0 ; 6 k: 110 uA at tt, 90 uA at ss
XM1 reference reference vss vss sg13_lv_nmos w=4u l=0.26u ng=2 ; reference diode, two 2 um units

* FIRST CML STAGE
XM2 tail1 reference vss vss sg13_lv_nmos w=64u l=0.26u ng=32 ; 16 x the diode: 1.8 mA at tt
XM3 stage1_n ip tail1 vss sg13_lv_nmos w=16u l=0.13u ng=8 ; gain 1.6 at 6.25 GHz at ss
XM4 stage1_p in tail1 vss sg13_lv_nmos w=16u l=0.13u ng=8 ; pair of XM3
XR2 vdd stage1_n vss rppd w=2u l=3.8u b=0 ; 500 ohm: bandwidth before swing
XR3 vdd stage1_p vss rppd w=2u l=3.8u b=0 ; as XR2

* SECOND CML STAGE
XM5 tail2 reference vss vss sg13_lv_nmos w=48u l=0.26u ng=24 ; 12 x the diode: 1.3 mA at tt
XM6 stage2_n stage1_p tail2 vss sg13_lv_nmos w=16u l=0.13u ng=8 ; switched fully by stage 1
XM7 stage2_p stage1_n tail2 vss sg13_lv_nmos w=16u l=0.13u ng=8 ; pair of XM6
XR4 vdd stage2_n vss rppd w=2u l=7u b=0 ; 930 ohm: the largest swing the pair's headroom allows
XR5 vdd stage2_p vss rppd w=2u l=7u b=0 ; as XR4

* CLK_OUT CHAIN
* Two inverters at a time are AC-coupled, and the first of each pair is biased at its own trip point
* through a feedback resistor. An inverter has a gain of about 1 at 6.25 GHz at ss, so every stage
* before the taper is fan-out 1 and shares one finger width, and so one trip point.
XC1 stage2_n gate1_p cap_cmim w=8u l=8u ; 100 fF: 10 x the inverter's gate
XM8 first_p gate1_p vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; unit inverter, 2 um fingers
XM9 first_p gate1_p vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; unit inverter
XR6 gate1_p first_p vss rppd w=0.5u l=38u b=0 ; 20 k self-bias: 2 ns with XC1
XM10 second_p first_p vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; unit, fan-out 1
XM11 second_p first_p vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; unit
XC2 second_p gate3_p cap_cmim w=8u l=8u ; as XC1
XM12 third_p gate3_p vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; unit
XM13 third_p gate3_p vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; unit
XR7 gate3_p third_p vss rppd w=0.5u l=38u b=0 ; as XR6
XM14 fourth_p third_p vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ; 2 units
XM15 fourth_p third_p vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ; 2 units
XM16 out fourth_p vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10 ; 5 units into 100 fF
XM17 out fourth_p vss vss sg13_lv_nmos w=10u l=0.13u ng=5 ; 5 units

* CLK_OUTB CHAIN
XC3 stage2_p gate1_n cap_cmim w=8u l=8u ; as XC1
XM18 first_n gate1_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; as XM8
XM19 first_n gate1_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; as XM9
XR8 gate1_n first_n vss rppd w=0.5u l=38u b=0 ; as XR6
XM20 second_n first_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; as XM10
XM21 second_n first_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; as XM11
XC4 second_n gate3_n cap_cmim w=8u l=8u ; as XC1
XM22 third_n gate3_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; as XM12
XM23 third_n gate3_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; as XM13
XR9 gate3_n third_n vss rppd w=0.5u l=38u b=0 ; as XR6
XM24 fourth_n third_n vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ; as XM14
XM25 fourth_n third_n vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ; as XM15
XM26 outb fourth_n vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10 ; as XM16
XM27 outb fourth_n vss vss sg13_lv_nmos w=10u l=0.13u ng=5 ; as XM17
.ends out_buf
