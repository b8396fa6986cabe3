* vco tuning curve of one band: one transient a vtune point, each from its own operating point
.include header.spice
.include cells.spice
.include params.spice
.options method=trap

* Each point is read 3.5-4.7 ns after the kick. Against a 30 ns run it reads 1-2.5 MHz high, nearly the
* same at every vtune; a staircase in one transient drifts, because each vtune step moves the varactor
* taps of the bias block, which recover over tens of nanoseconds.

* BIAS
Xbias vdd 0 vdd 0 0 itail ib_buf ib_div ib_cp vvar1 vvar2 vvar3 vlo vmid vhi vset bias
XMcp ib_cp ib_cp 0 0 sg13_lv_nmos w=17.2u l=1u ng=4 ; the pump's input diode

* SUPPLIES: one source a block, for its power
Vsupply vdd 0 {vdd}
Vcore vdd core_vdd 0
Vbuf vdd buf_vdd 0

* OSCILLATOR
X1 p n vtune b0 b1 b2 vvar1 vvar2 vvar3 itail core_vdd 0 vco_core
X2 p n core_vdd coil
X3 p n op on ib_buf buf_vdd 0 vco_buf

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

* BAND: bits 0 or 1, driven to the supply as the controller drives them
Eb0 b0 0 vdd 0 {b0}
Eb1 b1 0 vdd 0 {b1}
Eb2 b2 0 vdd 0 {b2}

* TUNING VOLTAGE
Vtune tune_source 0 0.30
Rtune tune_source vtune 100

* KICK: a current pulse starts the tank without moving any DC level, full amplitude by 3 ns
Ikick p n pulse(0 2m 0 10p 10p 60p 1)

* POINTS: every 50 mV on the end bands, the middle bands at the points that the model reads
.csparam middle={middle}

.control
set wr_singlescale
save v(p) v(n) v(op) v(on) i(vcore) i(vbuf) v(vtune)
if middle = 1
  set levels = ( 0.30 0.35 0.45 0.55 0.60 0.70 0.80 0.85 )
else
  set levels = ( 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 )
end
foreach level $levels
  alter vtune dc = $level
  tran 3p 4.7n 3.5n 3p
  wrdata tune_$level v(p) v(n) v(op) v(on) i(vcore) i(vbuf) v(vtune)
end
rusage
.endc
.end
