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
  mode's frequency (6.0 or 6.2 GHz) and its lock band's tank amplitude, and the reference's kit buffer into the PFD and ref_div2. Their
  supply steps from vdd - 20 mV to vdd + 20 mV 19 ns into the run, and each edge's delay is read against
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

The figures below are from the bench's functions called by a small script on the netlists, headers and
loop figures of run F's blocks bench at each corner (the drawn core's extracted netlist), with the bench
of commit 20707d1, two ngspice runs at a time, 2026-12-21. The lock band's tank amplitude was read from
run F's tuning runs. The whole blocks bench with the supply model in it was started at tt and stopped
after 900 s of ngspice, so no signoff run carries these figures yet.

| figure | tt | ss | ff | budget |
|---|---|---|---|---|
| supply jitter, worst frequency (ps peak to peak) | 15.85 | not measured (22.12 without out_buf) | 15.11 | 12, row 20 |
| worst frequency (MHz) | 2.43 | 0.28 | 1.41 | |
| oscillator share (ps) | 16.50 | 7.82 | 15.97 | about 4 |
| divider share (ps) | 8.63 | 21.63 | 6.75 | |
| reference buffer and PFD share (ps) | 0.87 | 1.27 | 0.66 | |
| pump share (ps) | 0.18 | 0.21 | 0.15 | |
| out_buf share (ps) | 3.91 | not measured | 3.58 | 2 |
| vco_buf share (ps) | 0.00 | 0.00 | 0.00 | |
| direct pushing, bias held (MHz/V) | 22.7 | 13.7 | 17.6 | 25 |
| vvar1, vvar2, vvar3 (MHz/V) | 434, 191, 154 | 356, 234, 93 | 450, 164, 152 | |
| tail reference (MHz/uA) | -0.63 | 0.90 | -2.10 | |
| largest pushing over 0.1-100 MHz (MHz/V) | 234 | 209 | 208 | |
| divider delay (ps/mV) | -0.43 | -1.02 | -0.28 | 0.3 with pfd and ref |
| reference buffer delay (ps/mV) | -0.043 | -0.065 | -0.027 | |
| PFD, equivalent error (ps/mV) | 0.000 | 0.005 | 0.000 | |
| pump, equivalent error (ps/mV) | 0.009 | 0.010 | 0.006 | |
| out_buf delay (ps/mV) | -0.195 | not measured | -0.179 | 0.1 |
| ngspice (s) | 396 | 409 | 429 | about 300 |
| supply jitter, bench of commit c5f13d6 (ps) | 15.85 | not measured (22.13) | 15.11 | |
| ngspice, bench of commit c5f13d6 (s) | 318 | 289 | 315 | about 300 |

The last two lines are the same script with the final bench (a 4 ps step in the delay run), each corner
taking 145-160 s of wall time with two runs at a time. Every corner took the N = 31 lock point (the
larger local gain). At tt the N = 30 point, with its own ac and pushing runs and the same delays, gives
15.83 ps at 2.63 MHz (direct pushing 30.7 MHz/V).

A negative delay means the edge comes earlier as vdd rises. out_buf's figure at tt agrees with the drive
bench's 0.194 ps/mV (run F), which moved out_buf's supply alone. The PFD's part is read from its up and dn
edges, printed to 0.1 ps, so it resolves 0.005 ps/mV. The ngspice seconds are each run's own elapsed time
on a machine loaded to about 10 runs on 8 cores; the delay run takes 130-150 s of them on a quieter one.
From commit bee9012 the delay run takes a 4 ps step in place of 3.2 ps. At tt it gave the same delays
within 0.3 % (divider -0.4295 ps/mV, out_buf -0.1952, reference -0.0431) in 145 s against 216 s.
The pushing runs keep their 3 ps step: at tt a 2 ps step gives 22.0 MHz/V of direct pushing against
22.7 (the varactor levels within 0.2 %, the tail 5 %), and a 4 ps step 29.3.

## Slow and cold, and the retimed feedback

CI's ss corner is at 125 C, but the divider's delay against vdd is largest on slow transistors at 1.14 V
and -40 C. The row supply_jitter_cold takes the supply paths and the model there: at that corner the
blocks bench runs only the oscillator's curves, the pump's loop point, the model's lock points and the
supply decks (about 2,500 ngspice seconds). With supply_jitter at ss (125 C) the row is the worse of the
two ss temperatures.

Runs X1 and X2 are `signoff sim signoff/nesko.toml blocks --corner ss --at temp=-40 --samples 0 -j 1`, on
c062361 (fb from stage 3's mod latch through two inverters) and on fbdbe39 (fb retimed, doc/notes-
divider.md). Runs X3 to X6 are the same bench at `--corner tt,ff --at temp=-40,125 --at vdd=1.14` on
fbdbe39. All are of 2026-12-23 with NESKO_JOBS=7 or 6.

| figure | X1 ss, -40 C | X2 ss, -40 C | X3 tt, -40 C | X4 tt, 125 C | X5 ff, -40 C |
|---|---|---|---|---|---|
| supply jitter (ps peak to peak) | 26.09 | 19.96 | 11.38 | 11.01 | 12.08 |
| mode, worst frequency | 31, 0.82 MHz | 30, 1.66 MHz | 31, 4.68 MHz | 31, 3.89 MHz | 31, 4.03 MHz |
| other mode (ps) | 21.43 | 11.09 | 10.27 | 10.41 | 10.46 |
| oscillator share (ps) | 6.06 | 18.22 | 8.78 | 9.37 | 9.83 |
| divider share (ps) | 30.09 | 2.11 | 1.95 | 0.85 | 2.17 |
| out_buf share (ps) | 2.24 | 2.37 | 1.96 | 1.59 | 1.69 |
| divider delay (ps/mV) | -1.279 | -0.095 | -0.161 | -0.059 | -0.148 |

Every crossing but X2 is at 1.14 V. At ff, 125 C and 1.14 V (run X6) the pushing deck found no operating
point (the bias block's npn in source stepping and the transient operating point), so that crossing has no
supply figure. Run Y, .ci/run on a clean clone of 9d9c41a (2026-12-23), repeats X2's figures at ss and -40 C
to the digits shown and gives 11.5, 16.5 and 11.1 ps at tt, ss and ff. With the retimer the divider's share is 2.2 ps or less, and the oscillator's pushing sets
the figure everywhere. At ss and -40 C it gave 18.2 ps at N = 30 near 1.7 MHz, which left the row 0.04
ps of margin. Run AB, .ci/run on a clean clone of a256a65 (2026-12-25), on the drawing whose pair's guard
ring stands 0.04 um higher for M1.e, gives 20.15 ps there (oscillator 18.41 ps, N = 30, 1.66 MHz), over the
row by 0.15 ps (signoff/pending, supply_jitter_cold), and 11.5, 15.8 and 11.1 ps at tt, ss and ff.

## What sets the figure

- The oscillator path is the largest at tt and ff. The pushing seen by the loop is not the static 23
  MHz/V but about 80 MHz/V from 0.5 to 3 MHz and over 120 MHz/V above 10 MHz. Above their 300 kHz
  filters vvar2 and vvar3 follow the tank's common mode through the varactors' coupling capacitors (0.13
  and 0.24 of vdd at tt), and above about 3 MHz vvar1 and vtune follow it too (0.34 and 0.32 of vdd at
  100 MHz). The loop leaves 1 - H of it, so the share peaks near the crossover (2.5 MHz at tt).
- Before the retimer the divider alone took 0.9 (ff), 1.4 (tt) and 3.4 (ss) times the 0.3 ps/mV that the
  budget gives the divider, PFD and reference together, and it passed through H with the loop's peaking.
  It set the figure at ss, and at ss and -40 C it failed the row (X1). fb is now retimed on the CML side
  of the chain.
- out_buf is 2 times its budget, as its own row records.
- At ss clk_out does not toggle on the lock band's drive (the open clk_out rows), so the row has no
  figure there. The other paths give 22.1 ps at 0.28 MHz, already over the row.

The budget's 12 ps assumed 25 MHz/V of pushing at every frequency. The two changes that would meet the
row at every corner are a divider whose delay follows the supply less (its CML stages' swing and tails
from a regulated level) and varactor slices whose bias taps hold against the tank's coupling, a larger
tap capacitor or slice biases referred to the tank's common mode.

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
