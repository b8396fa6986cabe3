* written by hand in the form of Magic's netlist of vco_core, for tests/test_vco_range.py
.subckt vco_core p n vtune b0 vss
X0 p n tail vss sg13_lv_nmos ad=0.38p as=0.68p l=0.2u pd=2.38u pre_layout=0 ps=4.68u rfmode=1 w=2u
X1 p n tail vss sg13_lv_nmos ad=0.38p as=0.38p l=0.2u pd=2.38u pre_layout=0 ps=2.38u rfmode=1 w=2u
X2 n p tail vss sg13_lv_nmos ad=0.38p as=0.68p l=0.2u pd=2.38u pre_layout=0 ps=4.68u rfmode=1 w=2u
X3 bank_p b0 bank_n vss sg13_lv_nmos ad=0.38p as=0.38p l=0.13u pd=2.38u pre_layout=0 ps=2.38u w=2u
X4 bank_p b0 bank_n vss sg13_lv_nmos ad=0.38p as=0.38p l=0.13u pd=2.38u pre_layout=0 ps=2.38u w=2u
X5 bank_p b0 bank_n vss sg13_lv_nmos ad=0.38p as=0.38p l=0.13u pd=2.38u pre_layout=0 ps=2.38u w=2u
X6 var_p vtune var_p vss sg13_lv_nmos ad=0.19p as=0 l=0.26u pd=1.38u pre_layout=0 ps=0 rfmode=1 w=1u
X7 tail tail vss vss sg13_lv_nmos ad=0.19p as=0.19p l=1u pd=1.38u pre_layout=0 ps=1.38u w=1u
X8 p bank_p cap_cmim l=5.05u w=5.05u
Cw0 p n 1.2e-14
Cw1 p vss 4e-14
Cw2 n vss 2e-14
Cw3 p bank_p 4e-15
.ends vco_core
