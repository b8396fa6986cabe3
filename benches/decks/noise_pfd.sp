* PFD and pump at zero phase error: the reset pulse that sets the pump's noise duty cycle
.include header.spice
.include cells.spice
.include stdcells.spice
.include params.spice
.options method=trap

Vsupply vdd 0 {vdd}

* REFERENCE AND FEEDBACK, IN STEP, THROUGH KIT BUFFERS
Vrs rs 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
Vfs fs 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
Xrefbuf ref rs vdd 0 sg13g2_buf_1
Xfbbuf fb fs vdd 0 sg13g2_buf_1

* BIAS, WITH THE OTHER BLOCKS' MIRROR INPUTS AS LOADS
Xbias vdd 0 vdd 0 0 ib_vco ib_buf ib_div ib_cp vvar1 vvar2 vvar3 vlo vmid vhi vset bias
XMvco ib_vco ib_vco 0 0 sg13_lv_nmos w=5u l=1u ng=5
XMbuf ib_buf ib_buf 0 0 sg13_lv_nmos w=5u l=1u ng=5
XMdiv ib_div ib_div 0 0 sg13_lv_nmos w=5u l=1u ng=5

* PHASE DETECTOR AND PUMP, OUTPUT HELD AT THE LOCK VOLTAGE
Xpfd ref fb up upb dn dnb vdd 0 pfd
Xlock up dn pherr vdd 0 lock_det
Vforce force 0 0
Vicp0 icp0 0 {icp0}
Vicp1 icp1 0 {icp1}
Vicp2 icp2 0 {icp2}
Vicp3 icp3 0 {icp3}
Vicp4 icp4 0 {icp4}
Xcp dn dnb up upb out c1 ib_cp icp0 icp1 icp2 icp3 icp4 force vset vdd 0 cp
Vout out 0 {vlock}
Vc1 c1 0 {vlock}

.nodeset v(xpfd.qu)=0 v(xpfd.qd)=0 v(xpfd.rstb)={vdd}
.control
set wr_singlescale
set wr_vecnames
tran 2p 12.5n 0 2p
wrdata noise_pfd.txt v(up) v(dn) v(ref) v(fb)
.endc
.end
