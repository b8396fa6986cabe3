.subckt fb_retime ckp ckn d q qb ib vdd vss
* CLOCK COUPLING
* As in cml_div23, the clock devices are the latch tails, biased from ib and driven through coupling caps,
* so that only two devices stack under the loads at 1.14 V. Their gates load stage 2's outputs, which close
* both mod loops, so the flop runs at a quarter of stage 1's widths.
XC1 clock_high ckp cap_cmim w=4.5u l=4.5u ; 30 fF: 0.75 of the swing reaches 10 fF of tail gates
XC2 clock_low ckn cap_cmim w=4.5u l=4.5u ; 30 fF
XR1 clock_high ib vss rhigh w=0.5u l=30u b=0 ; 88 k: 3.5 ns with the coupling cap against clock3's longest phase of 1 ns
XR2 clock_low ib vss rhigh w=0.5u l=30u b=0 ; 88 k

* DATA
* d is stage 3's mod node, which closes the stage 2/3 mod loop: one small inverter loads it, as the fb
* buffer did before the retimer.
XM1 data_n d vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; light load on the mod node
XM2 data_n d vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; half of XM1
XM3 data data_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; one 2.5 um gate
XM4 data data_n vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; half of XM3

* MASTER LATCH, TRACKS WHILE CKP IS HIGH: master = d
* d changes a mod-latch delay after ckp falls and has settled well before the next fall, when the master
* holds it.
XR3 vdd master_n vss rppd w=0.5u l=8.8u b=0 ; 4.8 k: stage 1's master swing at a quarter of its current
XR4 vdd master_p vss rppd w=0.5u l=8.8u b=0 ; 4.8 k
XM5 master_n data master_track vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ; rail-to-rail gates switch the pair fully
XM6 master_p data_n master_track vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ; pair of XM5
XM7 master_n master_p master_hold vss sg13_lv_nmos w=2u l=0.13u ng=1 ; regeneration pair
XM8 master_p master_n master_hold vss sg13_lv_nmos w=2u l=0.13u ng=1 ; pair of XM7
XM9 master_track clock_high vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; tail at the chain's ib density
XM10 master_hold clock_low vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; tail

* SLAVE LATCH, TRACKS WHILE CKP IS LOW: q = master
* q's edge follows ckp's fall by one CML latch delay. Its move with vdd is small and of the opposite sign
* to the converter's.
XR5 vdd qb vss rppd w=0.6u l=8.8u b=0 ; 4 k: the master's swing at 1.2 x its current
XR6 vdd q vss rppd w=0.6u l=8.8u b=0 ; 4 k
XM11 qb master_p slave_track vss sg13_lv_nmos w=3u l=0.13u ng=1 ; 1.2 x XM5: drives the converter's 6 um gates
XM12 q master_n slave_track vss sg13_lv_nmos w=3u l=0.13u ng=1 ; pair of XM11
XM13 qb q slave_hold vss sg13_lv_nmos w=2.4u l=0.13u ng=1 ; regeneration pair
XM14 q qb slave_hold vss sg13_lv_nmos w=2.4u l=0.13u ng=1 ; pair of XM13
XM15 slave_track clock_low vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 ; tail
XM16 slave_hold clock_high vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 ; tail
.ends fb_retime
