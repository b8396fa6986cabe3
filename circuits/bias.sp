.subckt bias vdd vss en vsel0 vsel1 ib_vco ib_buf ib_div ib_cp vvar1 vvar2 vvar3 vlo vmid vhi vset

* ENABLE
XMENP enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ; logic inverter
XMENN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ; logic inverter
XMOFFP vg en vdd vdd sg13_lv_pmos w=1u l=0.13u ; holds the mirrors off while en is low
XMOFFN x enb vss vss sg13_lv_nmos w=1u l=0.13u ; holds the sinks off while en is low

* REFERENCE CORE
XM1 a1 vg vdd vdd sg13_lv_pmos w=12u l=1u ng=2 ; unit: 10 uA at VSG 0.49 V
XMC1 a vc a1 vdd sg13_lv_pmos w=16u l=0.5u ng=2 ; cascode unit, keeps the unit's drain at 0.12 V
XQ1 a a vss vss npn13G2 Nx=1 ; 1x emitter at about 5 uA
XR2A1 a ta vss rppd w=1u l=210u b=0 ; R2 = 108 k in two halves: Vref/R2 = 10 uA
XR2A2 ta vss vss rppd w=1u l=210u b=0 ; midpoint keeps the amplifier's input near 0.35 V
XM2 b1 vg vdd vdd sg13_lv_pmos w=12u l=1u ng=2 ; unit
XMC2 b vc b1 vdd sg13_lv_pmos w=16u l=0.5u ng=2 ; cascode unit
XR1 b e2 vss rppd w=1u l=62u b=0 ; 16 k: PTAT share, R2/R1 sets the zero slope
XQ2 e2 e2 vss vss npn13G2 Nx=8 ; 8x emitter for ln 8 of delta VBE
XR2B1 b tb vss rppd w=1u l=210u b=0 ; equal to R2A
XR2B2 tb vss vss rppd w=1u l=210u b=0 ; equal to R2A

* ERROR AMPLIFIER
XMT tail vg vdd vdd sg13_lv_pmos w=6u l=1u ; half unit: 5 uA tail that follows the core
XMTS tail enb vdd vdd sg13_lv_pmos w=0.5u l=20u ; start-up: about 0.5 uA whenever enabled
XMIA la ta tail vdd sg13_lv_pmos w=8u l=2u ; PMOS pair works from 0 V input, so no rest at zero current
XMIB x tb tail vdd sg13_lv_pmos w=8u l=2u ; input pair
XML1 la la vss vss sg13_lv_nmos w=1.65u l=2u ; sink's density at half the tail: input offset near zero
XML2 x la vss vss sg13_lv_nmos w=1.65u l=2u ; load
XCX x vss cap_cmim w=52u l=52u ; 4 pF: dominant pole of the core loop

* START-UP
XQ1S qs a vss vss npn13G2 Nx=1 ; copy of the 1x diode's current
XMSD qs qs vdd vdd sg13_lv_pmos w=2u l=1u ; keeps the copy out of saturation
XMSM d qs vdd vdd sg13_lv_pmos w=4u l=1u ; 2x: d rises once the diode carries about 0.5 uA
XMSN d en vss vss sg13_lv_nmos w=0.4u l=40u ; under 1 uA pull-down while enabled, a quarter of the diode copy at ff and -40 C
XMSO d en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; start-up off while disabled
XMSU x d vdd vdd sg13_lv_pmos w=1u l=1u ; lifts the sink gate through 4 pF within 60 ns of the ramp
XMSK x x k vss sg13_lv_nmos w=9u l=2u ; clamp, 1.5 sink widths at the start-up current: x stops 25 mV above its final value at tt, not 70
XMSKS k dn vss vss sg13_lv_nmos w=4u l=0.13u ; switch: the clamp loads x only while the start-up runs
XMSIP dn d vdd vdd sg13_lv_pmos w=1u l=0.13u ; logic inverter
XMSIN dn d vss vss sg13_lv_nmos w=0.5u l=0.13u ; logic inverter
XMSV vc dn vss vss sg13_lv_nmos w=0.5u l=2u ; pulls the cascode gates down until the diodes conduct

* MIRROR GATES AND CASCODE BIAS
XMX xd x vss vss sg13_lv_nmos w=6u l=2u ; sink that sets the mirror gates, 10 uA
XMXC vg tail xd vss sg13_lv_nmos w=6u l=1u ; cascode on the amplifier's tail node, which does not follow the supply
XMD vg vg vdd vdd sg13_lv_pmos w=12u l=1u ng=2 ; unit diode: the gates follow the supply
XMN1 n1 vg vdd vdd sg13_lv_pmos w=6u l=1u ; half unit: 5 uA
XMN1C vn vc n1 vdd sg13_lv_pmos w=8u l=0.5u ; half cascode unit: a current free of the supply
XMND vn vn vss vss sg13_lv_nmos w=6u l=8u ; diode
XMNC vc vn vss vss sg13_lv_nmos w=6u l=8u ; 5 uA copy; long, since VC must follow the supply
XMCD vc vc cs vdd sg13_lv_pmos w=8u l=0.5u ; half cascode unit as diode: VC tracks the cascodes
XCVC vc vdd cap_cmim w=26u l=26u ; 1 pF: cascode gates follow the supply at high frequency
XRCB vdd cs vss rppd w=1u l=93.1u b=0 ; 24 k at 5 uA: 0.12 V headroom that does not follow the corner

* OUTPUT MIRRORS
* ib_vco's mirror has a gate of its own, vgo, low-pass filtered from vg: the core loop's noise on vg (its
* amplifier, R2 and the gate diode, 95 % of the tail's noise up to 3 MHz at tt) would reach the oscillator's
* 3 mA tail 57-fold. The filter is bypassed while the precharge timer runs, so the tail starts with vg.
XMO1 o1 vgo vdd vdd sg13_lv_pmos w=60u l=1u ng=10 ; 5 units: 50 uA
XRFO vg vgo vss rppd w=0.5u l=649.9u b=0 ; 330 k: with 1.5 pF (the capacitor and XMO1's gate) a 310 kHz corner, a decade under the loop's 4 MHz
XCFO vgo vdd cap_cmim w=26u l=26u ; 1 pF to vdd, as the gate's source: vgo follows the supply above the corner; small, since vg charges it at start-up (5 pF delayed the start by 120 ns)
XMBYN vg pre vgo vss sg13_lv_nmos w=2u l=0.13u ; bypass while pre is high: the tail starts with vg, not 0.5 us behind it
XMBYP vg t2 vgo vdd sg13_lv_pmos w=4u l=0.13u ; bypass, pre's complement
XMCO1 ib_vco vc o1 vdd sg13_lv_pmos w=80u l=0.5u ng=10 ; 5 cascode units
XMO2 o2 vg vdd vdd sg13_lv_pmos w=60u l=1u ng=10 ; 5 units
XMCO2 ib_buf vc o2 vdd sg13_lv_pmos w=80u l=0.5u ng=10 ; 5 cascode units
XMO3 o3 vg vdd vdd sg13_lv_pmos w=60u l=1u ng=10 ; 5 units
XMCO3 ib_div vc o3 vdd sg13_lv_pmos w=80u l=0.5u ng=10 ; 5 cascode units
XMO4 o4 vg vdd vdd sg13_lv_pmos w=60u l=1u ng=10 ; 5 units
XMCO4 ib_cp vc o4 vdd sg13_lv_pmos w=80u l=0.5u ng=10 ; 5 cascode units

* LEVELS
XM5 r1 vg vdd vdd sg13_lv_pmos w=12u l=1u ng=2 ; unit into the 0.35 V reference, far from its headroom limit
XMC5 vr vc r1 vdd sg13_lv_pmos w=16u l=0.5u ng=2 ; cascode unit
XRR vr vss vss rppd w=1u l=135.97u b=0 ; 14 x 2.5 k: 0.35 V
XCVR vr vss cap_cmim w=52u l=52u ; 4 pF: 140 ns with 35 k, cuts the core's current ripple above 1.1 MHz
XMLT lt vg vdd vdd sg13_lv_pmos w=6u l=1u ; half unit: 5 uA tail
XMLA ld slo lt vdd sg13_lv_pmos w=8u l=2u ; PMOS pair at 0.35 V input
XMLB g1 vr lt vdd sg13_lv_pmos w=8u l=2u ; input pair
XMLL1 ld ld vss vss sg13_lv_nmos w=1.65u l=2u ; load at 2.5 uA
XMLL2 g1 ld vss vss sg13_lv_nmos w=1.65u l=2u ; load
XMLO top g1 vss vss sg13_lv_nmos w=6.6u l=2u ; output sink, 5 uA at tt; four times the load's width, so it pulls the top down within the loop bandwidth
XMLS s1 vg vdd vdd sg13_lv_pmos w=18u l=0.5u ng=3 ; 25 uA at tt for string and sink; short, so the core's mirror gate carries little more
XMLSC top vc s1 vdd sg13_lv_pmos w=48u l=0.5u ng=6 ; 3 cascode units: a quiet current, so the supply reaches the top only through the loop
XCC top g1 cap_cmim w=18u l=18u ; 0.5 pF Miller compensation: settled fastest of 0.5, 1 and 2 pF
XRS7 top shi vss rppd w=1u l=38.65u m=2 b=0 ; 4 x 1.25 k, 25 mV each at 20 uA
XRS6 shi strim vss rppd w=1u l=38.65u m=2 b=0 ; 4 x 1.25 k
XRS8 strim smid vss rppd w=1u l=48.38u m=2 b=0 ; 5 x 1.25 k: 0.70 V, the trim's high count level
XRS5 smid sv3 vss rppd w=1u l=48.38u m=2 b=0 ; 5 x 1.25 k
XRS4 sv3 slo vss rppd w=1u l=38.65u m=2 b=0 ; 4 x 1.25 k
XRS3 slo sv2 vss rppd w=1u l=38.65u m=2 b=0 ; 4 x 1.25 k
XRS2 sv2 vss vss rppd w=1u l=97.04u m=2 b=0 ; 10 x 1.25 k

* TAP FILTERS
* small: the tap capacitors load the string inside the loop
XRFHI strim vhi vss rppd w=1u l=9.46u b=0 ; 2.5 k: vhi is the trim's high level, 0.70 V, where the local gain stays near the counted slope
XCHI vhi vss cap_cmim w=52u l=52u ; 4 pF: holds the tap against the pump buffer's input when the select switches
XRFMID smid vmid vss rppd w=1u l=9.46u b=0 ; 2.5 k
XCMID vmid vss cap_cmim w=52u l=52u ; 4 pF
XRFLO sv3 vlo vss rppd w=1u l=9.46u b=0 ; 2.5 k: vlo is the trim's low level, 0.45 V, shared with vvar3's tap
XCLO vlo vss cap_cmim w=52u l=52u ; 4 pF

* VARACTOR TAPS
* The tank's common mode (vdd) reaches each tap through the slices' coupling capacitors, about 1.3 pF on
* vvar1 and vvar3 and 0.6 pF on vvar2, so each tap is held by a capacitor some 25 times that.
XRV1 vvar1 vss vss rppd w=10u l=0.5u b=0 ; slice 1 at ground: a short to vss, no filter, no noise
XRFV3 sv3 vvar3 vss rppd w=0.5u l=68.8u b=0 ; 35 k: with 38 pF a 120 kHz corner against the regulator's noise; no DC current
XCV3 vvar3 vss cap_cmim w=70u l=70u m=5 ; 37 pF: the slice's coupling reaches the tap at 0.04
XRFV2 sv2 vvar2 vss rppd w=0.5u l=133.8u b=0 ; 68 k: with XCV2 a 100 kHz corner
XCV2 vvar2 vss cap_cmim w=70u l=70u m=3 ; 22 pF: slice 2 couples 0.75 pF

* TAP PRECHARGE
* A replica follower a tap drives its capacitor at start-up, until the timer below releases it; the
* string's filter then only trims the last millivolts, so the taps settle with the core.
XMR3 r3 vg vdd vdd sg13_lv_pmos w=6u l=1u ; half unit: 5 uA
XMR3C g3 vc r3 vdd sg13_lv_pmos w=8u l=0.5u ; half cascode unit
XMD3 g3 g3 f3 vss sg13_lv_nmos w=8u l=1u ; replica of the follower at a quarter of its current
XRL3 f3 vss vss rppd w=1u l=338.5u b=0 ; 87 k: 0.45 V, trimmed so that the precharge lands within 2 mV of vvar3 at tt
XMF3 vdd g3 p3 vss sg13_lv_nmos w=32u l=1u ng=4 ; follower at 20 uA: 50 ns into 37 pF
XRK3 p3 k3 vss rppd w=1u l=87.4u b=0 ; 22.5 k sink: 20 uA at 0.45 V, tracks the replica's Vref/R current
XMKS3 k3 pre vss vss sg13_lv_nmos w=4u l=0.13u ; sink on only during the precharge
XMS3 p3 pre vvar3 vss sg13_lv_nmos w=4u l=0.13u ; precharge switch
XMR2 r2 vg vdd vdd sg13_lv_pmos w=6u l=1u ; half unit
XMR2C g2 vc r2 vdd sg13_lv_pmos w=8u l=0.5u ; half cascode unit
XMD2 g2 g2 f2 vss sg13_lv_nmos w=8u l=1u ; replica
XRL2 f2 vss vss rppd w=1u l=177.9u b=0 ; 46 k: 0.25 V, trimmed as XRL3
XMF2 vdd g2 p2 vss sg13_lv_nmos w=32u l=1u ng=4 ; follower at 20 uA
XRK2 p2 k2 vss rppd w=1u l=48.6u b=0 ; 12.5 k sink: 20 uA at 0.25 V
XMKS2 k2 pre vss vss sg13_lv_nmos w=4u l=0.13u ; sink switch
XMS2 p2 pre vvar2 vss sg13_lv_nmos w=4u l=0.13u ; precharge switch

* PRECHARGE TIMER
* The timer runs on the core's current, so it starts with the core; it releases 0.66 us (ff) to 1.13 us
* (ss) after the supply ramp starts.
XMTI t vg vdd vdd sg13_lv_pmos w=1u l=4u ; about 0.3 uA
XCT t vss cap_cmim w=15u l=15u ; 0.34 pF
XMTR t enb vss vss sg13_lv_nmos w=0.5u l=0.13u ; cleared while en is low
XMT1P t1 t vdd vdd sg13_lv_pmos w=1u l=0.13u ; logic inverter
XMT1N t1 t vss vss sg13_lv_nmos w=0.5u l=0.13u ; logic inverter
XMT2P t2 t1 vdd vdd sg13_lv_pmos w=1u l=0.13u ; logic inverter
XMT2N t2 t1 vss vss sg13_lv_nmos w=0.5u l=0.13u ; logic inverter
XMT3P pre t2 vdd vdd sg13_lv_pmos w=1u l=0.13u ; logic inverter: pre high until the timer ends
XMT3N pre t2 vss vss sg13_lv_nmos w=0.5u l=0.13u ; logic inverter

* VSET SELECT
XMS0P s0b vsel0 vdd vdd sg13_lv_pmos w=1u l=0.13u ; logic inverter
XMS0N s0b vsel0 vss vss sg13_lv_nmos w=0.5u l=0.13u ; logic inverter
XMS1P s1b vsel1 vdd vdd sg13_lv_pmos w=1u l=0.13u ; logic inverter
XMS1N s1b vsel1 vss vss sg13_lv_nmos w=0.5u l=0.13u ; logic inverter
XMLOPA lon s1b vdd vdd sg13_lv_pmos w=1u l=0.13u ; nand: low for 01
XMLOPB lon vsel0 vdd vdd sg13_lv_pmos w=1u l=0.13u ; nand
XMLONA lon s1b lox vss sg13_lv_nmos w=1u l=0.13u ; nand
XMLONB lox vsel0 vss vss sg13_lv_nmos w=1u l=0.13u ; nand
XMHIPA hin vsel1 vdd vdd sg13_lv_pmos w=1u l=0.13u ; nand: low for 10
XMHIPB hin s0b vdd vdd sg13_lv_pmos w=1u l=0.13u ; nand
XMHINA hin vsel1 hix vss sg13_lv_nmos w=1u l=0.13u ; nand
XMHINB hix s0b vss vss sg13_lv_nmos w=1u l=0.13u ; nand
XMMIPA midn lon vdd vdd sg13_lv_pmos w=1u l=0.13u ; nand: low for 00 and 11
XMMIPB midn hin vdd vdd sg13_lv_pmos w=1u l=0.13u ; nand
XMMINA midn lon mix vss sg13_lv_nmos w=1u l=0.13u ; nand
XMMINB mix hin vss vss sg13_lv_nmos w=1u l=0.13u ; nand
XMLOIP lo lon vdd vdd sg13_lv_pmos w=1u l=0.13u ; logic inverter
XMLOIN lo lon vss vss sg13_lv_nmos w=0.5u l=0.13u ; logic inverter
XMHIIP hi hin vdd vdd sg13_lv_pmos w=1u l=0.13u ; logic inverter
XMHIIN hi hin vss vss sg13_lv_nmos w=0.5u l=0.13u ; logic inverter
XMMIIP mid midn vdd vdd sg13_lv_pmos w=1u l=0.13u ; logic inverter
XMMIIN mid midn vss vss sg13_lv_nmos w=0.5u l=0.13u ; logic inverter
XMTLON vlo lo vset vss sg13_lv_nmos w=2u l=0.13u ; transmission gate into a gate load
XMTLOP vlo lon vset vdd sg13_lv_pmos w=4u l=0.13u ; transmission gate
XMTMIN vmid mid vset vss sg13_lv_nmos w=2u l=0.13u ; transmission gate
XMTMIP vmid midn vset vdd sg13_lv_pmos w=4u l=0.13u ; transmission gate
XMTHIN vhi hi vset vss sg13_lv_nmos w=2u l=0.13u ; transmission gate
XMTHIP vhi hin vset vdd sg13_lv_pmos w=4u l=0.13u ; transmission gate

.ends bias
