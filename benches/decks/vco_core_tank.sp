* vco_core tank: differential capacitance at 6 GHz, top band and bottom band, at the core's operating point
.include header.spice
.include bias.spice
.include core.spice
.include params.spice

* BIAS
Xbias vdd 0 vdd 0 0 itail ib_buf ib_div ib_cp vvar1 vvar2 vvar3 vlo vmid vhi vset bias
XMcp ib_cp ib_cp 0 0 sg13_lv_nmos w=17.2u l=1u ng=4 ; the pump's input diode
Vbuf ib_buf 0 0
Vdiv ib_div 0 0

* SUPPLY
Vsupply vdd 0 {vdd}

* CORE
X1 p n vtune band band band vvar1 vvar2 vvar3 itail vdd 0 vco_core
Eband band 0 vdd 0 0
Vtune vtune 0 0.30

* DIFFERENTIAL DRIVE: 1 V between p and n, both held at vdd as the coil's centre tap holds them
Vp p 0 dc {vdd} ac 0.5
Vn n 0 dc {vdd} ac 0.5 180

.control
set num_threads=1
let omega = 2 * pi * 6e9
ac lin 1 6e9 6e9
let tank_top_ff = imag(i(vn) - i(vp)) / 2 / omega * 1e15
alter @eband[gain] = 1
alter vtune dc = 0.85
ac lin 1 6e9 6e9
let tank_bottom_ff = imag(i(vn) - i(vp)) / 2 / omega * 1e15
let tank_top_ff = ac1.tank_top_ff
print tank_top_ff tank_bottom_ff
.endc
.end
