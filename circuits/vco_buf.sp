.subckt vco_buf ip in op on ib vdd vss
* INPUT COUPLING
* The gates sit at the outputs' common mode, 0.25 V below the tank: the tail keeps 0.3 V while the
* pair switches, which a bias at the ib port (one VGS) cannot give.
XC1 ip gate_p cap_cmim w=8u l=8u ; 100 fF: about 4 x the pair's gate, 0.8 of the tank swing
XC2 in gate_n cap_cmim w=8u l=8u ; as XC1
XR1 gate_p common_mode vss rppd w=0.5u l=38u ; 20 k: 7 ns with XC1, far below the carrier
XR2 gate_n common_mode vss rppd w=0.5u l=38u ; as XR1
XR3 op common_mode vss rppd w=0.5u l=38u ; 20 k: the outputs' midpoint, no differential load
XR4 on common_mode vss rppd w=0.5u l=38u ; as XR3

* PAIR
XM1 on gate_p common vss sg13_lv_nmos w=24u l=0.13u ng=12 ; 2 mA switches fully at 0.25 V differential
XM2 op gate_n common vss sg13_lv_nmos w=24u l=0.13u ng=12 ; pair of XM1
XR5 vdd on vss rppd w=2u l=2.05u ; 300 ohm: 0.95 mA average gives vdd - 0.28 V, 0.25 V a side at 6.5 GHz
XR6 vdd op vss rppd w=2u l=2.05u ; as XR5

* TAIL
XM3 ib ib vss vss sg13_lv_nmos w=6u l=0.5u ng=3 ; reference diode, 50 uA in 3 units
XM4 common ib vss vss sg13_lv_nmos w=252u l=0.5u ng=126 ; 42 x the diode: 2 mA, the 5 % extra pays for its lower VDS
.ends vco_buf
