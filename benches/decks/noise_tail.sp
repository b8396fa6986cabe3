* oscillator tail current noise and varactor bias noise, at the balanced operating point
* vvar2 and vvar3 hang on one regulated string, so their difference gives their correlation
.include header.spice
.include cells.spice
.include params.spice
.csparam fstart={fstart}
.csparam fstop={fstop}

* SUPPLIES: one source a block, for its power
Vsupply vdd 0 {vdd}
Vcore vdd core_vdd 0
Vbuf vdd buf_vdd 0
Vout vdd out_vdd 0

* BIAS
Xbias vdd 0 vdd 0 0 itail ib_buf ib_div ib_cp vvar1 vvar2 vvar3 vlo vmid vhi vset bias
XMcp ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=0.26u ng=1

* OSCILLATOR
X1 p n vtune b0 b1 b2 vvar1 vvar2 vvar3 itail core_vdd 0 vco_core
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

* SENSE
* Below some 100 MHz the coil is a short across the tank, so the balanced operating point is stable and
* every tail current change returns through Vcore.
Htail s 0 Vcore 1
Vtest test 0 dc 0 ac 1
Rtest test 0 1k

.control
set wr_singlescale
op
let core_ma = i(vcore) * 1e3
print core_ma
noise v(s) vtest dec 10 $&fstart $&fstop
setplot previous
wrdata noise_tail.txt onoise_spectrum
noise v(vvar1) vtest dec 10 $&fstart $&fstop
setplot previous
wrdata noise_vvar1.txt onoise_spectrum
noise v(vvar2) vtest dec 10 $&fstart $&fstop
setplot previous
wrdata noise_vvar2.txt onoise_spectrum
noise v(vvar3) vtest dec 10 $&fstart $&fstop
setplot previous
wrdata noise_vvar3.txt onoise_spectrum
noise v(vvar2, vvar3) vtest dec 10 $&fstart $&fstop
setplot previous
wrdata noise_vvar23.txt onoise_spectrum
.endc
.end
