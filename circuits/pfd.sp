.subckt pfd ref fb up upb dn dnb vdd vss

* Width at zero error = (reset path) - (output delay). The output delay is a copy of the reset path, cell
* for cell and load for load, without its first inverter and its RC stage, so the width is the RC stage's
* share and one inverter, and the other cells' own delays, layout wiring included, cancel.

* FLIP-FLOPS
XFU qu qun ref vdd rstb vdd vss sg13g2_dfrbp_1 ; D tied high
XFD qd qdn fb vdd rstb vdd vss sg13g2_dfrbp_1 ; D tied high

* RESET
XZU zu qu vdd vss sg13g2_inv_1 ; each Q sees this and its copy's NOR, whatever the other side does
XZD zd qd vdd vss sg13g2_inv_1 ; the gate that combines them is behind these, so its Miller load stays off Q
XNR ra zu zd vdd vss sg13g2_nor2_1 ; both Q high: reset
XIRA rb ra vdd vss sg13g2_inv_1 ; buffers up to the resistor's driver
XIR1 rc1 rb vdd vss sg13g2_inv_4 ; drives the resistor, whose far end it sees through the capacitor
XRD rc1 rc2 vss rppd w=1u l=15.4u b=0 ; 4.05 k: the width
XCD vdd rc2 vdd vdd sg13_lv_pmos w=1.2u l=1u ; 15 fF gate capacitance, in inversion over the rising edge: follows the MOS corner a few percent, where a MIM adds its own +-10 % to rppd's
XIR2 rs1 rc2 vdd vss sg13g2_inv_1 ; light load on the slow RC node
XIR3 rs2 rs1 vdd vss sg13g2_inv_2 ; sharpens the edge
XIR4 rstb rs2 vdd vss sg13g2_inv_4 ; fast edge into both resets and both output gates

* OUTPUT DELAY: the reset path's cells after XZU, without the RC stage, one copy a side (six stages, so qud
* has Q's sense where rstb, after seven, has the opposite)
XYU1 yu1 qu vss vdd vss sg13g2_nor2_1 ; copy of XNR, on Q
XYU2 yu2 yu1 vdd vss sg13g2_inv_1 ; copy of XIRA
XYU3 yu3 yu2 vdd vss sg13g2_inv_4 ; copy of XIR1
XYU4 yu4 yu3 vdd vss sg13g2_inv_1 ; copy of XIR2
XYU5 yu5 yu4 vdd vss sg13g2_inv_2 ; copy of XIR3
XYU6 qud yu5 vdd vss sg13g2_inv_4 ; copy of XIR4
XMLU1 vss qud vss vss sg13_lv_nmos w=6u l=0.13u ; rstb's other load, the flip-flops' resets and the other NAND
XMLU2 vdd qud vdd vdd sg13_lv_pmos w=6u l=0.13u ; so that the copy's last edge is as slow as rstb's
XYD1 yd1 qd vss vdd vss sg13g2_nor2_1 ; same copy for dn
XYD2 yd2 yd1 vdd vss sg13g2_inv_1 ; copy of XIRA
XYD3 yd3 yd2 vdd vss sg13g2_inv_4 ; copy of XIR1
XYD4 yd4 yd3 vdd vss sg13g2_inv_1 ; copy of XIR2
XYD5 yd5 yd4 vdd vss sg13g2_inv_2 ; copy of XIR3
XYD6 qdd yd5 vdd vss sg13g2_inv_4 ; copy of XIR4
XMLD1 vss qdd vss vss sg13_lv_nmos w=6u l=0.13u ; rstb's other load
XMLD2 vdd qdd vdd vdd sg13_lv_pmos w=6u l=0.13u ; rstb's other load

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

* ESTIMATED WIRE LOADS: 2 fF for a net between neighbouring cells, 5 fF where it spans both halves
Cw1 qu vss 2f
Cw2 qd vss 2f
Cw3 zu vss 2f
Cw4 zd vss 2f
Cw5 ra vss 2f
Cw6 rb vss 2f
Cw7 rc1 vss 2f
Cw8 rs1 vss 2f
Cw9 rs2 vss 2f
Cw10 rstb vss 5f
Cw12 yu1 vss 2f
Cw13 yu2 vss 2f
Cw14 yu3 vss 2f
Cw15 yu4 vss 2f
Cw16 yu5 vss 2f
Cw17 qud vss 2f
Cw19 yd1 vss 2f
Cw20 yd2 vss 2f
Cw21 yd3 vss 2f
Cw22 yd4 vss 2f
Cw23 yd5 vss 2f
Cw24 qdd vss 2f
Cw25 nu vss 2f
Cw26 nd vss 2f

.ends pfd
