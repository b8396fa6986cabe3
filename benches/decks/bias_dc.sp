* bias levels, current, power and supply rejection of the taps unloaded
.include header.spice
.include cells.spice
.include params.spice

* SUPPLY AND SELECT
Vdd vdd 0 dc {vdd} ac 1
Vs0 vsel0 0 0
Vs1 vsel1 0 0

* BIAS, RECEIVING DIODES
Xbias vdd 0 vdd vsel0 vsel1 ib_vco ib_buf ib_div ib_cp vvar1 vvar2 vvar3 vlo vmid vhi vset bias
XLV ib_vco ib_vco 0 0 sg13_lv_nmos w=16u l=1u ng=4
XLB ib_buf ib_buf 0 0 sg13_lv_nmos w=16u l=1u ng=4
XLD ib_div ib_div 0 0 sg13_lv_nmos w=16u l=1u ng=4
Vib ib_cp ib_load 0
XLC ib_load ib_load 0 0 sg13_lv_nmos w=16u l=1u ng=4

.control
op
let vlo_v = v(vlo)
let vmid_v = v(vmid)
let vhi_v = v(vhi)
let vvar1_v = v(vvar1)
let vvar2_v = v(vvar2)
let vvar3_v = v(vvar3)
let ib_cp_ua = i(vib) * 1e6
let bias_power_mw = -i(vdd) * v(vdd) * 1e3
print vlo_v vmid_v vhi_v vvar1_v vvar2_v vvar3_v ib_cp_ua bias_power_mw

ac dec 10 1e3 1e8
wrdata psrr.txt vm(vlo) vm(vmid) vm(vhi) vm(vvar1) vm(vvar2) vm(vvar3)
.endc
.end
