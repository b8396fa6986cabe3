* supply ripple on the settling run: a sine on vdd into the transistor pfd, cp, loop_filter, bias and lock_det around the behavioural oscillator, pushed by vdd, and divider
.include header.spice
.include stdcells.spice
.include cells.spice
.include params.spice
.options method=trap

.subckt oscillator_divider vtune fb vdd vss
* VARACTOR LOAD ON VTUNE
Cvtune vtune vss {cvtune} ; the varactors' load on vtune, measured at the corner

* EXCESS PHASE
* The fb phase is kept as its excess over the 200 MHz grid, in fb cycles, so that the integrating node
* stays small and ngspice's relative tolerance does not swamp it after hundreds of cycles.
* The oscillator table is read by straight lines between its points, as the model reads it.
* The oscillator's direct pushing moves its frequency with the supply, as the supply bench measured it.
Bexcess vss excess i = (pwl(v(vtune), {tv0}, {tf0}, {tv1}, {tf1}, {tv2}, {tf2}, {tv3}, {tf3}, {tv4}, {tf4}, {tv5}, {tf5}, {tv6}, {tf6}) + {push}*(v(vdd, vss) - {vdd}))/{n} - {fref}
Cexcess excess vss 1 ; 1 F: the node's volts are the fb cycles
Rexcess excess vss 1e12 ; DC path only

* DIVIDER LATENCY
* The excess phase is delayed by the chain's measured latency through a first-order Pade all-pass,
* 2 x (RC low-pass at latency / 2) - input: exact for a phase that moves at the loop's megahertz rates.
* A transmission line would do the same but holds every time step to a few picoseconds.
Bcopy copy vss v = v(excess)
Rlag copy lag 1k ; with Clag, RC = latency / 2
Clag lag vss {latency/2000} ; with Rlag, RC = latency / 2

* FB EDGES
* tanh of the sine of the phase: its gain sets a 10-90 % edge of about 40 ps
Bfb fbi vss v = v(vdd,vss)*(0.5 + 0.5*tanh({gain}*sin(2*pi*({fref}*(time - {latency}) + 2*v(lag) - v(excess) + {phase0})))) + v(vss)
Rfb fbi fb 100 ; source resistance of the fb edge
.ends

* SUPPLY AND CONTROLS
* The reference source and the control levels stay at the quiet vdd; every block takes the rippled one.
Vsupply vdd 0 dc {vdd} sin({vdd} {ripple} {fripple})
Ven en 0 {vdd}
Vforce force 0 0
Vsel0 vsel0 0 0
Vsel1 vsel1 0 0
Vicp0 icp0 0 {vdd*icp_0}
Vicp1 icp1 0 {vdd*icp_1}
Vicp2 icp2 0 {vdd*icp_2}
Vicp3 icp3 0 {vdd*icp_3}
Vicp4 icp4 0 {vdd*icp_4}

* REFERENCE, THROUGH A KIT BUFFER: first rising edge at 'start'
Bref ref_ideal 0 v = {vdd}*(0.5 + 0.5*tanh({gain}*sin(2*pi*{fref}*(time - {start}))))
Xrefbuf ref ref_ideal vdd 0 sg13g2_buf_1

* BIAS, WITH THE OTHER BLOCKS' MIRROR INPUTS AS LOADS
Xbias vdd 0 en vsel0 vsel1 ib_vco ib_buf ib_div ib_cp vvar1 vvar2 vvar3 vlo vmid vhi vset bias
XMvco ib_vco ib_vco 0 0 sg13_lv_nmos w=5u l=1u ng=5 ; the core's reference diode, as in vco_core
XMbuf ib_buf ib_buf 0 0 sg13_lv_nmos w=5u l=1u ng=5 ; stand-in diode: holds the line's level, its current is not read here
XMdiv ib_div ib_div 0 0 sg13_lv_nmos w=5u l=1u ng=5 ; stand-in diode: holds the line's level, its current is not read here

* PHASE DETECTOR, PUMP, FILTER
Xpfd ref fb up upb dn dnb vdd 0 pfd
Xlock up dn pherr vdd 0 lock_det
* up and dn exchanged at the pump, as in nesko_pll, for the negative gain
Xcp dn dnb up upb cpout c1 ib_cp icp0 icp1 icp2 icp3 icp4 force vset vdd 0 cp
Xfilter cpout vtune c1 0 loop_filter

* OSCILLATOR AND DIVIDER, BEHAVIOURAL, FROM THE TABLE MEASURED AT THIS CORNER
Xvco vtune fb_ideal vdd 0 oscillator_divider
Xfbbuf fb fb_ideal vdd 0 sg13g2_buf_1

* The PFD and lock detector at rest between edges are only a guess for the operating point.
.nodeset v(xpfd.qu)=0 v(xpfd.qd)=0 v(xpfd.rstb)={vdd} v(xlock.qa)={vdd} v(xlock.qb)={vdd}
.ic v(cpout)={vstart} v(vtune)={vstart} v(c1)={vstart} v(xvco.excess)=0 v(xvco.lag)=0
.csparam stop={stop}
.csparam step={step}
.control
set wr_singlescale
set wr_vecnames
save v(ref) v(fb) v(vtune) v(pherr) v(fb_ideal) v(vdd)
tran $&step $&stop 0 $&step
wrdata settle.txt v(ref) v(fb) v(vtune) v(pherr) v(fb_ideal) v(vdd)
rusage
.endc
.end
