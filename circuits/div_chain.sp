.subckt div_chain ip in p0 p1 p2 p3 fb ib vdd vss
* BIAS
XM1 ib ib vss vss sg13_lv_nmos w=1.4u l=0.13u ng=1 ; 32 uA/um from the bias block's 45.5 uA at ss: at 23 uA/um stage 2 stops on vco_buf's 0.12 V a side
XC1 ib vss cap_cmim w=14u l=14u ; 300 fF: holds the line against the tails' clock kick

* CML STAGES
X1 ip in clock2_p clock2_n mod2_p mod2_n mod1_p mod1_n p0 ib vdd vss cml_div23 scale=1
X2 clock2_p clock2_n clock3_p clock3_n mod3_p mod3_n mod2_p mod2_n p1 ib vdd vss cml_div23 scale=0.6
Cwire_clock2_p clock2_p vss 5f ; estimated wire load
Cwire_clock2_n clock2_n vss 5f ; estimated wire load
Cwire_mod2_p mod2_p vss 5f ; estimated wire load
Cwire_mod2_n mod2_n vss 5f ; estimated wire load

* CONVERSION
X3 clock3_p clock3_n clock3 clock3_n_cmos vdd vss cml2cmos
X4 mod3 mod3_p mod3_n vdd vss cmos2cml
Cwire_clock3 clock3 vss 5f ; estimated wire load
Cwire_mod3_p mod3_p vss 10f ; estimated wire load
Cwire_mod3_n mod3_n vss 10f ; estimated wire load

* TSPC STAGES
X5 clock3 mod4 mod3 clock4 p2 vdd vss tspc_div23
X6 clock4 vdd mod4 clock5 p3 vdd vss tspc_div23
Cwire_clock4 clock4 vss 5f ; estimated wire load

* FB RETIMER
* fb is stage 3's mod output taken again on the next fall of stage 2's CML clock, so that only that CML
* edge, one CML latch and the converter set its delay against vdd. The mod output changes a mod-latch
* delay after one fall and is held by the retimer at the next.
X7 clock3_p clock3_n mod3 retimed_p retimed_n ib vdd vss fb_retime
X8 retimed_p retimed_n fb fb_b vdd vss cml2cmos
Cwire_retimed_p retimed_p vss 5f ; estimated wire load
Cwire_retimed_n retimed_n vss 5f ; estimated wire load
.ends div_chain
