.subckt out_buf ip in out outb vdd vss
* INPUT COUPLING
XC1 ip gate_p cap_cmim w=10u l=10u ; 150 fF: 8 x the first inverter's gate
XC2 in gate_n cap_cmim w=10u l=10u ; as XC1

* SELF-BIASED FIRST STAGE
XM1 first_p gate_p vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ; 2 x the NMOS: trip point near mid-supply
XM2 first_p gate_p vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ; gain near 1.5 at 6.25 GHz into the second stage
XR1 gate_p first_p vss rppd w=0.5u l=38u ; 20 k: holds the gate at the trip point, 3 ns with XC1
XM3 first_n gate_n vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ; as XM1
XM4 first_n gate_n vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ; as XM2
XR2 gate_n first_n vss rppd w=0.5u l=38u ; as XR1

* SECOND STAGE
XM5 second_p first_p vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 ; fan-out 0.75: gain before the edges sharpen
XM6 second_p first_p vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ; fan-out 0.75
XM7 second_n first_n vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 ; as XM5
XM8 second_n first_n vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ; as XM6

* THIRD STAGE
XM9 third_p second_p vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6 ; fan-out 2
XM10 third_p second_p vss vss sg13_lv_nmos w=6u l=0.13u ng=3 ; fan-out 2
XM11 third_n second_n vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6 ; as XM9
XM12 third_n second_n vss vss sg13_lv_nmos w=6u l=0.13u ng=3 ; as XM10

* OUTPUT STAGE
XM13 out third_p vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12 ; 100 fF load: 15 ps edges at tt
XM14 out third_p vss vss sg13_lv_nmos w=12u l=0.13u ng=6 ; 100 fF load
XM15 outb third_n vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12 ; as XM13
XM16 outb third_n vss vss sg13_lv_nmos w=12u l=0.13u ng=6 ; as XM14
.ends out_buf
