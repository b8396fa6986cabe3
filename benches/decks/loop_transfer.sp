* loop: PFD and pump charge per reference cycle against phase error, filter nodes held at the lock voltage
.include header.spice
.include stdcells.spice
.include cells.spice
.include params.spice
.options method=trap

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

* REFERENCE AND FEEDBACK, THROUGH KIT BUFFERS
* fb is late by e0 to e6 in turn (early where negative), four cycles each after two at zero; each change
* falls a quarter period before a rising edge, where fb is low. pwl() runs its last line on past the
* last point, so the last point repeats the last error well after the run.
Bdelay late 0 v = pwl(time,
+ 0, 0,
+ {start + 1.75*period}, 0,
+ {start + 1.75*period + 200e-12}, {e0},
+ {start + 5.75*period}, {e0},
+ {start + 5.75*period + 200e-12}, {e1},
+ {start + 9.75*period}, {e1},
+ {start + 9.75*period + 200e-12}, {e2},
+ {start + 13.75*period}, {e2},
+ {start + 13.75*period + 200e-12}, {e3},
+ {start + 17.75*period}, {e3},
+ {start + 17.75*period + 200e-12}, {e4},
+ {start + 21.75*period}, {e4},
+ {start + 21.75*period + 200e-12}, {e5},
+ {start + 25.75*period}, {e5},
+ {start + 25.75*period + 200e-12}, {e6},
+ {start + 100*period}, {e6})
Bref rs 0 v = {vdd}*(0.5 + 0.5*tanh({gain}*sin(2*pi*(time - {start})/{period})))
Bfb fs 0 v = {vdd}*(0.5 + 0.5*tanh({gain}*sin(2*pi*(time - {start} - v(late))/{period})))
Xrefbuf ref rs vdd 0 sg13g2_buf_1
Xfbbuf fb fs vdd 0 sg13g2_buf_1

* BIAS, WITH THE OTHER BLOCKS' MIRROR INPUTS AS LOADS
Xbias vdd 0 en vsel0 vsel1 ib_vco ib_buf ib_div ib_cp vvar1 vvar2 vvar3 vlo vmid vhi vset bias
XMvco ib_vco ib_vco 0 0 sg13_lv_nmos w=5u l=1u ng=5
XMbuf ib_buf ib_buf 0 0 sg13_lv_nmos w=5u l=1u ng=5
XMdiv ib_div ib_div 0 0 sg13_lv_nmos w=5u l=1u ng=5

* PHASE DETECTOR AND PUMP
Xpfd ref fb up upb dn dnb vdd 0 pfd
Xlock up dn pherr vdd 0 lock_det
* up and dn exchanged at the pump, as in nesko_pll
Xcp dn dnb up upb cpout c1 ib_cp icp0 icp1 icp2 icp3 icp4 force vset vdd 0 cp

* FILTER NODES HELD AT THE LOCK VOLTAGE
* Near lock the filter moves by well under a millivolt a cycle; a held error would walk it by tens.
Vcharge cpout 0 {vhold}
Vholdc1 c1 0 {vhold}

.nodeset v(xpfd.qu)=0 v(xpfd.qd)=0 v(xpfd.rstb)={vdd} v(xlock.qa)={vdd} v(xlock.qb)={vdd}
.csparam stop={stop}
.control
set wr_singlescale
set wr_vecnames
save i(vcharge) v(ref) v(fb)
tran 10p $&stop 0 10p
wrdata transfer.txt i(vcharge) v(ref) v(fb)
.endc
.end
