.subckt tspc_div23 ck mi mo o pb vdd vss
* NEXT LATCH, TRANSPARENT WHILE CK IS LOW: next_n = o or (swallow and pb)
XM1 next_top ck vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ; clock at the top of a three-high stack, small for the clock's load
XM2 next_mid o next_top vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 ; three-high stack: 3 x the unit 0.8 um
XM3 next_gate swallow next_mid vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 ; as XM2
XM4 next_gate pb next_mid vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 ; as XM2
XM5 next_gate o vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ; unit NMOS
XM6 next_gate swallow next_low vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ; two-high stack
XM7 next_low pb vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ; two-high stack
XM8 next_clocked ck vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; two-high stack, small for the clock's load
XM9 next_n next_gate next_clocked vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; as XM8
XM10 next_n next_gate vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ; unit NMOS

* STATE LATCH, TRANSPARENT WHILE CK IS HIGH: state_n = next_n, o = not state_n
XM11 state_gate next_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; unclocked pull-up
XM12 state_gate next_n state_low vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ; two-high stack
XM13 state_low ck vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ; two-high stack
XM14 state_n state_gate vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; unclocked pull-up
XM15 state_n state_gate state_clocked vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ; two-high stack
XM16 state_clocked ck vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ; two-high stack
XM17 o state_n vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=2 ; drives the next cell's clock, about 20 fF
XM18 o state_n vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ; half of XM17

* MOD LATCH, TRANSPARENT WHILE CK IS LOW: mo = mi and o
XM19 mod_top ck vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 ; two-high stack into 15 fF: the mod line's fall waits on it
XM20 mod_gate mi mod_top vdd sg13_lv_pmos w=6u l=0.13u ng=3 ; as XM19
XM21 mod_gate o mod_top vdd sg13_lv_pmos w=6u l=0.13u ng=3 ; as XM19
XM22 mod_gate mi mod_low vss sg13_lv_nmos w=2.4u l=0.13u ng=2 ; two-high stack into the 12 fF of XM25 and XM26
XM23 mod_low o vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2 ; as XM22
XM24 mo_clocked ck vdd vdd sg13_lv_pmos w=5u l=0.13u ng=3 ; two-high stack into 20 fF: the mod loop's rising edge
XM25 mo mod_gate mo_clocked vdd sg13_lv_pmos w=5u l=0.13u ng=3 ; as XM24
XM26 mo mod_gate vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ; unclocked pull-down, 15 fF in 25 ps

* SWALLOW LATCH, TRANSPARENT WHILE CK IS HIGH: swallow = mo
XM27 swallow_gate mo vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; unclocked pull-up
XM28 swallow_gate mo swallow_low vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ; two-high stack
XM29 swallow_low ck vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ; two-high stack
XM30 swallow swallow_gate vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; unclocked pull-up
XM31 swallow swallow_gate swallow_clocked vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ; two-high stack
XM32 swallow_clocked ck vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ; two-high stack
.ends tspc_div23
