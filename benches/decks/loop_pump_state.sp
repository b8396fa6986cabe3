* loop: the pump's operating point at rest, filter nodes at the start voltage, for the whole loop's start
.include header.spice
.include cells.spice
.include params.spice

* SUPPLY AND CONTROLS
Vsupply vdd 0 {vdd}
Ven en 0 {vdd}
Vforce force 0 0
Vsel0 vsel0 0 0
Vsel1 vsel1 0 0
Vicp0 icp0 0 {vdd*icp_0}
Vicp1 icp1 0 {vdd*icp_1}
Vicp2 icp2 0 {vdd*icp_2}
Vicp3 icp3 0 {vdd*icp_3}
Vicp4 icp4 0 {vdd*icp_4}

* PFD OUTPUTS AT REST
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}

* BIAS, WITH THE OTHER BLOCKS' MIRROR INPUTS AS LOADS
Xbias vdd 0 en vsel0 vsel1 ib_vco ib_buf ib_div ib_cp vvar1 vvar2 vvar3 vlo vmid vhi vset bias
XMvco ib_vco ib_vco 0 0 sg13_lv_nmos w=5u l=1u ng=5 ; the core's reference diode, as in vco_core
XMbuf ib_buf ib_buf 0 0 sg13_lv_nmos w=5u l=1u ng=5 ; stand-in diode: holds the line's level, its current is not read here
XMdiv ib_div ib_div 0 0 sg13_lv_nmos w=5u l=1u ng=5 ; stand-in diode: holds the line's level, its current is not read here

* PUMP, UP AND DN EXCHANGED AS IN NESKO_PLL, FILTER NODES AT THE START VOLTAGE
Xcp dn dnb up upb cpout c1 ib_cp icp0 icp1 icp2 icp3 icp4 force vset vdd 0 cp
Vout cpout 0 {vstart}
Vc1 c1 0 {vstart}

.control
op
print all > state.txt
.endc
.end
