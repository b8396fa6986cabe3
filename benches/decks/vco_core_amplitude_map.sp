* vco_core amplitude at six band and vtune points, to find the weakest, each from a kick over 30 ns
.options method=trap

* BIAS
Xbias vdd 0 vdd 0 0 itail ib_buf ib_div ib_cp vvar1 vvar2 vvar3 vlo vmid vhi vset bias
XMcp ib_cp ib_cp 0 0 sg13_lv_nmos w=17.2u l=1u ng=4 ; the pump's input diode

* SUPPLIES
Vsupply vdd 0 {vdd}

* OSCILLATOR
X1 p n vtune bit0 bit1 bit2 vvar1 vvar2 vvar3 itail vdd 0 vco_core
X2 p n vdd coil
X3 p n op on ib_buf vdd 0 vco_buf
Ebit0 bit0 0 vdd 0 1
Ebit1 bit1 0 vdd 0 1
Ebit2 bit2 0 vdd 0 1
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

* POINTS
* Codes 7, 7, 0, 0, 4 and 6 at 0.85, 0.30, 0.85, 0.30, 0.85 and 0.85 V. The swing is printed over five
* windows, so that a point still growing or falling shows.
.control
set wr_singlescale
compose first values 1 1 0 0 0 0
compose second values 1 1 0 0 0 1
compose third values 1 1 0 0 1 1
compose level values 0.85 0.30 0.85 0.30 0.85 0.85
compose starts values 3.5n 9n 14n 19n 29n
let point = 0
while point < 6
  let value = first[point]
  alter @ebit0[gain] = $&value
  let value = second[point]
  alter @ebit1[gain] = $&value
  let value = third[point]
  alter @ebit2[gain] = $&value
  let value = level[point]
  alter vtune dc = $&value
  let code = first[point] + 2 * second[point] + 4 * third[point]
  tran 3p 30n 0 3p
  let tank = v(p) - v(n)
  let window = 0
  while window < 5
    let left = starts[window]
    let right = left + 1n
    meas tran high max tank from=$&left to=$&right
    meas tran low min tank from=$&left to=$&right
    let swing = (high - low) / 2
    let left_ns = left * 1e9
    echo point code $&code vtune $&value from $&left_ns ns swing $&swing
    let window = window + 1
  end
  setplot const
  destroy all
  let point = point + 1
end
rusage
.endc
.end
