.subckt pfd ref fb up upb dn dnb vdd vss

* FLIP-FLOPS
XFU qu qun ref vdd rstb vdd vss sg13g2_dfrbp_1 ; D tied high
XFD qd qdn fb vdd rstb vdd vss sg13g2_dfrbp_1 ; D tied high

* RESET THROUGH AN RC DELAY
XNR rn qu qd vdd vss sg13g2_nand2_1 ; both high: reset
XIR1 rc1 rn vdd vss sg13g2_inv_4 ; drives the resistor; its own resistance is small beside 5 k
XRD rc1 rc2 vss rppd w=1u l=12.57u b=0 ; 3.3 k: with 72 fF the bulk of the pulse, which follows R and C and not the MOS corner
XCD rc2 vss cap_cmim w=6.9u l=6.9u ; 72 fF
XIR2 rstb rc2 vdd vss sg13g2_inv_4 ; threshold at about vdd/2; drives both resets and both output gates

* RISING-EDGE DELAY
XYU1 yu1 qu vdd vss sg13g2_dlygate4sd1_1 ; delays the start of each output pulse, so that the MOS
XYU2 yu2 yu1 vdd vss sg13g2_dlygate4sd1_1 ; share of the width cancels in part against the RC share
XYU3 yu3 yu2 vdd vss sg13g2_inv_1 ; trim of the delay
XYU4 qud yu3 vdd vss sg13g2_inv_1 ; trim of the delay
XYD1 yd1 qd vdd vss sg13g2_dlygate4sd1_1 ; same chain for dn
XYD2 yd2 yd1 vdd vss sg13g2_dlygate4sd1_1 ; delay chain
XYD3 yd3 yd2 vdd vss sg13g2_inv_1 ; delay chain
XYD4 qdd yd3 vdd vss sg13g2_inv_1 ; delay chain

* OUTPUTS
XMUNA nu qud vdd vdd sg13_lv_pmos w=8u l=0.13u ; nand(delayed Q, reset): the pulse ends on the RC delay
XMUNB nu rstb vdd vdd sg13_lv_pmos w=8u l=0.13u ; nand
XMUNC nu qud ux vss sg13_lv_nmos w=8u l=0.13u ; nand
XMUND ux rstb vss vss sg13_lv_nmos w=8u l=0.13u ; nand
XMUIP up nu vdd vdd sg13_lv_pmos w=8u l=0.13u ; true output: one inverter
XMUIN up nu vss vss sg13_lv_nmos w=4u l=0.13u ; true output
XMUTN upb vdd nu vss sg13_lv_nmos w=2u l=0.13u ; complement: a pass gate with the inverter's delay
XMUTP upb vss nu vdd sg13_lv_pmos w=4u l=0.13u ; pass gate
XMUKP1 upb up vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; weak cross-coupled pair pulls the crossings together
XMUKN1 upb up vss vss sg13_lv_nmos w=0.3u l=0.13u ; cross-coupled pair
XMUKP2 up upb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; cross-coupled pair
XMUKN2 up upb vss vss sg13_lv_nmos w=0.3u l=0.13u ; cross-coupled pair
XMDNA nd qdd vdd vdd sg13_lv_pmos w=8u l=0.13u ; nand(delayed Q, reset)
XMDNB nd rstb vdd vdd sg13_lv_pmos w=8u l=0.13u ; nand
XMDNC nd qdd dx vss sg13_lv_nmos w=8u l=0.13u ; nand
XMDND dx rstb vss vss sg13_lv_nmos w=8u l=0.13u ; nand
XMDIP dn nd vdd vdd sg13_lv_pmos w=8u l=0.13u ; true output
XMDIN dn nd vss vss sg13_lv_nmos w=4u l=0.13u ; true output
XMDTN dnb vdd nd vss sg13_lv_nmos w=2u l=0.13u ; pass gate
XMDTP dnb vss nd vdd sg13_lv_pmos w=4u l=0.13u ; pass gate
XMDKP1 dnb dn vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; cross-coupled pair
XMDKN1 dnb dn vss vss sg13_lv_nmos w=0.3u l=0.13u ; cross-coupled pair
XMDKP2 dn dnb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; cross-coupled pair
XMDKN2 dn dnb vss vss sg13_lv_nmos w=0.3u l=0.13u ; cross-coupled pair

.ends pfd
