* vco varactor load on vtune: ac at 1 MHz from the operating point at vtune 0.575 V, band 0
.include header.spice
.include cells.spice
.include params.spice

* BIAS
Xbias vdd 0 vdd 0 0 itail ib_buf ib_div ib_cp vvar1 vvar2 vvar3 vlo vmid vhi vset bias
XMcp ib_cp ib_cp 0 0 sg13_lv_nmos w=17.2u l=1u ng=4 ; the pump's input diode

* SUPPLY
Vsupply vdd 0 {vdd}

* OSCILLATOR
X1 p n vtune b0 b1 b2 vvar1 vvar2 vvar3 itail vdd 0 vco_core
X2 p n vdd coil
X3 p n op on ib_buf vdd 0 vco_buf

* DIVIDER INPUT
* The first 2/3 cell's clock network: coupling capacitors, bias feed from ib_div and the latch tails
* they drive (35 um on ip, 56 um on in). The tails' drains sit on vdd, so the latches do not run and the
* deck keeps its 3 ps step cheap; the gates load vco_buf as in the chain.
XMdiv ib_div ib_div 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
XCdiv ib_div 0 cap_cmim w=14u l=14u
XCclkp clock_high op cap_cmim w=13u l=13u
XCclkn clock_low on cap_cmim w=13u l=13u
XRclkp clock_high ib_div 0 rppd w=0.5u l=19u b=0
XRclkn clock_low ib_div 0 rppd w=0.5u l=19u b=0
XMtailp vdd clock_high 0 0 sg13_lv_nmos w=35u l=0.13u ng=19
XMtailn vdd clock_low 0 0 sg13_lv_nmos w=56u l=0.13u ng=28

* OUTPUT BUFFER INPUT
Xout op on clk_out clk_outb vdd 0 out_buf
Cout clk_out 0 100f
Coutb clk_outb 0 100f

* BAND AND TUNING VOLTAGE
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vtune tune_source 0 dc 0.575 ac 1
Rtune tune_source vtune 100

.control
op
ac lin 1 1meg 1meg
let c_vtune = abs(imag(i(vtune))) / (2 * pi * 1e6)
print c_vtune
rusage
.endc
.end
