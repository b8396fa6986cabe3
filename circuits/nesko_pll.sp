.subckt nesko_pll ref clk_out clk_outb fb fb4 q0 q1 clk pherr vtune en b0 b1 b2 icp0 icp1 icp2 icp3 icp4
+ p0 p1 p2 p3 force vsel0 vsel1 vdd vss
* BIAS
xbias vdd vss en vsel0 vsel1 ib_vco ib_buf ib_div ib_cp vvar1 vvar2 vvar3 vlo vmid vhi vset bias

* OSCILLATOR AND OUTPUT
xcoil tank_p tank_n vdd coil
xcore tank_p tank_n vtune b0 b1 b2 vvar1 vvar2 vvar3 ib_vco vdd vss vco_core
xbuf tank_p tank_n vco_p vco_n ib_buf vdd vss vco_buf
xout vco_p vco_n clk_out clk_outb vdd vss out_buf

* DIVIDERS
xdiv vco_p vco_n p0 p1 p2 p3 fb ib_div vdd vss div_chain
xdiv4 fb fb4 q0 q1 vdd vss tspc_div4
xrefdiv ref clk vdd vss ref_div2

* PHASE DETECTOR, PUMP AND FILTER
xpfd ref fb up upb dn dnb vdd vss pfd
xlock up dn pherr vdd vss lock_det
* The oscillator's gain is negative (vtune on the varactor gates), so the PFD's up, which asks for a
* higher frequency, makes the pump sink.
xcp dn dnb up upb cpout c1 ib_cp icp0 icp1 icp2 icp3 icp4 force vset vdd vss cp
xfilter cpout vtune c1 vss loop_filter
.ends
