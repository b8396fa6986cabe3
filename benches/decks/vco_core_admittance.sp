* vco_core admittance: differential conductance into p and n at the weakest point, core and coil apart
.include header.spice
.include cells.spice
.include params.spice

* BIAS
Xbias vdd 0 vdd 0 0 itail ib_buf ib_div ib_cp vvar1 vvar2 vvar3 vlo vmid vhi vset bias
XMcp ib_cp ib_cp 0 0 sg13_lv_nmos w=17.2u l=1u ng=4 ; the pump's input diode

* SUPPLIES
Vsupply vdd 0 {vdd}

* CORE AND ITS LOADS
X1 p n vtune band band band vvar1 vvar2 vvar3 itail vdd 0 vco_core
X3 p n op on ib_buf vdd 0 vco_buf
Eband band 0 vdd 0 1
Vtune tune_source 0 0.85
Rtune tune_source vtune 100

XMdiv ib_div ib_div 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ; the chain's bias diode
XCdiv ib_div 0 cap_cmim w=14u l=14u
XCclkp clock_high op cap_cmim w=13u l=13u
XCclkn clock_low on cap_cmim w=13u l=13u
XRclkp clock_high ib_div 0 rppd w=0.5u l=19u b=0
XRclkn clock_low ib_div 0 rppd w=0.5u l=19u b=0
XMtailp vdd clock_high 0 0 sg13_lv_nmos w=35u l=0.13u ng=19
XMtailn vdd clock_low 0 0 sg13_lv_nmos w=56u l=0.13u ng=28

Xout op on clk_out clk_outb vdd 0 out_buf
Cout clk_out 0 100f
Coutb clk_outb 0 100f

* DIFFERENTIAL DRIVE
* p and n sit at vdd, where the coil's centre tap holds them; 1 V differential.
Vp p 0 dc {vdd} ac 0.5
Vn n 0 dc {vdd} ac 0.5 180

* COIL ALONE, driven the same way
X2 coil_p coil_n vdd coil
Vcoilp coil_p 0 dc {vdd} ac 0.5
Vcoiln coil_n 0 dc {vdd} ac 0.5 180

.control
set num_threads=1
ac lin 201 5.0e9 7.0e9
let core_g = real(i(vn) - i(vp)) / 2
let coil_g = real(i(vcoiln) - i(vcoilp)) / 2
let total_b = imag(i(vn) - i(vp) + i(vcoiln) - i(vcoilp)) / 2
meas ac resonance when total_b=0
meas ac core_g_at find core_g at=resonance
meas ac coil_g_at find coil_g at=resonance
let resonance_ghz = resonance / 1e9
let core_g_ms = core_g_at * 1e3
let coil_g_ms = coil_g_at * 1e3
print resonance_ghz core_g_ms coil_g_ms
.endc
.end
