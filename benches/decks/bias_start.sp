* bias start-up from a supply ramp, enable later, no initial conditions
.include header.spice
.include cells.spice
.include params.spice
.options method=trap

* SUPPLY, ENABLE AND SELECT
Vdd vdd 0 pwl(0 0 2u {vdd})
Ven en_in 0 pwl(0 0 0.5u 0 2.5u {vdd})
Ren en_in en 1k
Vs0 vsel0 0 0
Vs1 vsel1 0 0

* BIAS, RECEIVING DIODES
Xbias vdd 0 en vsel0 vsel1 ib_vco ib_buf ib_div ib_cp vvar1 vvar2 vvar3 vlo vmid vhi vset bias
XLV ib_vco ib_vco 0 0 sg13_lv_nmos w=16u l=1u ng=4
XLB ib_buf ib_buf 0 0 sg13_lv_nmos w=16u l=1u ng=4
XLD ib_div ib_div 0 0 sg13_lv_nmos w=16u l=1u ng=4
Vib ib_cp ib_load 0
XLC ib_load ib_load 0 0 sg13_lv_nmos w=16u l=1u ng=4

.tran 5n 8u
.meas tran ib_end find i(vib) at=8u
.meas tran vmid_end find v(vmid) at=8u
.end
