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

Every figure comes from the corner under test. The blocks bench runs the decks for it after the pump
and oscillator benches at the lock point of each mode: the ac, pushing and delay runs once a mode, the
pump's run once. The row takes the mode whose figure is the larger, and a mode whose clk_out does not
toggle counts as the worse, so that the row has no figure; each mode's total is printed beside it
(supply_jitter_n30_pp_ps, supply_jitter_n31_pp_ps). The bias block's rows on the loaded deck take the worse
of the two modes' runs, figure by figure. Until 2026-12-22 the model took the mode of the larger local
gain alone (N = 31 at every corner run).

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
- Delays (supply_delay.sp). vco_buf, out_buf into 100 fF and the divider chain at N = 31 on a sine at the
  mode's frequency (6.0 or 6.2 GHz) and its lock band's tank amplitude, and the reference's kit buffer into
  the PFD and ref_div2, the reference a squared sine at fb's period, so that ref and fb keep their phase as
  in lock. The chain starts 0.5 ns into the run. Their supply steps from vdd - 20 mV to vdd + 20 mV at 60
  ns, and each edge's delay is read against the ideal sine (or the ideal reference) over the 12 ns before
  the step and over 12 ns from 20 ns after it, two of fb's periods each. fb's move against the drive across
  either window, its last edge less its first, shows what is left of the chain's settling, from its start
  and from the step; the rows supply_fb_settled and supply_fb_settled_cold hold it to 0.5 ps, which over
  the 40 mV step is 0.013 ps/mV of the divider's delay. The bias block stays at vdd in this run. ref_div2
  only clocks the logic and is not in the loop's path.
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

Run M5 is `signoff sim signoff/nesko.toml blocks --samples 0 -j 4` with NESKO_JOBS=8 on a clean clone of
d9be874 (2026-12-25), the drawn core's extracted netlist; at ss and -40 C the blocks bench runs only the
supply row's decks (below). Each corner takes the mode of the larger figure.

| figure | tt | ss | ss, -40 C | ff | budget |
|---|---|---|---|---|---|
| supply jitter, worst frequency (ps peak to peak) | 11.68 | 12.88 | 18.03 | 11.25 | 12, row 20 |
| worst frequency (MHz) | 4.62 | 1.41 | 1.78 | 4.47 | |
| mode N; the other mode's figure (ps) | 31; 10.63 | 30; 11.65 | 30; 11.58 | 31; 10.14 | |
| oscillator share (ps) | 9.59 | 12.66 | 18.36 | 9.51 | about 4 |
| divider share (ps) | 1.99 | 3.86 | 5.47 | 1.59 | |
| reference buffer and PFD share (ps) | 0.58 | 1.53 | 1.83 | 0.37 | |
| pump share (ps) | 0.03 | 0.16 | 0.69 | 0.05 | |
| out_buf share (ps) | 1.62 | 1.95 | 2.39 | 1.24 | 2 |
| vco_buf share (ps) | 0.02 | 0.02 | 0.02 | 0.02 | |
| direct pushing, bias held (MHz/V) | 18.7 | 16.7 | 31.1 | 20.8 | 25 |
| largest pushing over 0.1-100 MHz (MHz/V) | 399 | 314 | 422 | 380 | |
| divider delay (ps/mV) | -0.155 | -0.169 | -0.250 | -0.115 | 0.3 with pfd and ref |
| reference buffer delay (ps/mV) | -0.045 | -0.067 | -0.083 | -0.027 | |
| PFD, equivalent error (ps/mV) | 0.000 | 0.000 | 0.000 | 0.000 | |
| pump, equivalent error (ps/mV) | 0.003 | 0.007 | 0.031 | -0.004 | |
| out_buf delay (ps/mV) | -0.081 | -0.097 | -0.119 | -0.062 | 0.1 |
| fb's drift across a window, larger mode (ps) | 0.23 | 0.31 | 0.24 | 0.16 | row 0.5 |
| ngspice of the supply decks (s) | 740 | 657 | 707 | 712 | |

The figures of the mode taken are given; the delays of the other mode differ by 0.01 ps/mV or less. A
negative delay means the edge comes earlier as vdd rises. The PFD's part is read from its up and dn
edges, printed to 0.1 ps, so it resolves 0.005 ps/mV. The ngspice seconds are each run's own elapsed time
on a machine loaded to about 10 runs on 8 cores. The delay run takes a 4 ps step: on the earlier deck at
tt it gave the same delays within 0.3 % as a 3.2 ps step. The pushing runs keep their 3 ps step: at tt a
2 ps step gives 22.0 MHz/V of direct pushing against 22.7 (the varactor levels within 0.2 %, the tail 5
%), and a 4 ps step 29.3.

## Slow and cold, and the crossings

CI's ss corner is at 125 C, but the divider's delay against vdd is largest on slow transistors at 1.14 V
and -40 C. The row supply_jitter_cold takes the supply paths and the model there: at that corner the
blocks bench runs only the oscillator's curves, the pump's loop point, the model's lock points and the
supply decks (about 2,500 ngspice seconds). With supply_jitter at ss (125 C) the row is the worse of the
two ss temperatures. Run M6 is the same bench as run M5 at `--corner tt,ff --at temp=-40,125 --at
vdd=1.14`, on the same tree beside it.

| figure | M5 ss, -40 C | M6 tt, -40 C | M6 tt, 125 C | M6 ff, -40 C |
|---|---|---|---|---|
| supply jitter (ps peak to peak) | 18.03 | 11.67 | 11.21 | 12.16 |
| mode, worst frequency | 30, 1.78 MHz | 31, 4.62 MHz | 31, 4.07 MHz | 31, 3.98 MHz |
| other mode (ps) | 11.58 | 10.39 | 10.35 | 10.83 |
| oscillator share (ps) | 18.36 | 8.79 | 9.37 | 9.82 |
| divider share (ps) | 5.47 | 2.45 | 1.81 | 2.31 |
| out_buf share (ps) | 2.39 | 2.00 | 1.62 | 1.72 |
| divider delay (ps/mV) | -0.250 | -0.200 | -0.132 | -0.155 |
| fb's drift across a window (ps) | 0.24 | 0.23 | 0.20 | 0.13 |

Every crossing but ss at -40 C is at 1.14 V. At ff, 125 C and 1.14 V (run M6) the chain divides by 31
before the step and by 23 from it on, when its supply reaches 1.16 V, so that crossing has no supply
figure (signoff/pending, supply_crossing_ff_hot_low).

## What sets the figure

- The oscillator path is the largest at tt and ff. The pushing seen by the loop is not the static 23
  MHz/V but about 80 MHz/V from 0.5 to 3 MHz and over 120 MHz/V above 10 MHz. Above their 300 kHz
  filters vvar2 and vvar3 follow the tank's common mode through the varactors' coupling capacitors (0.13
  and 0.24 of vdd at tt), and above about 3 MHz vvar1 and vtune follow it too (0.34 and 0.32 of vdd at
  100 MHz). The loop leaves 1 - H of it, so the share peaks near the crossover.
- The divider path passes through H with the loop's peaking. With fb retimed on the CML side of the chain
  it moves -0.12 to -0.25 ps/mV, 0.4 to 0.8 times the 0.3 ps/mV that the budget gives the divider, PFD
  and reference together. Near the worst frequency its phasor partly opposes the oscillator's, so at ss
  and -40 C its 5.5 ps share lowers the sum below the oscillator's 18.4 ps.
- out_buf moves -0.06 to -0.12 ps/mV, within its 0.1 ps/mV budget at tt, ss and ff and over it at ss and
  -40 C; its share is 1.2 to 2.4 ps against the budget's 2 ps.

The budget's 12 ps assumed 25 MHz/V of pushing at every frequency. The row is met at every corner and
crossing measured, and the 10 ps design target at none. What would reach the target is the oscillator's
share: varactor slices whose bias taps hold against the tank's coupling, a larger tap capacitor or slice
biases referred to the tank's common mode, or the regulated tank supply (signoff/pending, supply_budget).

## Transient check

The settling run (settle_run.sp) was repeated at tt in lock, with a 10 mV sine at 2.63 MHz (the model's
worst frequency at tt) and at 20 MHz on every block's vdd (supply_settle.sp) and the behavioural oscillator pushed by 22.68 MHz/V, the direct pushing
measured at tt. Its inputs are the loop bench's fit of run F at tt (band 2 table, code 10, 344 ps of
divider latency). The fb edges before their kit buffer were read against the reference grid, and a sine
at the ripple frequency was fitted from 0.45 to 1.2 us.

It carries the oscillator's direct pushing (static), the PFD and pump on the rippled supply with the bias
block's currents, the pump's and bias block's coupling onto vtune, and the reference's and fb's kit
buffers (equal, so they nearly cancel). It does not carry the pushing through vvar1-3, the tail and the
varactors' coupling onto vtune, the divider, vco_buf or out_buf.

| | 2.63 MHz | 20 MHz |
|---|---|---|
| transient, peak to peak (ngspice s) | 2.59 ps (1812) | 0.51 ps (1121) |
| model, direct pushing and pump, with the fit's loop (3.71 MHz, 60.3 degrees) | 4.60 ps | 0.61 ps |
| model, with the idle pump's own coupling onto vtune as well | 4.14 ps | 0.26 ps |

The transient runs were `python3 -m benches.supply --corner tt --loop-log LOOP_LOG --blocks BLOCKS --runs
RUNS --frequency F` (150 reference cycles at 20 MHz) on commits b78dfc7 (2.63 MHz) and 40ca0af (20 MHz),
whose settling decks differ only in a rusage line, with run F's loop and blocks folders at tt and the
working script's supply runs. The pump's coupling onto vtune in the last line is an ac run of
supply_bias_ac.sp by hand with the core's varactors taken off vtune (a 0.49 pF capacitor in their place);
the bench's own ac run carries it only together with the varactors' coupling.

At 2.63 MHz the model is 1.6 to 1.8 times the transient for these paths, and we have not found why. At
20 MHz, where the loop hardly acts, the two bracket the transient, so the pushing path of the deck and
the reading of its edges agree with the model to within the pump's coupling onto vtune. The run's own
waveforms are consistent: the frequency error formed from the pushing and the measured vtune ripple
integrates to the measured edge shift. What differs is the loop's response. Read from the run, the loop
corrects 0.5 of the disturbance at 2.63 MHz with a phase of about -30 degrees, where the linear model's
H is 0.92 at -68 degrees. The settling run matched the model's step response within 6.5 % (run F's loop
bench), which tests large steps, not a 1.3 ps modulation near the static error.
