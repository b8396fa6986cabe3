* reference spur: pfd, pump and filter in lock, vtune loaded by the oscillator's varactors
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
Vicp0 icp0 0 {bit0 * vdd}
Vicp1 icp1 0 {bit1 * vdd}
Vicp2 icp2 0 {bit2 * vdd}
Vicp3 icp3 0 {bit3 * vdd}
Vicp4 icp4 0 {bit4 * vdd}
Vb0 b0 0 {band0 * vdd}
Vb1 b1 0 {band1 * vdd}
Vb2 b2 0 {band2 * vdd}

* REFERENCE AND FEEDBACK
* fb trails ref by error (leads where negative) from the first edge, both through 100 ohm into kit buffers
Vrs rs0 0 pulse(0 {vdd} {first} {edge} {edge} {period / 2 - edge} {period})
Vfs fs0 0 pulse(0 {vdd} {first + error} {edge} {edge} {period / 2 - edge} {period})
Rrs rs0 rs 100
Rfs fs0 fs 100
Xrefbuf ref rs vdd 0 sg13g2_buf_1
Xfbbuf fb fs vdd 0 sg13g2_buf_1

* BIAS, THE OTHER BLOCKS' MIRROR INPUTS AS LOADS
Xbias vdd 0 en vsel0 vsel1 ib_vco ib_buf ib_div ib_cp vvar1 vvar2 vvar3 vlo vmid vhi vset bias
XMvco ib_vco ib_vco 0 0 sg13_lv_nmos w=5u l=1u ng=5
XMbuf ib_buf ib_buf 0 0 sg13_lv_nmos w=5u l=1u ng=5
XMdiv ib_div ib_div 0 0 sg13_lv_nmos w=5u l=1u ng=5

* PHASE DETECTOR, PUMP, FILTER
* up and dn exchanged at the pump as in the loop, whose gain is negative
Xpfd ref fb up upb dn dnb vdd 0 pfd
Xlock up dn pherr vdd 0 lock_det
Xcp dn dnb up upb cpout c1 ib_cp icp0 icp1 icp2 icp3 icp4 force vset vdd 0 cp
Vcharge cpout in 0
Xfilter in vtune c1 0 loop_filter

* VARACTOR LOAD
* The oscillator at the lock band with its tail reference grounded: a core that ran would need
* picosecond steps, and one left balanced at its operating point starts from round-off within the run.
* The varactors' gates, channels and bias taps are as in the loop.
Xcore tank_p tank_n vtune b0 b1 b2 vvar1 vvar2 vvar3 0 vdd 0 vco_core
Xcoil tank_p tank_n vdd coil

* START STATE
* The filter's three nodes are held at vhold through the operating point and the PFD's first edges, and
* let go at 'release'; the switches stay open from then on.
Vhold hold 0 {vhold}
Vrelease release_control 0 pwl(0 {vdd} {release} {vdd} {release + 100e-12} 0)
Shold_in in hold release_control 0 hold_switch
Shold_c1 c1 hold release_control 0 hold_switch
Shold_out vtune hold release_control 0 hold_switch
.model hold_switch sw vt={vdd / 2} vh=0 ron=10 roff=1e12

* The PFD and lock detector at rest between edges are only a guess for the operating point.
.nodeset v(xpfd.qu)=0 v(xpfd.qd)=0 v(xpfd.rstb)={vdd} v(xlock.qa)={vdd} v(xlock.qb)={vdd}
.csparam stop={stop}
.csparam step={tstep}
.control
set wr_singlescale
set wr_vecnames
save v(vtune) i(vcharge) v(c1)
tran $&step $&stop 0 $&step
wrdata spur.txt v(vtune) i(vcharge) v(c1)
rusage
.endc
.end
