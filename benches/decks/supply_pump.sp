* pfd and pump on the supply moved by shift: charge into the filter per reference cycle at one phase error
.include header.spice
.include stdcells.spice
.include cells.spice
.include params.spice
.param supply={vdd + shift}
.options method=trap

* SUPPLY AND CONTROLS
Vsupply vdd 0 {supply}
Ven en 0 {supply}
Vforce force 0 0
Vsel0 vsel0 0 0
Vsel1 vsel1 0 0
Vicp0 icp0 0 {bit0 * supply}
Vicp1 icp1 0 {bit1 * supply}
Vicp2 icp2 0 {bit2 * supply}
Vicp3 icp3 0 {bit3 * supply}
Vicp4 icp4 0 {bit4 * supply}

* REFERENCE AND FEEDBACK
* fb trails ref by error from the first edge; both through 100 ohm into kit buffers
Vrs rs0 0 pulse(0 {supply} {first} {edge} {edge} {period / 2 - edge} {period})
Vfs fs0 0 pulse(0 {supply} {first + error} {edge} {edge} {period / 2 - edge} {period})
Rrs rs0 rs 100 ; source resistance of the reference edge
Rfs fs0 fs 100 ; source resistance of the fb edge
Xrefbuf ref rs vdd 0 sg13g2_buf_1
Xfbbuf fb fs vdd 0 sg13g2_buf_1

* BIAS, THE OTHER BLOCKS' MIRROR INPUTS AS LOADS
Xbias vdd 0 en vsel0 vsel1 ib_vco ib_buf ib_div ib_cp vvar1 vvar2 vvar3 vlo vmid vhi vset bias
XMvco ib_vco ib_vco 0 0 sg13_lv_nmos w=5u l=1u ng=5 ; the core's reference diode, as in vco_core
XMbuf ib_buf ib_buf 0 0 sg13_lv_nmos w=5u l=1u ng=5 ; stand-in diode: holds the line's level, its current is not read here
XMdiv ib_div ib_div 0 0 sg13_lv_nmos w=5u l=1u ng=5 ; stand-in diode: holds the line's level, its current is not read here

* PHASE DETECTOR, PUMP, FILTER
* up and dn exchanged at the pump as in the loop, whose gain is negative
Xpfd ref fb up upb dn dnb vdd 0 pfd
Xlock up dn pherr vdd 0 lock_det
Xcp dn dnb up upb cpout c1 ib_cp icp0 icp1 icp2 icp3 icp4 force vset vdd 0 cp
Vcharge cpout in 0
Xfilter in vtune c1 0 loop_filter
Cvtune vtune 0 {cvtune} ; the varactors' load on vtune

.nodeset v(xpfd.qu)=0 v(xpfd.qd)=0
.ic v(in)={vstart} v(c1)={vstart} v(vtune)={vstart}
.tran {tstep} {first + 3.6 * period} 0 {tstep}

* CHARGE PER CYCLE, each window centred on a reference edge
.meas tran q2 integ i(vcharge) from={first + 1.5 * period} to={first + 2.5 * period}
.meas tran q3 integ i(vcharge) from={first + 2.5 * period} to={first + 3.5 * period}

* PULSES OF THE LAST CYCLE AT THE PFD
.meas tran up_rise when v(up)={supply / 2} rise=last
.meas tran up_fall when v(up)={supply / 2} fall=last
.meas tran dn_rise when v(dn)={supply / 2} rise=last
.meas tran dn_fall when v(dn)={supply / 2} fall=last
.end
