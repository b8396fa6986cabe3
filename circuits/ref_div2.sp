.subckt ref_div2 ck clk vdd vss
* TOGGLE FLOP: state takes not state
* Latch pair without precharge: clk clocks the logic, so it must not glitch.
XM1 top ck vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; two-high stack
XM2 gate state_n top vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; two-high stack
XM3 gate state_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; unit NMOS
XM4 mid ck vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; two-high stack
XM5 master gate mid vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; two-high stack
XM6 master gate vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; unit NMOS
XM7 slave_gate master vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; unit PMOS
XM8 slave_gate master low vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ; two-high stack
XM9 low ck vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ; two-high stack
XM10 state slave_gate vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; unit PMOS
XM11 state slave_gate clocked vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ; two-high stack
XM12 clocked ck vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ; two-high stack

* OUTPUT
XM13 state_n state vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; feedback and output buffer
XM14 state_n state vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; half of XM13
XM15 clk state_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; clock tree input, about 50 fF, in 80 ps
XM16 clk state_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; half of XM15
.ends ref_div2
