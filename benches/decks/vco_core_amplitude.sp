* vco_core amplitude: bottom band at the window's high end, settled, with the coil and the loop's loads
.options method=trap

* BIAS
Xbias vdd 0 vdd 0 0 itail ib_buf ib_div ib_cp vvar1 vvar2 vvar3 vlo vmid vhi vset bias
XMcp ib_cp ib_cp 0 0 sg13_lv_nmos w=17.2u l=1u ng=4 ; the pump's input diode

* SUPPLIES
Vsupply vdd 0 {vdd}

* OSCILLATOR
* Code 7 at 0.85 V holds the most capacitance and gives the smallest swing at every corner.
X1 p n vtune band band band vvar1 vvar2 vvar3 itail vdd 0 vco_core
X2 p n vdd coil
X3 p n op on ib_buf vdd 0 vco_buf
Eband band 0 vdd 0 1
Vtune tune_source 0 0.85
Rtune tune_source vtune 100

* DIVIDER INPUT
XMdiv ib_div ib_div 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ; the chain's bias diode
XCdiv ib_div 0 cap_cmim w=14u l=14u
XCclkp clock_high op cap_cmim w=13u l=13u ; the first cell's coupling capacitors
XCclkn clock_low on cap_cmim w=13u l=13u
XRclkp clock_high ib_div 0 rppd w=0.5u l=19u b=0
XRclkn clock_low ib_div 0 rppd w=0.5u l=19u b=0
XMtailp vdd clock_high 0 0 sg13_lv_nmos w=35u l=0.13u ng=19 ; latch tails' gates
XMtailn vdd clock_low 0 0 sg13_lv_nmos w=56u l=0.13u ng=28

* OUTPUT BUFFER INPUT
Xout op on clk_out clk_outb vdd 0 out_buf
Cout clk_out 0 100f
Coutb clk_outb 0 100f

* KICK
Ikick p n pulse(0 2m 0 10p 10p 60p 1)

* The swing 4 ns after the kick is still 16 % short of its final value at ss, so the reading is taken
* over 18-20 ns, with its change from 14-16 ns printed beside it.
.control
set wr_singlescale
tran 3p 20n 0 3p
let tank = v(p) - v(n)
meas tran early_high max tank from=14n to=16n
meas tran early_low min tank from=14n to=16n
meas tran late_high max tank from=18n to=20n
meas tran late_low min tank from=18n to=20n
meas tran first_rise when tank=0 rise=1 from=18n
meas tran last_rise when tank=0 rise=9 from=18n
let tank_weak_v = (late_high - late_low) / 2
let tank_weak_drift_pct = 100 * (tank_weak_v / ((early_high - early_low) / 2) - 1)
let tank_weak_ghz = 8 / (last_rise - first_rise) / 1e9
print tank_weak_v tank_weak_drift_pct tank_weak_ghz
rusage
.endc
.end
