# Supply ripple to clk_out: design notes

A sine on vdd reaches clk_out's edges along several paths, and the loop shapes each one differently. We
measure every path at the corner on the netlists that the blocks bench simulates, and the model
(model/supply.py) turns them into clk_out's edge shift for a 10 mV peak sine from 0.1 to 100 MHz. The row
supply_jitter takes the worst frequency's peak-to-peak value.

## Budget

The architecture's supply budget, written down before the benches:

| path | shaping | design figure | peak to peak at 10 mV |
|---|---|---|---|
| oscillator pushing, through the bias block | 1 - H | 25 MHz/V | about 4 ps near the loop bandwidth |
| divider, PFD and reference path | H | 0.3 ps/mV together | about 7 ps with the loop's peaking |
| out_buf | none | 0.1 ps/mV | 2 ps |
| pump current and bias ripple on the filter | H, or 1 - H through the gain | not given | |
| total, design target | | | 12 ps (row 20 ps) |

## Paths and how they are measured

Every figure comes from the corner under test. The blocks bench runs four decks for it after the pump
and oscillator benches, at the lock point of the mode with the larger local gain (N = 31 at every corner
run so far).

- Oscillator pushing (supply_push.sp). One ngspice session at the lock band and vtune, with the bias block
  on a supply of its own. Six short runs from the same operating point and kick give the frequency at
  rest, with the core's supply (core, coil tap, vco_buf and its loads) 20 mV up, with each of vvar1-3
  25 mV up, and with 5 uA more into the tail's 50 uA reference. vtune is held, since its ripple is taken
  from the ac run below.
- Bias block and coupling (supply_bias_ac.sp). An ac run from vdd into the bias block with its loads: the
  core with its coil as the winding resistance (as in the start-up deck), vco_buf, the divider's clock
  inputs, out_buf, and the pump at rest on the loop filter. It gives the transfer to vvar1-3, to vtune and
  to the tail reference's current. A second ac run drives the tail reference with a current, the supply
  quiet, and gives the core's own filter on its tail (5 k and 5 pF).
- The oscillator's frequency per volt of ripple is then, at each frequency,
  `K(f) = K_direct + sum_k S_vvar,k T_vvar,k(f) + S_itail T_itail(f) G_tail(f) / G_tail(0) + Kvco T_vtune(f)`,
  with the measured phases of the ac run. The varactor levels reach the tank through its coupling
  capacitors as well as through the string, and vtune through the varactors' gates, so those terms
  carry vdd's ripple from the tank nodes. vmid does not reach the tank in lock (it only drives the pump's
  buffer when forced), so it has no path.
- Delays (supply_delay.sp). vco_buf, out_buf into 100 fF and the divider chain at N = 31 on a 6.2 GHz
  sine at the lock band's tank amplitude, and the reference's kit buffer into the PFD and ref_div2. Their
  supply steps from vdd - 20 mV to vdd + 20 mV 14 ns into the run, and each edge's delay is read against
  the ideal sine (or the ideal reference) before and after the step. The bias block stays at vdd in this
  run. ref_div2 only clocks the logic and is not in the loop's path.
- PFD and pump (supply_pump.sp). The pump bench's transfer run at its code and zero error, repeated with
  the whole deck 20 mV up. The change in charge per cycle over the transfer's slope is the equivalent
  phase error, and the change in up's edge against dn's is the PFD's own part of it. Both inputs pass
  equal kit buffers in this deck, so their supply delay cancels.

## Model

Each path gives a complex edge shift at clk_out per volt, late positive:

| path | edge shift |
|---|---|
| oscillator | -K(f) / (j f) / (2 pi f0) x (1 - H) |
| vco_buf | tau x (1 - H) |
| divider | -tau x H |
| reference buffer and PFD | +tau x H |
| pump | +(dQ / slope) x H |
| out_buf | +tau |

H is the model's closed loop at that corner and mode, with the measured pump transfer (the same Loop that
gives bw and pm). The paths add as phasors, since every one is driven by the same sine and each carries
its measured sign and phase. The row's figure is twice the magnitude of the sum at the worst frequency of
a 200-point-a-decade grid, and each path's own share is printed at that frequency.

## Results
