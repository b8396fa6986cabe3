# Bias levels and jitter: design notes

The varactor levels vvar2 and vvar3 are taps of the bias block's regulated string (doc/notes-pump.md,
Bias). They bias the oscillator's two upper varactor slices through 5 k a side, so any noise on them
moves the oscillator's frequency as vtune does, at 156 MHz/V (vvar2) and 188 MHz/V (vvar3) at typical.
The loop corrects it only below its bandwidth (4.17 MHz at typical), like the oscillator's own noise.

## Budget

| row or budget | limit | before this change |
|---|---|---|
| integrated jitter, 10 kHz to 100 MHz, at typical (specification) | at most 1.5 ps rms, stretch 1.2 | 1.889 ps |
| pump and bias share of it (architecture, noise budget) | 0.50 ps | 1.865 ps |
| total, design target (architecture) | 0.70 ps | 1.889 ps |
| bias_settle: levels within 5 mV of their operating point after vdd | 500 ns | 2792 ns at tt |
| bias_psrr_band_db: worst tap, 0.1 to 100 MHz | at least 40 dB | 8.5 dB at tt |

The figures before the change are from `NESKO_JOBS=2 python3 -m benches.noise --corner tt` on commit
c95b7e2 (doc/notes-noise.md), `python3 -m benches.startup --corner tt` and pump.bias_dc at tt, both on
commit 7a206e6.

Before the change the taps carried 0.25 and 0.46 uV/sqrt(Hz) from 0.1 to 1 MHz, almost fully correlated.
It is the string regulator's noise, which peaks near 1.6 MHz, and the 2.5 k and 0.5 pF tap filters (a
corner near 127 MHz) passed all of it. This term alone gave 1.86 ps.

## Trade

A low-pass on the two taps buys jitter with settling time. The model (model/noise.py on the data of the
run above, every other source as measured) gives:

| filter on vvar2 and vvar3 | total jitter (ps) | pump and bias (ps) | filter's own settling to 1.1 % |
|---|---|---|---|
| none | 1.89 | 1.87 | |
| first order, 300 kHz | 0.64 | 0.56 | 2.4 us |
| first order, 250 kHz | 0.58 | 0.49 | 2.9 us |
| first order, 200 kHz | 0.52 | 0.42 | 3.7 us |
| first order, 100 kHz | 0.41 | 0.28 | 7.3 us |

1.1 % is 5 mV of vvar3. The bias_settle row (500 ns) is missed by the string already, so the filter does
not decide that row. What it costs is lock time. The calibration budget (architecture, 15 us row) gives
the bias and oscillator start 0.5 us and keeps about 3 us of margin. The band search's first count
window opens 0.5 us after the bias enable, and the levels must have settled by then, since a count taken
while vvar3 is still 5 mV short reads about 1 MHz off. The controller's bias wait can therefore grow to
about 3.5 us at the slowest corner before the lock-time row is at risk. A 100 kHz filter cannot fit, and
300 to 250 kHz can.

Supply rejection gains as well. Above the filter's corner the taps follow the string's ripple less, by
the corner over the frequency, so bias_psrr_band_db improves on vvar2 and vvar3. It does not improve on
vlo, vmid and vhi, which keep their 4 pF taps and set the block's worst figure. The varactor network
puts about 1.3 pF (vvar3's slice) from the tank (at vdd below the tank's frequency) onto the tap through
5 k, so the tap capacitor must stay well above that, or the tap follows vdd above the corner.

## Design

Each varactor tap is a first-order filter of kit rppd and cap_cmim in place of the former 2.5 k and 0.5
pF. The taps carry no DC current (the varactors' bias resistors end on their reverse-biased source and
drain diffusions and on coupling capacitors), so a large series resistor leaves the levels as they are,
and the string sees a resistor rather than the capacitor, so the regulator's loop is not loaded.

| tap | resistor | capacitor | varactor network on the tap | corner at tt |
|---|---|---|---|---|
| vvar3 (0.45 V) | 100 k (rppd 0.5 x 196.6 um) | 4 pF (cap_cmim 52 x 52 um) | about 1.3 pF | 300 kHz |
| vvar2 (0.25 V) | 120 k (rppd 0.5 x 236 um) | 4 pF | about 0.6 pF | 290 kHz |
| vvar1 (0 V) | 2.5 k to ground, unchanged | 0.5 pF | | |

vvar1 is ground through 2.5 k and carries only that resistor's noise, so it needs no filter.

The corner includes the varactor network's capacitance, which reaches the tap through the slices' 5 k
bias resistors. A first sizing that left it out (6.4 pF) ran at 208 kHz and did not settle within the
start-up run at ss (doc/failures.md, levels 1). The corner near 300 kHz is the slowest that keeps the
levels' settling near 3.3 us at ss. A two-pole ladder was weighed in the model as well. For the same
settling it gains under 0.05 ps and needs two more devices a tap, so it was not used.

Three side effects were estimated. Above the corner the tap follows vtune through the
varactors' gate capacitance by about 5 % (vvar3) and 2 % (vvar2), which lowers the local gain at the
loop bandwidth by about 2 %. The supply reaches the tap through the tank's coupling capacitors by about
1.3 / 5.3 above the corner, where the former tap was held by the string up to some 35 MHz. The static
pushing does not change, since the DC levels do not.

## Results

| figure | before | with the filter | run |
|---|---|---|---|
| integrated jitter, 10 kHz to 100 MHz, tt (model) | 1.889 ps | 0.583 ps | A |
| of it pump and bias | 1.865 ps | 0.495 ps | A |
| of it oscillator | 0.265 ps | 0.270 ps | A |
| vvar3 noise at 1 MHz, at 1.6 MHz | 0.46, 0.79 uV/sqrt(Hz) | 0.12, 0.078 uV/sqrt(Hz) | A |
| vvar2 and vvar3 gain | 156, 188 MHz/V | 158, 190 MHz/V | A |
| bias_settle_ns, tt | 2792 | 2546 | B |
| bias_settle_ns, ss | 2107 | 3330 | B |
| bias_start_ok, tt and ss | 1, 1 | 1, 1 | B |
| bias_settle_ns, ff; ff at 125 C and 1.14 V; ss at -40 C | | 1998; 2273; 3114 | E |
| vco_start_ns, tt | 85 | 85 | B |
| f_low_ghz, f_high_ghz, tt | 5.6923, 6.4251 | 5.6917, 6.4251 | D |
| band_span_min_mhz, overlap_min_mhz, tt | 284.9, 235.3 | 285.5, 236.0 | D |
| kvco_vmid_b1_mhz_per_v, kvco_local_min_mhz_per_v, tt | -660.6, 480.7 | -663.0, 480.9 | D |
| kvco_chord_dev_max_pct, tt | 16.14 | 16.32 | D |
| c_vtune_ff, pushing_mhz_per_v, tt | 523.1, 24.88 | 520.4, 24.77 | D |
| bias_psrr_band_db (worst tap, vhi), tt | 8.5 dB | 10.2 dB | C |
| vvar2, vvar3 rejection 0.1 to 100 MHz, tt | 20.8, 15.3 dB | 37.4, 30.1 dB | C |
| bias_psrr_db (1 kHz), tt | 41.6 dB | 41.6 dB | C |
| vvar2, vvar3 at tt | 0.2496, 0.4493 V | 0.2496, 0.4493 V | C |

The "before" jitter figures are doc/notes-noise.md's (commit c95b7e2). The other "before" figures are
from the same runs on commit 7a206e6, and every "with the filter" figure from the tree of commit 0b944da
(2026-12-20).

- A: benches.noise's measure and model.noise.jitter at tt, two ngspice runs at a time, as `python3 -m
  benches.noise --corner tt` runs them (434 s). The bench's own main stops before printing, because
  vco.varactor_capacitance now returns the run time as well, so the same steps were called with its
  first value.
- B: `NESKO_JOBS=2 python3 -m benches.startup --corner tt` and `--corner ss`.
- C: benches.pump.bias_dc at tt, called alone with `where = nglib.setup("tt", FOLDER)`.
- D: `NESKO_JOBS=2 python3 -m benches.vco --corner tt` (457 s and 480 s).
- E: benches.startup.bias_start alone, with `where = pump.crossing(nglib.setup(CORNER, FOLDER), temp=T,
  vdd=V)` for the crossings.

The tuning figures move by 0.5 % or less (the local gain at vmid by 0.4 %).

The jitter row is met at typical in the model, and so is the stretch row, and the pump and bias share is
within its 0.50 ps budget. The filter also takes most of the string's ringing off vvar2 and vvar3. vmid
settles faster than before (within 5 mV 1722 ns after the ramp starts at tt, against 2841 ns), probably
because the string no longer carries the varactor networks through 2.5 k. So at tt the levels settle
earlier than before, and at ss vvar3 now sets the figure.

The band-rejection row stays unmet. vhi, vmid and vlo keep their 4 pF taps behind 2.5 k (they hold the
pump buffer's input through the select), and the string regulator's peak near 1.6 MHz sets them.

## Wait after the bias enable

The levels are within 5 mV 2.55 us (tt), 3.33 us (ss, the slowest case run), 3.11 us (ss at -40 C) and
2.0 to 2.3 us (ff, ff hot at low supply) after vdd and en reach their level. The controller must wait
3.5 us after the bias enable before the band search's first count window, in place of the 0.5 us in the
calibration budget. This takes 3.0 us of the lock-time budget's margin of about 3 us. Before the change
the same 5 mV criterion needed 2.8 us (tt, vmid's ringing), so the filter adds about 0.5 us to the wait
at the slowest corner measured.

A middle slice of 16 varactor cells in place of 12, a change under way in vco_core, adds about 0.2 pF to
vvar2's tap. With it the start-up settling is unchanged (2545 ns at tt, 3329 ns at ss,
benches.startup.bias_start with that vco_core), since vvar3 sets it. The jitter estimate at tt is then
0.579 ps, of it 0.503 ps from pump and bias, at a local gain of -694 MHz/V and a loop bandwidth of 4.42
MHz (run A's steps with that vco_core, 2026-12-20).
