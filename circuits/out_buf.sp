.subckt out_buf ip in out outb vdd vss
* TAIL REFERENCE
* The ports leave no room for a bias input. The current is one VGS over XR1, so it rises where the slow
* corner and the cold raise the threshold, which is where the inverters need the largest swing. XC1 is the
* loop's dominant pole: with 0.15 pF the reference rings.
XM1 bias_p bias_p vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 ; mirror diode of the reference loop
XM2 sense bias_p vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 ; copies it into XR1
XM3 control bias_p vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 ; loads the error stage
XR1 sense vss vss rppd w=0.5u l=16.5u b=0 ; 9 k: 49-55 uA at the corners, 43-63 uA at the crossings
XM4 control sense vss vss sg13_lv_nmos w=8u l=1u ng=4 ; error stage: holds one VGS across XR1
XM5 bias_p control vss vss sg13_lv_nmos w=2u l=1u ng=1 ; closes the loop onto the diode
XR2 vdd control vss rppd w=0.5u l=183u b=0 ; 100 k start-up
XC1 control vss cap_cmim w=32u l=32u ; 1.5 pF
XM6 reference bias_p vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 ; the tails' copy of the reference
XM7 reference reference vss vss sg13_lv_nmos w=4u l=0.26u ng=2 ; tail diode, two 2 um units

* TUNED CML STAGES
* The outputs swing about the coils' centre taps, so the pairs keep their headroom at 1.14 V. The stages
* are stagger-tuned, stage 1 near 6.2 GHz and stage 2 near 6.7 GHz, which holds the small-signal gain at
* 5.5-6.7 from 6.0 to 6.5 GHz at ss; tuned alike they load each other through the pairs' Cgd.
XM8 tail1 reference vss vss sg13_lv_nmos w=56u l=0.26u ng=28 ; 14 x the diode: 0.7 mA
XM9 stage1_n ip tail1 vss sg13_lv_nmos w=16u l=0.13u ng=8 ; small, vco_buf also drives the divider
XM10 stage1_p in tail1 vss sg13_lv_nmos w=16u l=0.13u ng=8 ; pair of XM9
Xcoil1 stage1_n stage1_p tap1 out_buf_coil
XR3 tap1 vdd vss rppd w=4u l=0.8u b=0 ; 70 ohm, see XR5
XR4 stage1_n stage1_p vss rppd w=1u l=15.4u b=0 ; 4 k across: Q about 5
XC2 stage1_n stage1_p cap_cmim w=4u l=4u ; with stage 2's gates

XM11 tail2 reference vss vss sg13_lv_nmos w=132u l=0.26u ng=66 ; 33 x the diode: 1.65 mA
XM12 stage_p stage1_n tail2 vss sg13_lv_nmos w=24u l=0.13u ng=12 ; driven hard by stage 1's 0.9 V swing
XM13 stage_n stage1_p tail2 vss sg13_lv_nmos w=24u l=0.13u ng=12 ; pair of XM12
Xcoil2 stage_n stage_p tap2 out_buf_coil
* Keep the centre-tap resistors. Without them both stages oscillate in common mode near 8.9 GHz at ss and
* -40 C (tail capacitance under an inductive gate); the differential signal does not see them.
XR5 tap2 vdd vss rppd w=4u l=0.8u b=0 ; 70 ohm
XR6 stage_n stage_p vss rppd w=1u l=23u b=0 ; 6 k across: 0.85-0.95 V pp a side at ss
XC3 stage_n stage_p cap_cmim w=4.5u l=4.5u

* CLK_OUT CHAIN
* The first inverter and the driver are AC-coupled and held at their own trip points, so the duty cycle
* does not depend on the balance of the DC-coupled stage between them.
XC4 stage_n gate_p cap_cmim w=14u l=14u ; 290 fF: 0.9 of the swing reaches the gate
XM14 first_p gate_p vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8 ; its gate tunes coil 2
XM15 first_p gate_p vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ; half the pmos width: trip point near mid-supply
XR7 gate_p first_p vss rppd w=0.5u l=38u b=0 ; 20 k self-bias
XM16 second_p first_p vdd vdd sg13_lv_pmos w=22u l=0.13u ng=11 ; predriver, 1.4 x the first inverter
XM17 second_p first_p vss vss sg13_lv_nmos w=11u l=0.13u ng=6 ; as XM16, half width
XC5 second_p drive_p cap_cmim w=18u l=18u ; 490 fF against the driver's 80 fF
XM18 out drive_p vdd vdd sg13_lv_pmos w=34u l=0.13u ng=17 ; 100 fF at 6.25 GHz at ss
XM19 out drive_p vss vss sg13_lv_nmos w=17u l=0.13u ng=8 ; as XM18, half width
XR8 drive_p out vss rppd w=0.5u l=38u b=0 ; 20 k self-bias: 10 ns with XC5

* CLK_OUTB CHAIN
XC6 stage_p gate_n cap_cmim w=14u l=14u ; as XC4
XM20 first_n gate_n vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8 ; as XM14
XM21 first_n gate_n vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ; as XM15
XR9 gate_n first_n vss rppd w=0.5u l=38u b=0 ; as XR7
XM22 second_n first_n vdd vdd sg13_lv_pmos w=22u l=0.13u ng=11 ; as XM16
XM23 second_n first_n vss vss sg13_lv_nmos w=11u l=0.13u ng=6 ; as XM17
XC7 second_n drive_n cap_cmim w=18u l=18u ; as XC5
XM24 outb drive_n vdd vdd sg13_lv_pmos w=34u l=0.13u ng=17 ; as XM18
XM25 outb drive_n vss vss sg13_lv_nmos w=17u l=0.13u ng=8 ; as XM19
XR10 drive_n outb vss rppd w=0.5u l=38u b=0 ; as XR8
.ends out_buf

.subckt out_buf_coil p n ct
* A hand model, as for the tank's coil: a centre-tapped spiral of 8 nH, about 220 um across on the top
* metal, Q of 8 at 6.2 GHz. Two are placed in out_buf. The halves are left uncoupled for the reason given
* in coil.sp, so the common-mode inductance is the differential one.
L1 p x 4n
L2 y n 4n
R1 x ct 19.5 ; 2 pi 6.2 GHz 4 nH / 8
R2 ct y 19.5
C1 p 0 35f ; winding to substrate
C2 n 0 35f
.ends out_buf_coil
