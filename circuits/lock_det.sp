.subckt lock_det up dn pherr vdd vss

* Each side asks: did my pulse rise before the other's, delayed by the threshold? A cross-coupled NAND pair
* (an arbiter) takes whichever request comes first and holds it while both are high, and an SR latch keeps
* its answer until the next cycle. Nothing samples against a flip-flop's setup, so the decision carries no
* memory of the last one, and the arbiter needs the pulses only to outlast the threshold delay (W > D).

* REQUESTS: each pulse straight (two inverters) and delayed (the same two with an RC stage between them)
XUS1 us1 up vdd vss sg13g2_inv_2 ; straight copy of up: the same two cells as the delayed one, so their delays cancel
XUS2 ups us1 vdd vss sg13g2_inv_2 ; straight copy of up
XUD1 ud1 up vdd vss sg13g2_inv_2 ; delayed copy of up: drives the RC
XRU ud1 ud2 vss rppd w=1u l=22u b=0 ; 5.8 k, the threshold: 55-90 ps over the corners and crossings with the gate below
XCU ud2 vss vss vss sg13_lv_nmos w=2.2u l=0.8u ; 22 fF gate, in inversion over the falling edge that matters: moves a few percent with the MOS corner
XUD2 upd ud2 vdd vss sg13g2_inv_2 ; delayed copy of up
XDS1 ds1 dn vdd vss sg13g2_inv_2 ; the same for dn
XDS2 dns ds1 vdd vss sg13g2_inv_2 ; straight copy of dn
XDD1 dd1 dn vdd vss sg13g2_inv_2 ; delayed copy of dn
XRD dd1 dd2 vss rppd w=1u l=22u b=0 ; threshold
XCD dd2 vss vss vss sg13_lv_nmos w=2.2u l=0.8u ; threshold
XDD2 dnd dd2 vdd vss sg13g2_inv_2 ; delayed copy of dn

* ARBITERS: ga1 falls when up comes first, ga2 when dn's delayed copy does (up late); likewise for side b
XGA1 ga1 ups ga2 vdd vss sg13g2_nand2_1 ; up's request
XGA2 ga2 dnd ga1 vdd vss sg13g2_nand2_1 ; delayed dn's request
XGB1 gb1 dns gb2 vdd vss sg13g2_nand2_1 ; dn's request
XGB2 gb2 upd gb1 vdd vss sg13g2_nand2_1 ; delayed up's request

* ANSWERS, held for the cycle: qa = 1 when up was in time, qb = 1 when dn was
XLA1 qa ga1 la vdd vss sg13g2_nand2_1 ; set by ga1
XLA2 la ga2 qa vdd vss sg13g2_nand2_1 ; la = 1: up came later than dn by more than the threshold
XLB1 qb gb1 lb vdd vss sg13g2_nand2_1 ; set by gb1
XLB2 lb gb2 qb vdd vss sg13g2_nand2_1 ; lb = 1: dn came later than up by more than the threshold
XNP pherr la lb vdd vss sg13g2_or2_1 ; 1 when either side was late

* ESTIMATED WIRE LOADS: 2 fF for a net between neighbouring cells
Cw1 us1 vss 2f
Cw2 ups vss 2f
Cw3 ud1 vss 2f
Cw4 upd vss 2f
Cw5 ds1 vss 2f
Cw6 dns vss 2f
Cw7 dd1 vss 2f
Cw8 dnd vss 2f
Cw9 ga1 vss 2f
Cw10 ga2 vss 2f
Cw11 gb1 vss 2f
Cw12 gb2 vss 2f
Cw13 qa vss 2f
Cw14 la vss 2f
Cw15 qb vss 2f
Cw16 lb vss 2f

.ends lock_det
