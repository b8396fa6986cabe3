# Noise notes

The jitter figure comes from a phase-domain model (model/noise.py) fed with device noise and
sensitivities that the noise bench (benches/noise.py) measures at one corner. ngspice has no periodic
noise analysis and its devices are silent in transient, so every figure here is an estimate built from
.noise runs at fixed bias points and from small-signal sensitivities taken in transient. No figure is
the jitter of a noiseless transient.

## Budget

The architecture's noise budget at typical, written down before the first run. The specification's
row is 1.5 ps rms from 10 kHz to 100 MHz at typical (stretch 1.2 ps), counting the IP's own sources.

| source | how it is found | budget (ps rms) |
|---|---|---|
| oscillator (tank, core, tail, flicker up-converted) | .noise at the cycle's bias points, weighted by the ISF from charge kicks | 0.35 |
| pump and bias (thermal and flicker) | .noise of cp in lock-like bias, times its duty cycle | 0.50 |
| filter resistors | .noise of loop_filter | 0.20 |
| divider, PFD, ref path | .noise of the edge nodes over their slew | 0.30 |
| output buffer | .noise over its slew | 0.10 |
| total (root sum square), design target | | 0.70 |

The stated 200 MHz reference profile (-135 dBc/Hz at 10 kHz, -155 dBc/Hz floor) is added as a second
figure, jitter_with_ref_ps, and is not part of the row.

## Oscillator

The oscillator runs as in the loop: vco_core with the coil, vco_buf loaded by the divider's input
stand-in and by out_buf into 100 fF a side, the tail, buffer and divider currents and the varactor
levels from the bias block, vtune at vmid (0.575 V), in the band nearest N x fref at vmid (the band that
the band search keeps for N = 31).

- ISF. Two transients of the same deck run side by side: a reference, and one with 24 differential
  charge kicks of 10 fC (about 2 % of the tank's charge swing), one every 8 cycles plus 1/24 of a cycle,
  so that they step through the cycle. The difference of the two runs' zero crossings removes the
  integration's own phase drift. A kick moves the edges by a prompt step and by a tail, with a time
  constant of about 3.3 cycles, from the amplitude's recovery through the varactors (AM to PM). Both
  are fitted by least squares with one common time constant, and their sum is the kick's phase step.
  The largest sensitivity, 2.45e12 rad/C, agrees with 2 / (C V) of a tank of 1.32 pF a side and
  0.65 V differential amplitude, 2.33e12 rad/C.
  A least-squares Fourier series (6 harmonics) through the 24 points is the ISF s(phase) in rad/C.
- Tank noise. The tank nodes are held by voltage sources at 16 points of the reference run's last
  cycle. The noise current that the circuit drives into the sources is the tank's Norton current, and
  its differential part (i_p - i_n) / 2 at f0 is the white noise at that bias point. The oscillator's
  white phase noise is L(f) = mean(s^2 S) / (2 (2 pi f)^2) over the 16 points.
- Pair flicker. A pair device's flicker is one slow source that the cycle modulates, so it enters with
  the mean of s(phase) sqrt(S(phase, f)) over the cycle, not with the rms that white noise takes:
  L_pair(f) = sum over the two devices of mean(s sqrt(S))^2 / (2 (2 pi f)^2). benches/decks/noise_pair.sp
  holds the tank at the same 16 points with the core, coil and bias block alone (the held sources take
  every current at p and n, so the loads on them would only add their own noise) and keeps each noise
  generator's share. The bench sums the flicker generators of each pair device's fingers, which it finds
  in the netlist by their gate on one tank node and their channel from the other to the tail. ngspice
  takes seconds a frequency point with that output, so the deck reads the band's ends, 10 kHz and
  100 MHz, and the model draws a straight line in log-log between them; against one point a decade
  (schematic netlist, tt, a sine held at 0.55 V) that line is 1.2 dB high at 100 kHz. A device whose
  noise did not change over the cycle would meet the ISF's zero mean and give nothing, so only the
  cycle's asymmetry upconverts it.
- Tail and bias. The tail current's low-frequency noise (including the bias block's reference,
  mirrored through the tail's 6 MHz filter) turns into frequency noise through the current pushing,
  which two runs with the tail's reference moved by +-5 uA measure. The tail noise is the noise of the
  core's supply current at the balanced operating point, where the coil shorts the tank below some
  100 MHz.
- Varactor levels. Noise on vvar1-3 moves the varactors as vtune does. Each level's noise comes from
  the same operating point, and its gain from runs with that level alone moved by +-25 mV. vvar2 and
  vvar3 are taps of one regulated string, so the noise of their difference is also taken, and their
  cross spectrum adds in amplitude. It is counted with the pump and bias, shaped by the loop's
  high-pass like the oscillator.

## Loop sources

- Pump and bias. The pump at its trimmed code with up and dn both on and its output and C1 node held at
  vmid, fed by the bias block. The noise current into the held output is what the filter gets while
  both switches conduct. In lock they conduct for the reset pulse, measured from the PFD and pump at
  zero phase error (duty d = pulse / 5 ns). The window passes d^2 S(f) and folds the noise near each
  harmonic of fref into the band, d - d^2 in all, so white noise is scaled by d and flicker, far below
  fref, by d^2. The current is referred to the reference as i / Kpd, Kpd = ratio x Icp / 2 pi.
- Filter resistors. loop_filter with every node held at vmid gives the Norton currents of R1 and R3.
  The model solves the filter's three nodes for their open-loop voltage at vtune with the pump as an
  ideal current source, then applies Kvco / f and the loop's high-pass.
- Edges. Each counted edge is a cell held at its DC threshold (a DC sweep finds it) with its next
  stage as load. Up to 100 MHz the input-referred noise over the input slew is the edge's timing
  spectrum (flicker included). From 100 MHz to the cell's unity-gain frequency the input-referred noise
  over the input slew, and above it the output noise over the output slew, are wideband jitter that the
  200 MHz edge rate folds white into its Nyquist band. The slews come from a transient of the same
  cells. Counted edges: the reference buffer and, in its place, the divider's output inverter pair;
  each of the PFD's two delay gates on both sides; the divider's cml2cmos.
- Output buffer. out_buf's later stages are DC-coupled and sit at the rails at the operating point,
  so its edge is read at the self-biased first stage: the node's whole noise spectrum at its trip
  point over that node's slew in the oscillator run, at an edge rate of f0.

Reference-like sources (pump, edges, stated reference) are shaped by N^2 |H|^2, the oscillator and the
varactor levels by |1 - H|^2 and the filter by its own transfer. H is model/loop.py's closed loop with
the PFD's half-period delay, at Kpd = ratio x Icp / 2 pi. The PFD and pump's measured transfer is not
yet given to this model, so the ratio is 1 (Icp x 1) and the output says so.

## Bench and model

| call | takes | gives |
|---|---|---|
| benches.noise.measure(where, band=None, code=None) | the corner's run folder; the band and trim code, found as the controller would when not given | the device data below, the band and the operating point |
| model.noise.jitter(measured, loop) | the device data; icp (A), kvco (local gain at lock, Hz/V), n, filter (r1 c1 c2 r3 c3, the varactors' load in c3), ratio (PFD and pump transfer over Icp, default 1), power_w (optional) | the figures below |
| model.noise.shaped(measured, loop) | the same | L(f) of each source at the output, for the plot |

The device data hold f0, the oscillator's power, the ISF (phase, sensitivity), the tank's white Norton
current at 16 bias points, the tail current's noise and pushing, each varactor level's noise and gain,
the pump's noise with both switches on and its duty, the R1 and R3 Norton currents, and each edge's
timing spectrum and wideband jitter.

The figures are jitter_rms_ps and jitter_<source>_ps for oscillator, pump_bias, filter, edges and
out_buf, jitter_with_ref_ps and jitter_ref_ps, vco_pn_1mhz_dbc and vco_fom_db, pn_1mhz_dbc, and
jitter_fom_db where the power is given. `python3 -m benches.noise --corner tt` runs the whole part by
hand, with the loop's parameters found as the blocks bench finds them (band at vmid, trim code from the
counted chord and the pump's measured table, the measured filter and varactor load), and prints them
with noise_wall_s. measure with the band and code given took 287 s at typical with two ngspice runs at
a time, on a machine loaded by other work; the two ISF transients (about 130 s each there) set it.

The oscillator's three parts at 1 MHz, free-running, from `NESKO_JOBS=2 python3 -m benches.noise --corner
tt` on the schematic netlists (2026-12-22, the bench and circuits of e5c3da7): tail -96.7 dBc/Hz, tank white -112.3
dBc/Hz, pair flicker -142.4 dBc/Hz, together -96.5 dBc/Hz. The tail sets the oscillator's noise by
15.6 dB over the tank and the pair's flicker is 46 dB below it; the tail's noise stays an open item
(signoff/pending, vco_tail_noise).

The tail's noise is the bias block's reference loop on the shared mirror gate vg (the core amplifier's
pair and loads, R2, the units, and above 1 MHz the gate diode and its sink): 94 % or more of the tail
current's noise up to 3.2 MHz at tt, ib_vco's own mirror a few per cent (doc/notes-bias.md, Tail reference
filter, from noise_tail.sp's per-generator output). Since f94c22b ib_vco's mirror sits behind a 330 k / 1 pF
filter from vg (about 310 kHz), bypassed while the bias block's precharge timer runs. benches.noise's main()
at tt on the extracted core (`python3 /tmp/tail/noise_run.py tt TAG`, a scratch driver that puts
build/extracted/vco_core_merged.spice in place of circuits/vco_core.sp; NESKO_JOBS=4, 2026-12-22; band 1,
code 15, -593 MHz/V, ratio 1):

| figure | 4a4c37d (run T0, 218 s) | f94c22b (run T1, 338 s) |
|---|---|---|
| jitter_oscillator_ps (budget 0.35) | 0.438 | 0.276 |
| vco_pn_tail_1mhz_dbc | -93.2 | -97.5 |
| vco_pn_white_1mhz_dbc | -113.6 | -113.6 |
| vco_pn_pair_1mhz_dbc | -148.9 | -148.8 |
| vco_pn_1mhz_dbc | -93.2 | -97.4 |
| jitter_pump_bias_ps | 0.269 | 0.268 |
| jitter_rms_ps | 0.532 | 0.409 |

The blocks bench at tt on f94c22b (`NESKO_JOBS=4 signoff sim signoff/nesko.toml blocks --corner tt
--samples 0 -j 1`, 2026-12-22, 1506 s of bench, noise part 565 s), at its own lock point and measured
transfer ratio, gives the rows' figures: jitter_oscillator 0.279 ps (budget 0.35; 0.441 in run P), jitter
0.409 ps (row 1.5, stretch 1.2), jitter_pump_bias 0.266 ps.

## What is not counted

- The kit flip-flops' clock-to-output in the PFD, the PFD's own output gates, the CML 2/3 cells and
  the TSPC cells have no DC threshold that a source can hold from outside the cell, so their edge noise
  is not counted. The divider's output inverter pair (inside div_chain) is counted as a kit buffer's
  edge, like the reference buffer.
- The tank's noise is taken at f0 for every harmonic of the ISF. Nodes that the tank drives through
  coupling capacitors (varactor channels, bank) sit at their DC level, not at their level in the cycle,
  at the held bias points.
- The varactor levels' gain is the DC gain. Above some 30 MHz their coupling network rolls it off,
  which the model does not take, so that part is high.
- out_buf's flicker ahead of its DC-coupled stages is read only at the first stage.

## Results

All figures are model estimates from `NESKO_JOBS=2 python3 -m benches.noise --corner tt --plot
doc/plots/phase_noise_tt.png` on commit c95b7e2 (2026-12-20), schematic netlists at typical. The run
chose band 1 (6.197 GHz at vmid), lock at 6.201 GHz with a local gain of -658 MHz/V, and trim code 2
(223 uA), the loop at 4.17 MHz. The PFD and
pump's transfer is taken as Icp x 1, and the loop's power for the jitter FoM is the loop bench's
17.27 mW at typical (a parameter). The run took 385 s (noise_wall_s) with two ngspice runs at a time on
a machine loaded by other work, band scan and trim included; the same code gave the same figures on
commit aa504b4.

| source | budget (ps rms) | estimate (ps rms) |
|---|---|---|
| oscillator | 0.35 | 0.265 |
| pump and bias | 0.50 | 1.865 |
| filter resistors | 0.20 | 0.142 |
| divider, PFD, ref path | 0.30 | 0.039 |
| output buffer | 0.10 | 0.020 |
| total, 10 kHz to 100 MHz (specification: at most 1.5, stretch 1.2) | 0.70 | 1.889 |
| total with the stated reference profile | | 1.890 |

| figure | value |
|---|---|
| oscillator phase noise at 1 MHz, free-running | -97.3 dBc/Hz |
| oscillator FoM at 1 MHz (3.62 mW) | -167.6 dB |
| loop phase noise at 1 MHz | -88.7 dBc/Hz |
| loop jitter FoM, 10 log10[(jitter / 1 s)^2 (17.27 mW / 1 mW)] | -222.1 dB |
| ISF tail time constant, fit residual | 3.25 cycles, 0.36 fs |
| pump duty (reset pulse 208 ps over 5 ns) | 4.16 % |

The row is missed, and one term sets it. The bias block's varactor levels vvar2 and vvar3 carry 0.25
and 0.46 uV/sqrt(Hz) from 0.1 to 1 MHz (the string regulator's noise, peaking near 1.6 MHz), almost
fully correlated, and the varactors turn them into frequency at 156 and 188 MHz/V. That alone is
1.86 ps. Without it the other sources sum to 0.35 ps, half the design target.

Within the oscillator the tail sets the figure: the bias reference's noise, mirrored 57 times into the
tail through its 6 MHz filter (2.5 nA/sqrt(Hz) at 1 MHz), moves the frequency through the current
pushing of -7.7 MHz/mA. It gives -97 dBc/Hz at 1 MHz free-running, against -113 dBc/Hz from the tank's
white noise weighted by the ISF, and 0.25 of the oscillator's 0.265 ps.

What the model gives for a first-order filter on vvar2 and vvar3, with everything else as measured:

| vvar2 and vvar3 filter corner | none | 1 MHz | 300 kHz | 100 kHz | 30 kHz |
|---|---|---|---|---|---|
| jitter (ps rms) | 1.89 | 1.24 | 0.64 | 0.41 | 0.36 |

A filter near 300 kHz or below, or a quieter regulator, meets the row. The bias levels' settling time
(bias_settle) bounds how slow that filter can be.

doc/plots/phase_noise_tt.png shows L(f) of each source after its transfer through the loop, drawn by
that run. `python3 -m benches.plot_noise DATA PNG --run NAME` draws it again from the data that a run
leaves in build/dev/noise/CORNER/noise_measured.json.

![phase noise by source, tt](plots/phase_noise_tt.png)
