* vco_core start-up: bias block running, the tail released at 0.5 ns, the tank from rest
.options method=trap

* BIAS
Xbias vdd 0 vdd 0 0 itail ib_buf ib_div ib_cp vvar1 vvar2 vvar3 vlo vmid vhi vset bias
XMcp ib_cp ib_cp 0 0 sg13_lv_nmos w=17.2u l=1u ng=4 ; the pump's input diode

* SUPPLIES
Vsupply vdd 0 {vdd}

* TAIL RELEASE
* A bench switch holds itail near ground through the operating point and opens at 0.5 ns. With 1 ohm
* in place of 10 the bias block's operating point failed at ss and -40 C in the start-up bench.
Vhold hold 0 pwl(0 {vdd} 0.5n {vdd} 0.51n 0)
Shold itail 0 hold 0 hold
.model hold sw(vt={vdd / 2} vh=0 ron=10 roff=1e12)

* OSCILLATOR, WEAKEST BAND, VTUNE ON VMID
X1 p n vmid band band band vvar1 vvar2 vvar3 itail vdd 0 vco_core
X2 p n vdd coil
X3 p n op on ib_buf vdd 0 vco_buf
Eband band 0 vdd 0 1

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

* NOISE STAND-IN
* 0.06 fC between p and n every 5 ns, about 0.1 mV on the tank. A balanced tank in a simulator has no
* noise to grow from, and a single kick dies out while the tail comes up.
Inoise p n pulse(0 1u 0.5n 10p 10p 60p 5n)

* STOP ONCE SETTLED
* The run goes on 10 ns at a time and ends once the swing in each of the last six 5 ns windows is within
* 2 % of their mean, or at 300 ns. The largest step is 20 ps; ngspice takes about 5 ps by itself once
* the tank swings.
.control
set wr_singlescale
save v(p) v(n)
let largest = 20p
let finish = 300n
let chunk = 10n
let release = 0.5n
let until = chunk
let done = 0
let settled = 0
let level = 0
stop when time > $&until
tran $&largest $&finish 0 $&largest
while done = 0
  let now = time[length(time) - 1]
  if now >= finish - largest
    let done = 1
  end
  if now >= 40n
    let tank = v(p) - v(n)
    let swing = vector(6)
    let k = 0
    while k < 6
      let left = now - (6 - k) * 5n
      let right = left + 5n
      meas tran high_window max tank from=$&left to=$&right
      meas tran low_window min tank from=$&left to=$&right
      let swing[k] = (high_window - low_window) / 2
      let k = k + 1
    end
    let level = mean(swing)
    if level > 0.1
      if maximum(abs(swing / level - 1)) <= 0.02
        let done = 1
        let settled = 1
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

* ENVELOPE
* Half the peak-to-peak of the tank in 1 ns windows from 0, as the start-up bench reads it. The final
* amplitude is the mean of the windows of the last 30 ns; the start is the first window at 90 % of it, and
* the settling the end of the last window more than 3 % away. A run that has not settled by 300 ns
* reports its whole length for both.
let tank = v(p) - v(n)
let count = floor(now / 1n)
let envelope = vector(count)
let k = 0
while k < count
  let left = k * 1n
  let right = left + 1n
  meas tran high_window max tank from=$&left to=$&right
  meas tran low_window min tank from=$&left to=$&right
  let envelope[k] = (high_window - low_window) / 2
  let k = k + 1
end
let last = envelope[count - 31, count - 1]
let vco_start_amplitude_v = mean(last)
let vco_start_settled = settled
let vco_start_ns = (now - release) * 1e9
let vco_settle_ns = vco_start_ns
if settled = 1
  let target = 0.9 * vco_start_amplitude_v
  let k = 0
  while envelope[k] < target
    let k = k + 1
  end
  let vco_start_ns = ((k + 0.5) * 1n - release) * 1e9
  let k = count - 1
  while abs(envelope[k] / vco_start_amplitude_v - 1) <= 0.03
    let k = k - 1
  end
  let vco_settle_ns = ((k + 1) * 1n - release) * 1e9
end
print vco_start_ns vco_settle_ns vco_start_amplitude_v vco_start_settled
rusage
.endc
.end
