.subckt pfd ref fb up upb dn dnb vdd vss

* FLIP-FLOPS
XFU qu qun ref vdd rstb vdd vss sg13g2_dfrbp_1 ; D tied high
XFD qd qdn fb vdd rstb vdd vss sg13g2_dfrbp_1 ; D tied high

* RESET
* The pulse is the RC delay plus a few gates; the gates before and after the RC are the same kinds as
* the output delay below, so the MOS corner mostly cancels in the width.
XZU zu qu vdd vss sg13g2_inv_1 ; each Q sees two inverters, whatever the other side does
XZD zd qd vdd vss sg13g2_inv_1 ; the gate that combines them is behind these, so its Miller load stays off Q
XNR ra zu zd vdd vss sg13g2_nor2_1 ; both Q high: reset
XIRA rb ra vdd vss sg13g2_inv_1 ; buffers up to the resistor's driver
XIR1 rc1 rb vdd vss sg13g2_inv_4 ; drives the resistor, whose far end it sees through the capacitor
XRD rc1 rc2 vss rppd w=1u l=15.4u b=0 ; 4.05 k with 72 fF: most of the pulse
XCD rc2 vss cap_cmim w=6.9u l=6.9u ; 72 fF
XIR2 rs1 rc2 vdd vss sg13g2_inv_1 ; light load on the slow RC node
XIR3 rs2 rs1 vdd vss sg13g2_inv_2 ; sharpens the edge
XIR4 rstb rs2 vdd vss sg13g2_inv_4 ; fast edge into both resets and both output gates

* OUTPUT DELAY
* Each Q drives an inverter of its own, so that the reset gate's load does not set the delay. The
* delay is as long as the MOS share of the reset path, so that the width follows the RC.
XYU0 yq qu vdd vss sg13g2_inv_1 ; isolates Q
XYU1 yu1 yq vdd vss sg13g2_dlygate4sd1_1 ; delay
XYU2 yu2 yu1 vdd vss sg13g2_dlygate4sd1_1 ; delay
XYU3 yu3 yu2 vdd vss sg13g2_dlygate4sd1_1 ; delay
XYU4 qud yu3 vdd vss sg13g2_inv_1 ; delay
XYD0 yr qd vdd vss sg13g2_inv_1 ; same chain for dn
XYD1 yd1 yr vdd vss sg13g2_dlygate4sd1_1 ; delay
XYD2 yd2 yd1 vdd vss sg13g2_dlygate4sd1_1 ; delay
XYD3 yd3 yd2 vdd vss sg13g2_dlygate4sd1_1 ; delay
XYD4 qdd yd3 vdd vss sg13g2_inv_1 ; delay

* OUTPUTS
XMUNA nu qud vdd vdd sg13_lv_pmos w=4u l=0.13u ; nand(delayed Q, reset): the pulse ends on rstb
XMUNB nu rstb vdd vdd sg13_lv_pmos w=4u l=0.13u ; nand
XMUNC nu qud ux vss sg13_lv_nmos w=4u l=0.13u ; nand: qud nearest the output, so that its edge kicks nu and not rstb
XMUND ux rstb vss vss sg13_lv_nmos w=4u l=0.13u ; nand
XMUIP up nu vdd vdd sg13_lv_pmos w=8u l=0.13u ; true output
XMUIN up nu vss vss sg13_lv_nmos w=4u l=0.13u ; true output
XMUBP upb up vdd vdd sg13_lv_pmos w=1u l=0.13u ; complement, lightly loaded; the pump takes up only
XMUBN upb up vss vss sg13_lv_nmos w=0.5u l=0.13u ; complement
XMDNA nd qdd vdd vdd sg13_lv_pmos w=4u l=0.13u ; nand(delayed Q, reset)
XMDNB nd rstb vdd vdd sg13_lv_pmos w=4u l=0.13u ; nand
XMDNC nd qdd dx vss sg13_lv_nmos w=4u l=0.13u ; nand
XMDND dx rstb vss vss sg13_lv_nmos w=4u l=0.13u ; nand
XMDIP dn nd vdd vdd sg13_lv_pmos w=8u l=0.13u ; true output
XMDIN dn nd vss vss sg13_lv_nmos w=4u l=0.13u ; true output
XMDBP dnb dn vdd vdd sg13_lv_pmos w=1u l=0.13u ; complement
XMDBN dnb dn vss vss sg13_lv_nmos w=0.5u l=0.13u ; complement

.ends pfd
