* oscillator impulse sensitivity: small differential charge kicks in one transient, at vmid in the lock band
.include header.spice
.include cells.spice
.include params.spice
.options method=trap

.csparam step={step}
.csparam stop={stop}
.csparam record={record}

* SUPPLIES: one source a block, for its power
Vsupply vdd 0 {vdd}
Vcore vdd core_vdd 0
Vbuf vdd buf_vdd 0
Vout vdd out_vdd 0

* BIAS
Xbias vdd 0 vdd 0 0 itail ib_buf ib_div ib_cp vvar1 vvar2 vvar3 vlo vmid vhi vset bias
XMcp ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=0.26u ng=1
Iextra 0 itail dc {itail_extra} ; tail reference moved for the current pushing

* OSCILLATOR
X1 p n vtune b0 b1 b2 var1 var2 var3 itail core_vdd 0 vco_core
Vdv1 var1 vvar1 dc {dvvar1} ; varactor levels moved one at a time for their gains
Vdv2 var2 vvar2 dc {dvvar2}
Vdv3 var3 vvar3 dc {dvvar3}
X2 p n core_vdd coil
X3 p n op on ib_buf buf_vdd 0 vco_buf
Vtune vtune 0 {vtune}
Vb0 b0 0 {b0}
Vb1 b1 0 {b1}
Vb2 b2 0 {b2}

* DIVIDER INPUT STAND-IN: the clock pairs of the first 2/3 cell's two latches, as in the oscillator bench
XD1 dvdd_a op dtail_a 0 sg13_lv_nmos w=12u l=0.13u ng=6
XD2 dvdd_b on dtail_a 0 sg13_lv_nmos w=12u l=0.13u ng=6
XD3 dvdd_c op dtail_b 0 sg13_lv_nmos w=12u l=0.13u ng=6
XD4 dvdd_d on dtail_b 0 sg13_lv_nmos w=12u l=0.13u ng=6
XR1 vdd dvdd_a 0 rppd w=1u l=1.5u
XR2 vdd dvdd_b 0 rppd w=1u l=1.5u
XR3 vdd dvdd_c 0 rppd w=1u l=1.5u
XR4 vdd dvdd_d 0 rppd w=1u l=1.5u
XD5 dtail_a ib_div 0 0 sg13_lv_nmos w=30u l=0.26u ng=15
XD6 dtail_b ib_div 0 0 sg13_lv_nmos w=30u l=0.26u ng=15
XD7 ib_div ib_div 0 0 sg13_lv_nmos w=2u l=0.26u ng=1

* OUTPUT BUFFER, INTO 100 FF A SIDE
X4 op on clk_out clk_outb out_vdd 0 out_buf
Cout clk_out 0 100f
Coutb clk_outb 0 100f

* START AND KICKS
* The start pulse moves no DC level (an .ic would charge the AC-coupled varactor nodes). Each kick
* injects kick_charge from n into p, one every kick_spacing from kick_start to the end.
Istart p n pulse(0 2m 0 10p 10p 60p 1)
Ikick n p pulse(0 {kick_charge / 4p} {kick_start} 1p 1p 3p {kick_spacing})

.control
set wr_singlescale
save v(p) v(n) i(vcore) v(clk_out) v(x4.first_p)
tran $&step $&stop $&record $&step
wrdata isf_osc.txt v(p) v(n) i(vcore) v(clk_out) v(x4.first_p)
.endc
.end
