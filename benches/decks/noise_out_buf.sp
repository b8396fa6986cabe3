* output path noise: vco_buf and out_buf from the tank's DC level, at out_buf's self-biased first stage
.include header.spice
.include cells.spice
.include params.spice
.csparam fstart={fstart}
.csparam fstop={fstop}

Vsupply vdd 0 {vdd}

* BIAS
Xbias vdd 0 vdd 0 0 itail ib_buf ib_div ib_cp vvar1 vvar2 vvar3 vlo vmid vhi vset bias
XMosc itail itail 0 0 sg13_lv_nmos w=5u l=1u ng=5
XMcp ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=0.26u ng=1

* TANK NODES HELD ABOUT THE COIL'S DC LEVEL
Vcm cm 0 {tank_dc}
Vdiff p cm dc 0 ac 1
Eneg n cm p cm -1
X3 p n op on ib_buf vdd 0 vco_buf

* DIVIDER INPUT STAND-IN, AS IN THE OSCILLATOR DECKS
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
X4 op on clk_out clk_outb vdd 0 out_buf
Cout clk_out 0 100f
Coutb clk_outb 0 100f

* out_buf's later stages are DC-coupled and sit at the rails at the operating point, so the edge is
* read at the first stage, which its feedback resistor holds at its trip point.
.control
noise v(x4.first_p) vdiff dec 10 $&fstart $&fstop
setplot previous
set wr_singlescale
wrdata noise_edge_out.txt onoise_spectrum inoise_spectrum
.endc
.end
