# Bias levels and jitter: design notes

The varactor levels vvar1-3 bias the oscillator's three AC-coupled varactor slices, each through 5 k a
side inside vco_core. The tank's common mode sits on vdd through the coil's centre tap and reaches each
slice's channel through its coupling capacitors, so a tap of high impedance lets the channel follow the
supply (DR-23). The taps are therefore held by large capacitors, fed from the regulated string through
slow filters that keep the string's noise off the varactors, and precharged at start-up by replica
followers so that they settle with the core rather than with their filters.

## Budget

| row or budget | limit | before | after |
|---|---|---|---|
| bias power at tt (the plan's budget) | 0.40 mW | 0.354 mW | 0.366 mW |
| bias_tap_hold: vdd to vvar1-3 at the core's ports, 0.1-20 MHz, tt / ss / ff | at most 0.05 | 0.275 / 0.300 / 0.246 | 0.042 / 0.046 / 0.041 |
| bias_slice_hold: vdd to each slice's channel, 0.1-20 MHz, tt / ss / ff | at most 0.05 | 0.549 / 0.599 / 0.490 | 0.375 / 0.438 / 0.315 |
| bias_settle: vmid and vvar1-3 within 5 mV after vdd, tt / ss / ff | at most 500 ns | 2590 / 3390 / 2036 ns | 1125 / 1440 / 850 ns |
| bias_rejection: worst tap at 1 kHz, loaded deck, tt / ss / ff | at least 40 dB | 42.8 / 33.3 / 44.8 dB | 42.8 / 33.3 / 44.8 dB |
| bias_rejection_band: worst tap over 0.1-100 MHz, loaded deck, tt / ss / ff | at least 40 dB | 9.3 / 9.2 / 9.5 dB | 14.9 / 12.0 / 16.8 dB |
| pump and bias share of the jitter at tt (the plan's noise budget) | 0.50 ps | 0.484 ps (run F) | 0.277 ps (blocks bench at tt) |

The plan gives the bias block no area. The new taps add 0.029 mm2 of cap_cmim (about 1.5 fF/um2): 51.5
pF in 34,300 um2, less the 5,700 um2 of the old 4, 4 and 0.5 pF.

## Design

The coupling that a tap must hold is the slice's coupling capacitors (about 1.3 pF on vvar1 and vvar3,
0.6 pF on vvar2, both halves), seen through the two 5 k resistors in parallel. Above a few hundred kHz a
capacitor at the tap divides it down by the capacitor ratio, at every frequency and corner alike, since
both are cap_cmim. A follower would need an output resistance of about 350 ohm at 20 MHz for the same
figure, some 100 uA a tap, which the 0.4 mW budget does not allow; a follower on the level at all times
was tried and also passed more noise and moved the levels (failures, levels 2).

| tap | level | source | filter | capacitor | corner |
|---|---|---|---|---|---|
| vvar1 | 0 V | vss through a short rppd (tens of ohms) | none | none | |
| vvar2 | 0.25 V | string tap sv2 | 68 k | 14.7 pF | 150 kHz |
| vvar3 | 0.45 V | string tap sv3 | 35 k | 36.8 pF | 120 kHz |

The taps carry no DC current, so their levels are the string's, unchanged. The filter corners include
the slices' own capacitance and sit below those of the former taps (300 kHz), so less of the string
regulator's noise near 1.6 MHz reaches the varactors. They also keep the string's own supply ripple near
0.3-1 MHz (its regulator's peak) off the taps: with a 300 kHz corner the tap figure was 0.068 at ss
(levels 5).

A filter this slow would take several microseconds to settle from zero, so each tap has a precharge. A
replica branch (5 uA from the core's mirror into a diode-connected NMOS on an rppd) sets a gate that a
4x follower at 20 uA copies onto the tap through a switch. The follower's sink is a resistor (22.5 k,
12.5 k), so its current tracks the replica's Vref/R current over the corners, and it is switched off with
the precharge. The replica resistors were trimmed so that a tap held by its precharge lies within 2 mV of
its level at tt and ff and within 4 mV at ss. A timer releases the precharge: about 0.3 uA from the core's
mirror charges 0.34 pF to an inverter's threshold, so it starts with the core and ends 0.86 us (tt),
1.13 us (ss) and 0.66 us (ff) after the supply ramp starts. It is cleared while en is low. In the operating
point the timer has run out, so the precharge is off and the DC levels and the small-signal paths are
those of the filters alone.

## Results

| figure | tt | ss | ff |
|---|---|---|---|
| vvar1, vvar2, vvar3 before (V) | 0, 0.2496, 0.4493 | 0, 0.2524, 0.4541 | 0, 0.2473, 0.4452 |
| vvar1, vvar2, vvar3 after (V) | 0, 0.2496, 0.4493 | 0, 0.2524, 0.4541 | 0, 0.2473, 0.4452 |
| bias_power_mw (bias_dc deck) | 0.366 | 0.316 | 0.426 |
| bias_tap_transfer_max | 0.042 | 0.046 | 0.041 |
| bias_slice_transfer_max (slice 1, 2, 3) | 0.375 (0.375, 0.183, 0.366) | 0.438 (0.438, 0.220, 0.431) | 0.315 (0.315, 0.151, 0.304) |
| bias_slice_transfer_above_max (20-100 MHz) | 0.821 | 0.851 | 0.781 |
| bias_psrr_loaded_db | 42.8 | 33.3 | 44.8 |
| bias_psrr_band_loaded_db (vhi near 1 MHz) | 14.9 | 12.0 | 16.8 |
| bias_settle_ns (the level that sets it) | 1125 (vmid) | 1440 (vmid) | 850 (vmid) |
| vvar2, vvar3 settling (ns) | 425, 557 | 801, 1028 | 399, 407 |
| bias_start_ok | 1 | 1 | 1 |

The levels agree with those before the change to 0.1 mV at every corner, since the taps carry no current.
Band 1's tuning curve at tt moves by 0.25 to 0.75 MHz over 0.30-0.85 V (6.42672 to 6.42597 GHz at 0.30 V,
6.25336 to 6.25303 GHz at 0.60 V). The taps alone settle within 0.43-1.03 us, so vmid, the string's own
start, sets bias_settle now: at tt it overshoots by 17 mV 0.8 us after the ramp, and at ss the core's
current itself is within 5 mV of itail only 0.8 us after vdd (bias 11 to 13). At ss at -40 C the start
settles in 1671 ns, and at ff at 125 C and 1.14 V in 980 ns.

`signoff sim signoff/nesko.toml startup --corner ss -j 1` (NESKO_JOBS=2, worktree at 95ba826, extracted
core, 2026-12-21) gives at ss bias_start_ok 1, bias_settle_ns 1439.8 and vco_start_ok 1 (vco_start_ns
180.0), and at ss at -40 C bias_start_ok 1, bias_settle_ns 1671.2 and vco_start_ok 1 (104.0 ns): the
review case of bias and oscillator started from vdd ramped from zero is met at both.

The varactor levels' noise at tt (noise_tail.sp) is 48 nV/sqrt(Hz) at 1 MHz and 20 nV/sqrt(Hz) at 1.6 MHz
on vvar3, against 116 and 63 before. Through model.noise's varactor term, with the gains of the supply
notes (434, 191 and 154 MHz/V) and a loop of 250 uA, 660 MHz/V, N = 31 and the plan's filter, the
levels' share of the jitter falls from 0.378 to 0.194 ps.

The blocks bench at tt (`NESKO_JOBS=2 signoff sim signoff/nesko.toml blocks --corner tt --samples 0 -j 1`,
worktree at 95ba826, extracted core, 2026-12-21, 1532 s) confirms these figures at its own lock point
(band 2, code 10, vtune 0.586 V) and gives the loop's:

| figure | run F (tt) | this change (tt) |
|---|---|---|
| jitter_rms_ps | 0.582 | 0.435 |
| jitter_pump_bias_ps | 0.484 | 0.277 |
| supply_jitter_pp_ps (worst frequency) | 15.85 (2.43 MHz, run K) | 14.45 (4.90 MHz) |
| of it the oscillator's share | 16.50 | 9.02 |
| lock_time_us (the controller waits the measured settling) | 13.03 | 11.56 |
| f_low_ghz, f_high_ghz | 5.794, 6.498 | 5.794, 6.497 |
| overlap_min_mhz, band_step_max_mhz | 241.6, 71.4 | 241.2, 71.3 |
| kvco_local_min_mhz_per_v, local gain at lock (N = 31) | 454.2, 647 | 454.8, 645 |
| pushing_mhz_per_v, c_vtune_ff | 30.2, 488 | 29.9, 489 |
| bias_tap_transfer_max, bias_slice_transfer_max | | 0.042, 0.375 |
| bias_psrr_loaded_db, bias_psrr_band_loaded_db | | 42.8, 14.9 |

The tuning figures move by under 1 MHz and 0.6 MHz/V. The supply figure of run K read the taps, this one
the slices' channels. Every other blocks row at tt holds its run F status.

Each slice's channel does not hold within 0.05 up to 20 MHz, and no tap can make it: with ideal sources
on vvar1-3 the channels still follow vdd by 0.372 (slice 1), 0.187 and 0.376 at 20 MHz at tt, through
the coupling capacitors and the core's 5 k. With these taps a channel stays within 0.05 up to about 2 MHz
(slices 1 and 3) and 3 MHz (slice 2). Above that only a regulated tank supply helps (failures, levels 6).

The supply model now takes each varactor level's ripple at its slice's channel (the mean of the two
halves), not at the tap, since the channel is what the varactor sees. With the static sensitivities at
tt of the supply notes, the pushing seen by the loop falls from about 97 to 40 MHz/V at 2.5 MHz and from
216 to 130 MHz/V at 10 MHz, and reaches 442 MHz/V at 100 MHz (424 MHz/V before the change on the same
terms; the former model, which read the taps, gave 80, 124 and 233 MHz/V).

Runs: the project's functions called by hand with two ngspice runs at a time, on corner folders from
nglib.setup whose netlist carries build/extracted/vco_core_merged.spice in place of circuits/vco_core.sp,
as signoff builds it: supply.bias_transfer and supply.bias_figures (band 1, code 16, vlock 0.575 V),
startup.bias_start (ff at 125 C and 1.14 V through pump.crossing), pump.bias_dc,
noise.tail_noise (band 3) and vco.tuning_run (band 1), on the circuits of 14d80e5 and the decks of
fd28f78, 2026-12-21. "Before" is the same with circuits/bias.sp of 40a5525. The blocks bench ran at tt
only (above); ss and ff come from the functions alone.

## Tail reference filter

The oscillator's tail (3 mA) is ib_vco (50 uA) mirrored 57/5 inside vco_core through a 5 k / 5 pF gate
filter (about 6 MHz), and the tail current moves the frequency by the current pushing (about
-7.7 MHz/mA). Whatever noise ib_vco carries below some 6 MHz therefore reaches the tank as frequency
noise, and the oscillator's share of the jitter misses its budget (signoff/pending, jitter_oscillator and
vco_tail_noise).

### Budget

Written before the design, from the plan's bias row and noise budget and the
specification's rows that the change can move. "Before" figures name their runs; "after" is filled in
from the runs of the Results below.

| row or budget | limit | before | after |
|---|---|---|---|
| oscillator share of the jitter at tt (the plan's noise budget, row jitter_oscillator) | 0.35 ps | 0.441 ps (run P); 0.438 ps (run T0) | 0.279 ps (run B4); 0.276 ps (run T1) |
| tail share of the oscillator's phase noise at 1 MHz, free-running, tt | (no row) | -93.2 dBc/Hz (run T0) | -97.5 dBc/Hz (run T1) |
| bias power at tt (the plan's budget) | 0.40 mW | 0.366 mW (Results above) | 0.366 mW (run P1) |
| bias_rejection: worst tap at 1 kHz, loaded deck, tt / ss / ff | at least 40 dB | 42.8 / 33.3 / 44.8 dB | 42.8 / 33.3 / 44.8 dB (run P1) |
| bias_settle: levels within 5 mV after vdd, tt / ss / ff (may not get worse) | at most 500 ns | 1125 / 1440 / 850 ns | 1383 / 1508 / 859 ns (run S3): worse |
| bias_start_ok, vco_start_ok at tt / ss / ff and ss at -40 C | 1 | 1 | 1 (run S3) |
| vco_start_ns: from the tail's release (vco_core's start_time row) | at most 250 ns | 144-161 ns at ss | 163 ns at ss, 97 / 79 / 112 at tt / ff / ss -40 C, unchanged (run S3) |
| supply_jitter, tt / ss / ff | at most 20 ps | 11.8 / 19.9 / 9.0 ps (run Q) | 12.88 / 19.23 / 12.74 ps (runs B4, B3, B5): met, 3.7 ps more at ff |

Run T0: `python3 /tmp/tail/noise_run.py tt base` (benches.noise's main() with the netlist of
build/extracted/vco_core_merged.spice in place of circuits/vco_core.sp, NESKO_JOBS=4, commit 4a4c37d,
2026-12-22, 218 s); its loop parameters are the bench's own (band 1, code 15, -593 MHz/V, ratio 1), not
the blocks bench's, hence 0.438 against run P's 0.441.

### Where the noise comes from

The noise_tail deck's .noise (v(s), the core's supply current through Htail) at tt, extracted core, band
1, vtune at vmid, with per-generator output at 0.1, 0.32, 1, 3.2 and 10 MHz (benches/decks/noise_tail.sp
with its .control replaced by `noise v(s) vtest dec 2 1e5 1e7 1`, the rest unchanged; commit 4a4c37d,
2026-12-22, 2 s). Shares of the tail current's noise power:

| source | 0.1 MHz | 1 MHz | 3.2 MHz | 10 MHz |
|---|---|---|---|---|
| tail current noise (nA/sqrt(Hz)) | 3.42 | 2.47 | 0.85 | 0.17 |
| core amplifier pair XMIA, XMIB | 33.6 % | 35.3 % | 22.2 % | 2.6 % |
| amplifier loads XML1, XML2 | 32.5 % | 20.7 % | 12.0 % | 1.4 % |
| R2 and R1 (rppd) | 16.0 % | 26.1 % | 17.0 % | 1.9 % |
| units XM1, XM2 | 13.5 % | 8.7 % | 4.9 % | 0.5 % |
| gate diode XMD and its sink XMX | 0.1 % | 4.9 % | 27.6 % | 31.9 % |
| ib_vco's own mirror XMO1 | 1.0 % | 0.7 % | 3.6 % | 21.8 % |
| vco_core's own devices | 2.4 % | 1.2 % | 5.5 % | 34.4 % |
| the whole bias block | 97.6 % | 98.8 % | 94.5 % | 65.6 % |

The reference core's loop (amplifier, R2, units) and the mirror gate's diode and sink set the noise of
the shared gate vg, and that is 94 % or more of the tail's noise up to 3 MHz; ib_vco's own mirror is a
few per cent. With the tail's part filtered in the model alone (run T0's data, model.noise.jitter, 95 %
of the tail's noise behind a first-order low-pass, 5 % left as it is), the oscillator's share is 0.30 ps
at a 1 MHz corner, 0.18 ps at 300 kHz and 0.15 ps at 200 kHz; with no tail noise at all it is 0.072 ps.
So a low-pass filter between vg and ib_vco's mirror gate reaches the sources, and ib_vco's mirror alone takes
it: the other mirrors keep vg as it is.

### Design

ib_vco's mirror XMO1 has a gate of its own, vgo: 330 k of rppd from vg and 1 pF of cap_cmim to vdd, with
XMO1's own 0.47 pF of gate (tt, weak inversion) a corner near 310 kHz, a decade under the loop's 4 MHz.
The capacitor goes to vdd, XMO1's source, so that above the corner vgo follows the supply as vg does.
The filter passes XMO1's own noise, its cascode's, vco_core's and the filter resistor's (kT/C over about
1.5 pF), so the capacitor sets how far the tail's noise falls. While the precharge timer runs (pre high,
t2 low) a transmission gate shorts the resistor, so the tail comes up with vg and not 0.5 us behind it;
in the operating point the timer has run out and the gate is off. No DC current is added.

The capacitor is small because vg charges it at start-up: vg falls 0.5 V from vdd with only the sink
XMX to pull it, and every picofarad on it through the bypass delays the core's start (failures bias
15: 5 pF behind 100 k delayed vg by some 120 ns at tt and bias_settle by 0.44 us; bias 16: a copy of
vg's generator to drive vgo at start-up left the block's DC solution depending on the solver's path).
Without the bypass, the resistor alone loads vg for microseconds and the levels settle later still
(a scratch variant of bias 15 without the gate: bias_settle 3169 ns at tt, and at ss the levels ended
6.7 mV off at 4 us, bias_start_ok 0).

### Results

| row or budget | limit | before | after (330 k, 1 pF) |
|---|---|---|---|
| oscillator share of the jitter at tt | 0.35 ps | 0.441 ps (run P); 0.438 ps (T0) | 0.279 ps (B4); 0.276 ps (T1) |
| tail share of the oscillator's phase noise at 1 MHz, tt | | -93.2 dBc/Hz (T0) | -97.5 dBc/Hz (T1) |
| oscillator phase noise at 1 MHz, free-running, tt | | -93.2 dBc/Hz (T0) | -97.4 dBc/Hz (T1) |
| jitter_rms at tt (the bench's own loop, ratio 1) | 1.5 ps | 0.532 ps (T0) | 0.409 ps (T1) |
| tail current noise at 1 / 3.2 MHz, tt (noise_tail.sp) | | 2.47 / 0.85 nA/sqrt(Hz) | 1.51 / 0.44 nA/sqrt(Hz) (N1) |
| bias power, tt / ss / ff (bias_dc deck) | 0.40 mW | 0.366 / 0.316 / 0.426 mW (P0) | 0.366 / 0.316 / 0.426 mW (P1) |
| bias_rejection at 1 kHz, tt / ss / ff | 40 dB | 42.8 / 33.3 / 44.8 dB (P0) | 42.8 / 33.3 / 44.8 dB (P1) |
| bias_rejection_band, tt / ss / ff | 40 dB | 14.9 / 12.0 / 16.8 dB (P0) | 14.2 / 11.7 / 15.7 dB (P1) |
| ib_vco against vdd at 0.1 / 0.3 / 1 / 3 MHz, tt (uA/V) | | 0.9 / 2.0 / 7.4 / 16.4 (P0) | 5.0 / 11.7 / 18.9 / 23.4 (P1) |
| the same at ss | | 1.6 / 4.3 / 13.0 / 16.1 (P0) | 5.3 / 12.2 / 20.2 / 19.8 (P1) |
| the same at ff | | 0.7 / 1.1 / 3.6 / 15.1 (P0) | 5.0 / 12.4 / 19.1 / 26.7 (P1) |
| bias_settle, tt / ss / ff / ss at -40 C | 500 ns, not worse | 1126 / 1440 / 850 / 1669 ns (S0) | 1383 / 1508 / 859 / 1705 ns (S3) |
| bias_start_ok, same cases | 1 | 1 / 1 / 1 / 1 (S0) | 1 / 1 / 1 / 1 (S3) |
| vco_start_ok and vco_start_ns, same cases | 250 ns | 1, 97 / 163 / 79 / 112 ns (S0) | 1, 97 / 163 / 79 / 112 ns (S3) |
| supply_jitter at ss (oscillator's share, worst frequency) | 20 ps | 19.9 ps (6.1, 1.3 MHz; run Q) | 19.23 ps (6.29, 1.26 MHz; B3) |
| supply_jitter at tt (oscillator's share, worst frequency) | 20 ps | 11.8 ps (run Q) | 12.88 ps (8.97, 3.76 MHz; B4) |
| supply_jitter at ff (oscillator's share, worst frequency) | 20 ps | 9.0 ps (run Q) | 12.74 ps (8.85, 3.55 MHz; B5) |

The oscillator's share meets its budget with 0.074 ps to spare, and the tail's phase noise at 1 MHz
falls by 4.3 dB; at 3.2 MHz, near the loop's bandwidth where the oscillator's jitter is made, the tail's
current noise falls from 0.85 to 0.44 nA/sqrt(Hz). What is left of it there is vco_core's own devices
(21 %), XMO1 (12 %), the filter resistor (19 %) and what passes the filter from vg (about 35 %). A
capacitor of 5 pF (bias 15) would give 0.239 ps by the model but costs the start-up.

Three costs:

- bias_settle gets worse at every corner, most at tt (+257 ns). vg falls some 25 ns later at tt, so the
  string's start-up ringing comes later too; its second overshoot of vmid at 1.4 us peaks at 0.5796 V,
  0.3 mV outside the 5 mV band around 0.5743 V, where before it peaked 0.7 mV inside it, so the settling
  time jumps to the ring's next crossing. The row was already unmet (1125 ns against 500).
- ib_vco follows vdd three to eight times more between 0.1 and 3 MHz. The core loop corrects every
  mirror's supply ripple through vg, and up to the filter's corner ib_vco's mirror now gets that
  correction only through the filter; the mirror's remaining paths (its cascode's gate vc among them)
  are no longer cancelled. Through the tail's pushing (about 0.44 MHz/uA at the reference) 20 uA/V is
  about 9 MHz/V on the oscillator, against 25-30 MHz/V of direct pushing; what it does to supply_jitter
  is the blocks bench's figure above: supply_jitter stays met at every corner, but it rises from 11.8
  to 12.9 ps at tt and from 9.0 to 12.7 ps at ff, where the oscillator's share (8.9 ps near 3.6 MHz)
  now sets it; at ss, where the divider's path sets it, the oscillator's share rises from 6.1 to 6.29 ps
  and the phasor sum falls from 19.9 to 19.23 ps.
- bias_rejection_band falls by 0.3 to 1.1 dB: XMO1's gate no longer holds vg to vdd at high frequency.

Runs (all on the extracted core: nglib.setup at the corner, with build/extracted/vco_core_merged.spice
in place of circuits/vco_core.sp, as signoff builds it; NESKO_JOBS=4; 2026-12-22; "before" is
circuits/bias.sp of 4a4c37d, "after" that of f94c22b):

- T0, T1: `python3 /tmp/tail/noise_run.py tt TAG`, benches.noise's main() with that netlist (band 1,
  code 15, -593 MHz/V, ratio 1, the bench's own loop), on 4a4c37d (218 s) and f94c22b (338 s).
- N1: noise_tail.sp alone at tt (band 1, vtune at vmid), f94c22b's bias.sp (6 s).
- P0, P1: supply.bias_transfer (band 1, code 16, vlock 0.575 V) with supply.bias_figures, and
  pump.bias_dc, at tt, ss and ff (5 to 15 s each).
- S0, S3: startup.measure by hand (`python3 /tmp/tail/startup_run.py CORNER TAG [TEMP]`), on 4a4c37d
  (120-188 s) and on f94c22b's bias.sp (the same devices, run from the working tree before the commit;
  146-300 s with four runs sharing four ngspice slots).
- B3: `NESKO_JOBS=4 signoff sim signoff/nesko.toml blocks --corner ss --samples 0 -j 1` on f94c22b
  (1380 s of bench, 23 min with signoff). The same run gives bias_rejection 33.3 dB and
  bias_rejection_band 11.7 dB at ss, as P1.
- S4: `NESKO_JOBS=4 signoff sim signoff/nesko.toml startup --corner ss -j 1` on f94c22b (215 s): bias_start_ok
  1, bias_settle 1507.7 ns, vco_start 164.0 ns at ss; 1704.9 ns and 112.0 ns at ss at -40 C, as S3.
- B4: the same blocks command at tt on f94c22b (1506 s of bench, 565 s of it the noise part; 25 min with
  signoff): jitter_oscillator 0.279 ps, jitter 0.409 ps (stretch 1.2 met), jitter_pump_bias 0.266 ps,
  supply_jitter 12.88 ps, bias_rejection_band 14.2 dB; the other tt rows keep run Q's status.
- B5: the same blocks command at ff on f94c22b (1440 s of bench): supply_jitter 12.74 ps, bias_rejection
  44.8 dB, bias_rejection_band 15.7 dB; the other ff rows keep run Q's status.

## Earlier tap filters

The varactor levels vvar2 and vvar3 are taps of the bias block's regulated string (doc/notes-pump.md,
Bias). They bias the oscillator's two upper varactor slices through 5 k a side, so any noise on them
moves the oscillator's frequency as vtune does, at 156 MHz/V (vvar2) and 188 MHz/V (vvar3) at typical.
The loop corrects it only below its bandwidth (4.17 MHz at typical), like the oscillator's own noise.

### Budget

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

### Trade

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

### Design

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

### Results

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

### Wait after the bias enable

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
