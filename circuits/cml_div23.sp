.subckt cml_div23 ip in op on mip min mop mon pb ib vdd vss scale=1
* CLOCK COUPLING
* The clock devices are the latch tails, biased from ib as mirrors and driven through coupling caps, so
* that only two devices stack under the loads at 1.14 V. scale is 1 in stage 1 and 0.6 in stage 2: widths
* and currents follow it, swings do not.
XC1 clock_high ip cap_cmim w={13u*sqrt(scale)} l={13u*sqrt(scale)} ; 250 fF: 0.85 of the swing reaches 45 fF of gates
XC2 clock_low in cap_cmim w={13u*sqrt(scale)} l={13u*sqrt(scale)} ; 250 fF: 0.8 of the swing reaches 70 fF of gates
XR1 clock_high ib vss rppd w=0.5u l=19u b=0 ; 10 k: bias feed, settles in 2.5 ns with the coupling cap
XR2 clock_low ib vss rppd w=0.5u l=19u b=0 ; 10 k

* MASTER LATCH, TRACKS WHILE IN IS HIGH: master = not op and not (swallow and pb)
XR3 vdd master_p vss rppd w={1u*scale} l=4.4u b=0 ; 1.2 k: loop gain above 1 at ss
XR4 vdd master_n vss rppd w={1u*scale} l=4.4u b=0 ; 1.2 k
XM1 master_p op master_track vss sg13_lv_nmos w={10u*scale} l=0.13u ng=5 ; wider than XM3, so tracking wins at the crossing
XM2 master_n on master_track vss sg13_lv_nmos w={10u*scale} l=0.13u ng=5 ; pair of XM1
XM3 master_p master_n master_hold vss sg13_lv_nmos w={8u*scale} l=0.13u ng=4 ; regeneration pair
XM4 master_n master_p master_hold vss sg13_lv_nmos w={8u*scale} l=0.13u ng=4 ; pair of XM3
XM5 master_track clock_low vss vss sg13_lv_nmos w={8u*scale} l=0.13u ng=4 ; tail: 0.2 mA idle at the ib density, about 4 x at the clock peak
XM6 master_hold clock_high vss vss sg13_lv_nmos w={8u*scale} l=0.13u ng=4 ; tail

* SWALLOW FORCE ON THE MASTER, WHILE IN IS HIGH AND PB IS SET
XM7 master_p swallow_p master_force vss sg13_lv_nmos w={10u*scale} l=0.13u ng=5 ; as XM1
XM8 vdd swallow_n master_force vss sg13_lv_nmos w={10u*scale} l=0.13u ng=5 ; idle side dumps to vdd
XM9 master_force clock_low program vss sg13_lv_nmos w={12u*scale} l=0.13u ng=6 ; 1.5 x XM5: outweighs the master pair
XM10 program pb vss vss sg13_lv_nmos w={24u*scale} l=0.13u ng=8 ; program switch: 25 mV at the force peak

* SLAVE LATCH, TRACKS WHILE IP IS HIGH: op = master
* Twice the master: op drives the next stage's clock through its coupling caps.
XR5 vdd op vss rppd w={2u*scale} l=4.4u b=0 ; 600 ohm: the master's swing at twice its current
XR6 vdd on vss rppd w={2u*scale} l=4.4u b=0 ; 600 ohm
XM11 on master_p slave_track vss sg13_lv_nmos w={20u*scale} l=0.13u ng=10 ; 2 x XM1
XM12 op master_n slave_track vss sg13_lv_nmos w={20u*scale} l=0.13u ng=10 ; pair of XM11
XM13 on op slave_hold vss sg13_lv_nmos w={16u*scale} l=0.13u ng=8 ; 2 x XM3
XM14 op on slave_hold vss sg13_lv_nmos w={16u*scale} l=0.13u ng=8 ; pair of XM13
XM15 slave_track clock_high vss vss sg13_lv_nmos w={16u*scale} l=0.13u ng=8 ; 2 x XM5
XM16 slave_hold clock_low vss vss sg13_lv_nmos w={16u*scale} l=0.13u ng=8 ; tail

* MOD LATCH, TRACKS WHILE IN IS HIGH: mop = mip and op
* At 0.75 x the master its clock-to-output time is half of the previous stage's mod loop.
XR7 vdd mop vss rppd w={0.75u*scale} l=4.4u b=0 ; 1.6 k: the master's swing at 0.75 x its current
XR8 vdd mon vss rppd w={0.75u*scale} l=4.4u b=0 ; 1.6 k
XM17 mon op mod_track vss sg13_lv_nmos w={7.5u*scale} l=0.13u ng=5 ; 0.75 x XM1
XM18 mop on mod_track vss sg13_lv_nmos w={7.5u*scale} l=0.13u ng=5 ; pair of XM17
XM19 mon mop mod_hold vss sg13_lv_nmos w={6u*scale} l=0.13u ng=3 ; 0.75 x XM3
XM20 mop mon mod_hold vss sg13_lv_nmos w={6u*scale} l=0.13u ng=3 ; pair of XM19
XM21 mod_track clock_low vss vss sg13_lv_nmos w={6u*scale} l=0.13u ng=3 ; 0.75 x XM5
XM22 mod_hold clock_high vss vss sg13_lv_nmos w={6u*scale} l=0.13u ng=3 ; tail

* MOD FORCE: MIP LOW HOLDS MOP LOW, WHILE IN IS HIGH
* The force only holds mop low outside the mod window; both of mop's edges come from the pair at full current.
XM23 mop min mod_force vss sg13_lv_nmos w={7.5u*scale} l=0.13u ng=5 ; as XM17
XM24 vdd mip mod_force vss sg13_lv_nmos w={7.5u*scale} l=0.13u ng=5 ; idle side dumps to vdd
XM25 mod_force clock_low vss vss sg13_lv_nmos w={9u*scale} l=0.13u ng=3 ; 1.5 x XM21: outweighs the mod pair

* SWALLOW LATCH, TRACKS WHILE IP IS HIGH: swallow = mop
XR9 vdd swallow_p vss rppd w={0.6u*scale} l=4.4u b=0 ; 2 k: same swing at 0.6 x the master's current
XR10 vdd swallow_n vss rppd w={0.6u*scale} l=4.4u b=0 ; 2 k
XM26 swallow_n mop swallow_track vss sg13_lv_nmos w={6u*scale} l=0.13u ng=3 ; 0.6 x XM1
XM27 swallow_p mon swallow_track vss sg13_lv_nmos w={6u*scale} l=0.13u ng=3 ; pair of XM26
XM28 swallow_n swallow_p swallow_hold vss sg13_lv_nmos w={5u*scale} l=0.13u ng=5 ; 0.6 x XM3
XM29 swallow_p swallow_n swallow_hold vss sg13_lv_nmos w={5u*scale} l=0.13u ng=5 ; pair of XM28
XM30 swallow_track clock_high vss vss sg13_lv_nmos w={5u*scale} l=0.13u ng=5 ; 0.6 x XM5
XM31 swallow_hold clock_low vss vss sg13_lv_nmos w={5u*scale} l=0.13u ng=5 ; tail
.ends cml_div23
