* tank amplitude in one band: vco_core and coil into vco_buf, bias from the bias block
.include header.spice
.include cells.spice
.include params.spice
.options method=trap

* SUPPLIES
Vsupply vdd 0 {vdd}

* BIAS
Xbias vdd 0 vdd 0 0 ib_vco ib_buf ib_div ib_cp vvar1 vvar2 vvar3 vlo vmid vhi vset bias
XMdiv ib_div ib_div 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
XMcp ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=0.26u ng=1

* OSCILLATOR
Xcore p n vtune b0 b1 b2 vvar1 vvar2 vvar3 ib_vco vdd 0 vco_core
Xcoil p n vdd coil
Vtune tune_source 0 {vtune}
Rtune tune_source vtune 100
Vb0 b0 0 {b0 * vdd}
Vb1 b1 0 {b1 * vdd}
Vb2 b2 0 {b2 * vdd}
Ikick p n pulse(0 2m 0 10p 10p 60p 1)
Xbuffer p n op on ib_buf vdd 0 vco_buf

.control
tran 3p 4.5n 0 3p
let tank = v(p) - v(n)
meas tran tank_max max tank from=3.5n to=4.5n
meas tran tank_min min tank from=3.5n to=4.5n
meas tran first_rise when tank=0 rise=1 from=3.5n
meas tran last_rise when tank=0 rise=5 from=3.5n
let tank_amplitude = (tank_max - tank_min) / 2
let tank_frequency = 4 / (last_rise - first_rise)
print tank_amplitude tank_frequency
.endc
.end
