* bias start-up: vdd and en ramp together from zero into the bias block and its loads, no initial state
.include header.spice
.include cells.spice
.include params.spice
.options method=trap

* SUPPLY AND ENABLE: DC value for the operating point, ramp for the transient
Vsupply vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})

* BIAS
Xbias vdd 0 vdd 0 0 itail ib_buf ib_div ib_cp vvar1 vvar2 vvar3 vlo vmid vhi vset bias

* LOADS
* vco_core and vco_buf as in the chip, but the tank's coil is its winding resistance alone: the core
* cannot oscillate, so the deck runs at a coarse step, and every bias line sees its DC and slow load.
X1 p n vtune 0 0 0 vvar1 vvar2 vvar3 itail vdd 0 vco_core
Rp p vdd 1.742
Rn n vdd 1.742
X3 p n op on ib_buf vdd 0 vco_buf
XMdiv ib_div ib_div 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
XCdiv ib_div 0 cap_cmim w=14u l=14u

* PUMP AND FILTER, FORCED AS THE CONTROLLER HOLDS THEM DURING THE BIAS WAIT
* up and dn low, force high, code 16, vset on vmid: the pump's buffer drives the filter and vtune.
Xcp 0 vdd 0 vdd cpout c1 ib_cp 0 0 0 0 vdd vdd vset vdd 0 cp
Xfilter cpout vtune c1 0 loop_filter

.tran {step} {stop} 0 {step}

.control
set wr_singlescale
op
let final_vmid = v(vmid)
let final_vvar1 = v(vvar1)
let final_vvar2 = v(vvar2)
let final_vvar3 = v(vvar3)
let final_itail = v(itail)
print final_vmid final_vvar1 final_vvar2 final_vvar3 final_itail
run
wrdata bias_start.txt v(vdd) v(vmid) v(vvar1) v(vvar2) v(vvar3) v(itail)
rusage
.endc
.end
