* oscillator start: vdd up and the bias block running, the core's tail released at 0.5 ns
.include header.spice
.include cells.spice
.include params.spice
.options method=trap

* SUPPLY AND BIAS
Vsupply vdd 0 {vdd}
Xbias vdd 0 vdd 0 0 itail ib_buf ib_div ib_cp vvar1 vvar2 vvar3 vlo vmid vhi vset bias
XMcp ib_cp ib_cp 0 0 sg13_lv_nmos w=17.2u l=1u ng=4 ; the pump's input diode

* TAIL RELEASE
* A bench switch holds itail within millivolts of ground through the operating point and opens at 0.5 ns.
* With 1 ohm in place of 10 the bias block's operating point went to NaN at ss and -40 C.
Vrelease release 0 pwl(0 0 0.5n 0 0.51n {vdd})
Vhold hold 0 pwl(0 {vdd} 0.5n {vdd} 0.51n 0)
Shold itail 0 hold 0 hold
.model hold sw(vt={vdd / 2} vh=0 ron=10 roff=1e12)

* OSCILLATOR, WEAKEST BAND, VTUNE ON VMID
X1 p n vmid b7 b7 b7 vvar1 vvar2 vvar3 itail vdd 0 vco_core
X2 p n vdd coil
X3 p n op on ib_buf vdd 0 vco_buf
Vb7 b7 0 {vdd}

* DIVIDER INPUT, as in the tuning deck
XMdiv ib_div ib_div 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
XCdiv ib_div 0 cap_cmim w=14u l=14u
XCclkp clock_high op cap_cmim w=13u l=13u
XCclkn clock_low on cap_cmim w=13u l=13u
XRclkp clock_high ib_div 0 rppd w=0.5u l=19u b=0
XRclkn clock_low ib_div 0 rppd w=0.5u l=19u b=0
XMtailp vdd clock_high 0 0 sg13_lv_nmos w=35u l=0.13u ng=19
XMtailn vdd clock_low 0 0 sg13_lv_nmos w=56u l=0.13u ng=28

* NOISE STAND-IN
* 0.06 fC between p and n every 5 ns, about 0.1 mV on the tank, of the order of its kT/C noise: a
* balanced tank in a simulator has no noise to start from, and a single kick dies out while the tail
* is still coming up.
Inoise p n pulse(0 1u 0.5n 10p 10p 60p 5n)

.csparam step={step}
.csparam stop={stop}
.csparam chunk={chunk}
.csparam settled={settled}

* STOP ONCE SETTLED
* The run goes on a chunk at a time and ends once the tank's swing in each of the last thirty 1 ns windows is
* within 2 % of their mean, or at stop. The bench judges the whole record again at 3 % over its own 1 ns
* windows; 5 ns windows lag a rising swing and once stopped the slow corner before that check held.
.control
set wr_singlescale
save v(release) v(p) v(n)
let until = chunk
let done = 0
stop when time > $&until
tran $&step $&stop 0 $&step
while done = 0
  let now = time[length(time) - 1]
  if now >= stop - step
    let done = 1
  end
  if now >= settled + 10n
    let tank = v(p) - v(n)
    let swing = vector(30)
    let k = 0
    while k < 30
      let left = now - (30 - k) * 1n
      let right = left + 1n
      meas tran high_w max tank from=$&left to=$&right
      meas tran low_w min tank from=$&left to=$&right
      let swing[k] = (high_w - low_w) / 2
      let k = k + 1
    end
    let level = mean(swing)
    if level > 0.1
      if maximum(abs(swing / level - 1)) <= 0.02
        let done = 1
      end
    end
  end
  if done = 0
    delete all
    let until = now + chunk
    stop when time > $&until
    resume
  end
end
echo vco_start_stop = $&now
wrdata vco_start.txt v(release) v(p) v(n)
rusage
.endc
.end
