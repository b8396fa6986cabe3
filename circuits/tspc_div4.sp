.subckt tspc_div4 ck fb4 q0 q1 vdd vss
* FIRST FLOP: q0 takes not q1
* Latch pairs without precharge, so that q0 and q1 never glitch into the logic's synchronisers.
XM1 first_top ck vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; two-high stack
XM2 first_gate q1_n first_top vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; two-high stack
XM3 first_gate q1_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; unit NMOS
XM4 first_mid ck vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; two-high stack
XM5 first_master first_gate first_mid vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; two-high stack
XM6 first_master first_gate vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; unit NMOS
XM7 first_slave_gate first_master vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; unit PMOS
XM8 first_slave_gate first_master first_low vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ; two-high stack
XM9 first_low ck vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ; two-high stack
XM10 first_state first_slave_gate vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; unit PMOS
XM11 first_state first_slave_gate first_clocked vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ; two-high stack
XM12 first_clocked ck vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ; two-high stack

* SECOND FLOP: q1 takes q0
XM13 second_top ck vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; two-high stack
XM14 second_gate first_state second_top vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; two-high stack
XM15 second_gate first_state vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; unit NMOS
XM16 second_mid ck vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; two-high stack
XM17 second_master second_gate second_mid vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; two-high stack
XM18 second_master second_gate vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; unit NMOS
XM19 second_slave_gate second_master vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; unit PMOS
XM20 second_slave_gate second_master second_low vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ; two-high stack
XM21 second_low ck vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ; two-high stack
XM22 second_state second_slave_gate vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; unit PMOS
XM23 second_state second_slave_gate second_clocked vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ; two-high stack
XM24 second_clocked ck vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ; two-high stack

* OUTPUT BUFFERS
XM25 q1_n second_state vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; feeds the first flop and two buffers
XM26 q1_n second_state vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; half of XM25
XM27 q1 q1_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; 20 fF of synchroniser and wire in 60 ps
XM28 q1 q1_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; half of XM27
XM29 fb4 q1_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; as XM27: fb4 is q1 on its own wire
XM30 fb4 q1_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; half of XM29
XM31 q0_n first_state vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; as XM25
XM32 q0_n first_state vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; half of XM31
XM33 q0 q0_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; as XM27
XM34 q0 q0_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; half of XM33
.ends tspc_div4
