* vco_core range: top band at the window's low end, bottom band at its high end, with the coil and vco_buf
.options method=trap

* BIAS
Xbias vdd 0 vdd 0 0 itail ib_buf ib_div ib_cp vvar1 vvar2 vvar3 vlo vmid vhi vset bias
XMcp ib_cp ib_cp 0 0 sg13_lv_nmos w=17.2u l=1u ng=4 ; the pump's input diode

* SUPPLIES
Vsupply vdd 0 {vdd}
Vcore vdd core_vdd 0
Vbuf vdd buf_vdd 0

* OSCILLATOR
X1 p n vtune band band band vvar1 vvar2 vvar3 itail core_vdd 0 vco_core
X2 p n core_vdd coil
X3 p n op on ib_buf buf_vdd 0 vco_buf

* DIVIDER INPUT
* The first 2/3 cell's clock network with its latch tails' gates, as the oscillator bench loads vco_buf.
XMdiv ib_div ib_div 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ; the chain's bias diode
XCdiv ib_div 0 cap_cmim w=14u l=14u ; its decoupling, as in the chain
XCclkp clock_high op cap_cmim w=13u l=13u ; the first cell's coupling capacitors
XCclkn clock_low on cap_cmim w=13u l=13u
XRclkp clock_high ib_div 0 rppd w=0.5u l=19u b=0 ; bias feed of the clock gates
XRclkn clock_low ib_div 0 rppd w=0.5u l=19u b=0
XMtailp vdd clock_high 0 0 sg13_lv_nmos w=35u l=0.13u ng=19 ; latch tails' gates, drains on vdd so they do not run
XMtailn vdd clock_low 0 0 sg13_lv_nmos w=56u l=0.13u ng=28

* OUTPUT BUFFER INPUT
Xout op on clk_out clk_outb vdd 0 out_buf
Cout clk_out 0 100f
Coutb clk_outb 0 100f

* BAND: every bit low or every bit high, driven from the supply
Eband band 0 vdd 0 1
Vtune tune_source 0 0.30
Rtune tune_source vtune 100

* KICK
Ikick p n pulse(0 2m 0 10p 10p 60p 1)

* The gain is negative, so code 0 at 0.30 V is the top of the range and code 7 at 0.85 V its bottom.
* Each point is read 3.5-4.7 ns after the kick, as the oscillator bench reads its tuning curves.
.control
set wr_singlescale
alter @eband[gain] = 0
alter vtune dc = 0.30
tran 3p 4.7n 3.5n 3p
let tank = v(p) - v(n)
meas tran high_first when tank=0 rise=1
meas tran high_last when tank=0 rise=6
let f_high_ghz = 5 / (high_last - high_first) / 1e9
meas tran high_swing pp tank
alter @eband[gain] = 1
alter vtune dc = 0.85
tran 3p 4.7n 3.5n 3p
let tank = v(p) - v(n)
meas tran low_first when tank=0 rise=1
meas tran low_last when tank=0 rise=6
let f_low_ghz = 5 / (low_last - low_first) / 1e9
meas tran low_swing pp tank
let f_high_ghz = tran1.f_high_ghz
let amplitude_high_v = tran1.high_swing / 2
let amplitude_low_v = low_swing / 2
let low_margin = 5950 - 1000 * f_low_ghz
let high_margin = 1000 * f_high_ghz - 6250
let margin_mhz = low_margin
if high_margin < low_margin
  let margin_mhz = high_margin
end
print f_high_ghz f_low_ghz margin_mhz amplitude_high_v amplitude_low_v
rusage
.endc
.end
