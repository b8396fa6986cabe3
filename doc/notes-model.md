# Model notes: loop, trim, phase step and mode decode

The model is a Python package (model/, NumPy and SciPy) with its tests in tests/test_model.py. This note covers
the phase-domain loop, the band search and pump trim that set its operating point, the phase-step response that
the loop bench compares with transistors, and the divider mode decode.

## Budget

The rows that the model judges, at every corner after trim, both modes:

| row | limit | design centre |
|---|---|---|
| closed-loop -3 dB bandwidth | 3 to 5 MHz | 4.0 MHz |
| phase margin, PFD half-period delay counted | at least 55 deg | 60 deg |
| loop-gain spread that the rows must hold | -24.6 % to +22.5 % | worst-case sum 19.8 % after trim |

Kpd is the PFD and pump's measured transfer at the corner: the slope of charge per reference cycle against
phase error at the static error, never the DC current. The trimmed code must lie at least 3 steps inside
0 and 31 at every corner, band and mode.

## Loop equations

The open loop is

    L(s) = Icp / (2 pi) x Zt(s) x 2 pi Kvco / s x 1 / N x exp(-s (T/2 + td))

with T = 1 / 200 MHz and td any measured extra delay. The filter's transimpedance from the pump to vtune is

    Y(s)  = s C2 + s C1 / (1 + s R1 C1) + s C3 / (1 + s R3 C3)
    Zt(s) = 1 / (Y(s) (1 + s R3 C3)) = (1 + s R1 C1) / (s (a2 s^2 + a1 s + a0))
    a0 = C1 + C2 + C3,  a1 = C2 (R1 C1 + R3 C3) + C1 R3 C3 + C3 R1 C1,  a2 = C2 R1 C1 R3 C3

The crossover is where |L| = 1. The margin is 180 deg plus the phase of L there. We take the type-2 loop's
-180 deg out before the principal angle, so the phase never wraps. The closed loop is H = L / (1 + L) from
reference phase to divided oscillator phase, and the bandwidth is the highest frequency where |H| falls through
-3 dB. Peaking is the largest |H| in dB. The error transfer is E = 1 / (1 + L).

## Known answers

Both cases run with Icp 400 uA, Kvco 350 MHz/V, N 30.5 and the half-period delay (`python3 -m pytest -q
tests/test_model.py`, tests `test_design_centre` and `test_failing_filter_of_the_review`).

| case | figure | stated | computed |
|---|---|---|---|
| design centre: R1 3.6 k, C1 80 pF, C2 4 pF, R3 2.5 k, C3 0.6 pF | crossover | about 2.5 MHz | 2.474 MHz |
| | phase margin | about 60 deg | 60.19 deg |
| | -3 dB bandwidth | about 4.0 MHz | 4.028 MHz |
| | peaking | about 1.5 dB | 1.498 dB |
| DR-1 failing filter: R1 5.5 k, C1 26 pF, C2 2 pF, R3 2 k, C3 1 pF | crossover | 3.6 MHz | 3.565 MHz |
| | phase margin | 48.7 deg | 48.73 deg |
| | -3 dB bandwidth | 6.3 MHz | 6.314 MHz |
| | peaking | 2.5 dB | 2.473 dB |

Every figure agrees with the stated one to its rounding. Where they differ it is in the placement quoted with
them. The design centre's zero is at 552.6 kHz (fc / 4.48, as stated), but the filter's two poles come out at
10.03 MHz (4.06 fc) and 123.6 MHz (50 fc), not 4.5 fc and 20 fc. The usual single-section estimates give
(C1 + C2) / (2 pi R1 C1 C2) = 11.6 MHz and 1 / (2 pi R3 C3) = 106 MHz. Below its own pole C3 adds to C2, which
lowers the first pole to about 10.2 MHz. The figures above come from the whole filter, so they do not depend on
the placement. For the DR-1 filter the zero is at 1.11 MHz, fc / 3.6 of the 4 MHz crossover that the plan had
aimed for, as the review says. Its poles are at 10.3 and 124.6 MHz, 2.6 and 31 times that crossover rather than
3.6 and 10 times.

The half-period delay costs 2.2 deg at the design centre (62.41 deg without it) and raises the bandwidth from
3.842 to 4.028 MHz, because it adds peaking. The bandwidth is 1.63 times the crossover at the design centre and
1.77 times for the DR-1 filter.

Closed-form checks in the tests: a second-order loop (C2 = C3 = 0, no delay) against wn, zeta, its crossover,
-3 dB point and peak, and an integrator loop (C1 of 1 F) whose crossover is Icp Kvco R1 / (2 pi N) and whose
margin is 90 deg less 360 fc T/2.

## Measured transfer

The PFD and pump are not a current source times the phase error: the first cut delivered 1.4-1.65 times
Icp x error near lock. `loop.Transfer(errors, charges, icp)` holds the charge per reference cycle against
phase error (fb minus ref) measured at one code, with that code's DC current. Its static error is where
the charge falls through zero (interpolated in the segment that brackets it), its slope is -dQ/de of that
segment, and its ratio is slope / icp. The bench measures the ratio at codes 4, 16 and 28 (at 16 the slope at
the static error, at 4 and 28 the chord over +-100 ps, transfer_spread_pct), and the loop rows take
Kpd = Icp(trimmed code) x ratio(trimmed code), the ratio on straight lines between the three codes
(`trim.ratio_at`) and held beyond them. The ratio moves with the code by up to 12 % (ff of run O: 1.135 at code
4, 1.014 at code 16), so carrying code 16's ratio to a code near 12 put the gain off by 4 %. At tt on
db629e3 (`signoff sim signoff/nesko.toml blocks --corner tt --samples 0`, 2026-12-22) the trimmed codes 17 and 14 take
1.065 and 1.073 where code 16 gives 1.066, and with the divider's latency (332 ps) the rows read
3.92-4.31 MHz and 59.18 deg against run O's 3.87-4.29 MHz and 59.48 deg. `Transfer.charge(error)` gives the whole curve, straight between the points and
extended along its end segments, for the time-domain model; `Transfer.scaled(icp)` moves it to another
code's current.

## Loop-gain budget after trim

The terms fixed for a corner and a mode add, so the budget is a worst-case sum. Each gain term is taken
against the trim's target, which carries the transfer's typical ratio (TRANSFER_RATIO) and the local
slope's typical ratio to the chord (LOCAL_TO_CHORD), both measured at typical. The gain terms multiply to
Icp x ratio x Kvco_local x R1 / N against 400 uA x 350 MHz/V x 3.6 k / 30.5.

| term | budget | actual term at a corner |
|---|---|---|
| count (+-1 of 27) | 3.7 % | exact slope over counted slope between the trim's levels, less 1 |
| half a trim step | 1.5 % | nominal Icp(code) x counted chord x both ratios over the product, less 1 |
| local slope against chord | 8 % | local slope at the settled vtune over the trim levels' slope x LOCAL_TO_CHORD, less 1 |
| N | 1.6 % | 30.5 / N, less 1 |
| Icp x R1 | 2 % | measured Icp(code) x R1 over nominal Icp(code) x 3.6 k, less 1 |
| pump transfer, codes and corners | 3 % | measured ratio over TRANSFER_RATIO, less 1 |
| worst-case sum | 19.8 % | sum of the magnitudes |

The rows hold from a gain of 0.754 (3.0 MHz) to 1.225 (5.0 MHz) at the design filter, -24.6 % to +22.5 %,
so a sum of 19.8 % leaves under 3 % for C1 and C2 (which move the zero and poles, not the gain). All
gain terms stacked one way give 0.816 and 1.213 (`trim.budget_ends`, test `test_budget_ends`).
`trim.budget_table(rows)` gives the table term by term for both modes at a corner, and the pump bench
prints it after the model's rows (`python3 -m benches.pump --corner CORNER --model`).

## Band search and trim

The band search runs at vmid = 0.575 V with the chain at 16. A 0.64 us window counts floor(f x 0.64 us / 16)
fb cycles, so one count is 25 MHz and the target is N x 8. Three binary steps keep the fastest band whose count
does not exceed the target. If its count is below the target, one more window on the next faster band follows,
and the band whose count is nearer the target is kept (a tie keeps the searched band). The band order is taken
from the counts, so a bank whose frequency falls with its code works too.

The trim counts the kept band at 0.45 V and 0.70 V (vmid -/+ 0.125 V) over 2.88 us windows (288 clk cycles,
one count 5.56 MHz). The counted slope is (count_high - count_low) x 16 / 2.88 us / 0.25 V. The pump's range
is Icp = (24 + code) x 6.25 uA, and the code is

    code = round(400 uA x 350 MHz/V / (Kvco_trim x TRANSFER_RATIO x LOCAL_TO_CHORD x 6.25 uA)) - 24
         = round(K / (count_high - count_low)) - 24,   K = 1008 / (TRANSFER_RATIO x LOCAL_TO_CHORD) = 942.06

held to 0..31, with the clamp reported as -1 (held at 0), 0 or +1 (held at 31). TRANSFER_RATIO is 1.07 (the
transfer at code 16, tt) and LOCAL_TO_CHORD 1.0. A measured Icp table sets only the current that the code makes.
The code stays the controller's, because the logic never sees the table and a mis-sized pump leg must move the
bandwidth rather than be trimmed away. The range check uses the same two counts: when the target count lies
outside them extended by half their difference either way (a lock point outside about 0.325-0.825 V) the model
raises `CalibrationError`, as the controller raises cal_fail.

The lock vtune is where the kept band's curve, a cubic spline through the measured points, reaches N x 200 MHz.
The local Kvco is the spline's slope there. The loop is then evaluated at the local Kvco, the trimmed code's
current times the measured transfer's ratio at that code, the mode's N, the corner's filter values and the
divider's latency from the blocks bench's divider at the same corner (`extra_delay`, 266-443 ps over the
corners in run O, about 0.5 deg at the crossover). The latency moves the margin and not the lock point, so
the blocks bench takes the lock points first, for the spur, supply and controller parts, and the loop rows
once the divider has run; a divider that gives no fb edge on the tank leaves the loop rows out. The rows also give
the trimmed code's distance from 0 and 31 for both modes (icp_code_margin_min) and the smallest distance over
the codes that every band's counted chord would get (icp_code_margin_bands_min); both must be at least 3.

With 8 bands 80 MHz apart at vmid and 650 MHz/V (test `test_rows_known_answer`), N = 30 keeps band 4 at
0.513 V and N = 31 keeps band 6 at 0.575 V; both count 29 and take code 11 (218.75 uA).

### The budget at each corner

`python3 -m benches.pump --corner CORNER --model --again` on the runs of the pump notes (commit 913bb29 and
the leg-by-leg current table of the next commit, 2026-12-20), with the oscillator's band tables (run 1f4a4cb);
each term in percent, both modes:

| term | budget (%) | tt, N = 30 / 31 | ss, N = 30 / 31 | ff, N = 30 / 31 |
|---|---|---|---|---|
| count | 3.7 | +0.91 / +0.08 | +0.15 / -0.28 | -1.69 / -1.28 |
| half trim step | 1.5 | +0.31 / -1.28 | +0.84 / -1.49 | -1.49 / -1.49 |
| local slope against chord | 8.0 | +3.51 / +0.48 | -9.00 / -6.02 | +6.92 / +6.29 |
| N | 1.6 | +1.67 / -1.61 | +1.67 / -1.61 | +1.67 / -1.61 |
| Icp x R1 | 2.0 | -2.91 / -2.74 | -3.96 / -3.81 | -0.91 / -0.79 |
| pump transfer | 3.0 | -0.40 / -0.40 | +2.50 / +2.50 | -5.19 / -5.19 |
| sum | 19.8 | +9.70 / +6.58 | +18.12 / +15.72 | +17.86 / +16.65 |
| trimmed code | | 11 / 6 | 14 / 8 | 8 / 5 |
| Kpd (uA) | | 225.9 / 194.0 | 222.9 / 188.0 | 224.7 / 203.9 |
| local slope (MHz/V) | | 627 / 693 | 506 / 604 | 677 / 746 |
| bandwidth (MHz) | 3-5 | 4.16 / 3.80 | 3.69 / 3.59 | 3.99 / 3.85 |
| margin (deg) | 55 | 60.0 / 60.4 | 60.2 / 60.4 | 59.9 / 59.9 |

Every sum stays under the 19.8 % budget. The local slope's term reaches -9.0 % at ss (N = 30, band 3), past
its 8 %; the pump transfer's term is -5.2 % at ff, past its 3 %, and Icp x R1 reaches -4 % at ss, because the transfer's ratio at code 16
moves from 1.07 at tt to 1.01 at ff. The typical codes (11 and 6) lie below mid-range, since the slowest bands
at ss set the top of the range (pump notes).

### Local slope against the chord

The loop's gain follows the local slope at the settled vtune; the first cut's trim counted the chord over
vlo-vhi (0.35-0.80 V). We compared the two on the oscillator's band tables at tt, ss and ff (tests/cases on
the oscillator's branch, generated by `python3 -m benches.vco --corner CORNER --cases`, run 1f4a4cb), at
each mode's lock point after the band search, with the model's spline:

| slope counted over | counts at 600 MHz/V, 1.92 us | local slope at lock over counted slope, tt / ss / ff (N = 30, 31) | spread |
|---|---|---|---|
| 0.35-0.80 V (vlo-vhi) | 32.4 | 1.020, 1.086 / 0.849, 0.927 / 1.086, 1.145 | -15 % to +15 % |
| 0.40-0.75 V | 25.2 | 1.012, 1.067 / 0.877, 0.936 / 1.060, 1.111 | -12 % to +11 % |
| 0.45-0.70 V | 18.0 | 1.008, 1.047 / 0.923, 0.956 / 1.030, 1.071 | -8 % to +7 % |
| 0.475-0.675 V | 14.4 | 1.006, 1.036 / 0.952, 0.969 / 1.013, 1.050 | -5 % to +5 % |

A correction of the chord by one measured ratio cannot help: the ratio moves from 0.85 at ss to 1.15 at ff,
because the varactor's C-V curve moves with the corner and the lock point with the band. We therefore chose
to count nearer vmid, at 0.45 and 0.70 V, where the ratio stays within the 8 % term at every corner and mode
and averages 1.0 (LOCAL_TO_CHORD = 1.0). The narrower span costs counts, so each window grows from 192 to
288 clk cycles (2.88 us): 27 counts at 600 MHz/V, 3.7 % a count, which the budget's count term now carries
(3.7 % instead of 2.9 %, a worst-case sum of 19.8 % against the rows' -24.6 % to +22.5 %). The lock-time
budget grows by 2 x 0.96 us to 13.6 us, still inside the 15 us row.

What the trim must count (for the controller): in the kept band, with the chain at 16 and the loop forced,
vset at 0.45 V then at 0.70 V, each settled for 0.2 us, one window of 288 clk cycles each starting on a
counted fb edge; code = round(942.06 / (count_high - count_low)) - 24 held to 0..31 with the clamp flag;
cal_fail when the target count N x 200 MHz x 2.88 us / 16 lies outside [count_low - d/2, count_high + d/2]
with d = count_high - count_low. The bias block must offer vset at 0.45 and 0.70 V (two string taps, which
move in 25 mV steps) besides vmid.

## Phase-step model

`step.settle` is event-driven. Reference edges fall at t = k T. The filter starts at rest at the lock vtune plus
dv, and the oscillator's phase is set so that, left alone, its first fb edge would fall at t = dphi (the
reference leads by dphi). The tri-state PFD turns the pump on from the first edge of a pair to the second, up when
the reference leads, optionally a measured delay later. Between events the filter moves exactly, in its modal
form, and nodes without capacitance are solved away. An fb edge falls where the integral of f(vtune) / N reaches
a whole cycle, found by three-point Gauss sub-steps of at most T/32 and Newton's method. The phase error of a
cycle is t_fb - t_ref, positive when the reference leads.

Checks in the tests:
- a second-order filter (C2 = C3 = 0) worked by hand for two cycles, including the ramp on C1 during each pulse
- a frequency offset alone, whose first error is N / (f0 + Kvco dv) - T
- a sampled small-signal loop built from the filter polynomials through SciPy alone, with the pulses as charge
  impulses: within 0.0004 % of a 1 ps step over 150 cycles, and 0.04 % of a 100 ps step
- the continuous loop with the half-period delay (`step.linear_step`, the delay by a 4th-order Padé) stays
  within 5.9 % of the step of the sampled loop and lags it by about one cycle

From the loop bench's start (20 mV off, 100 ps step) at the design centre, the error swings to -71 ps and stays
within 10 ps after cycle 125 (0.63 us). A 1000-cycle run takes about 0.4 s.

`step.mismatch_pct` gives the largest cycle-by-cycle difference between two error trajectories as a percentage
of the step, for the step_mismatch_pct figure.

## Mode decode

The decode follows the control-logic idea of "A wideband frequency synthesizer for a receiver application at
multiple frequencies" (section 3.2, table 1), where two mode bits set the chain's control bits. Here
N = 16 + p0 + 2 p1 + 4 p2 + 8 p3.

| cal | mode | p3..p0 | N |
|---|---|---|---|
| 0 | 0 | 1110 | 30 |
| 0 | 1 | 1111 | 31 |
| 1 | x | 0000 | 16 |

rtl/mode_decode.sv uses a conditional operator, so that an unknown cal gives an unknown p in simulation.
tb/mode_decode_tb.sv checks the four codes and an unknown input (`make decode`). `decode.write_include` runs the
RTL in Icarus and writes the loop deck's .param p0..p3 (0 or {vdd}), so those levels are never typed by hand.

## Interface for the benches

| call | returns |
|---|---|
| `trim.rows(bands, icp_table, filter_values, transfer=None, ratios=None, extra_delay=0.0)` | bw_min_mhz, bw_max_mhz, pm_min_deg, peaking_max_db, icp_code_margin_min, icp_code_margin_bands_min; modes (per N: band, vtune, kvco_local, kvco_chord, kvco_counted, code, icp, clamp, transfer_ratio, kpd, code_margin, bw_mhz, pm_deg, peaking_db, crossover_mhz, terms, gain); spread (budget, ends, budget_ends) |
| `trim.operating_point(bands, n, icp_table, filter_values, transfer=None)` | one mode's band, code and lock point, for the loop bench's preset codes |
| `trim.budget_table(rows)` | the worst-case budget term by term, with each mode's actual term and the sums |
| `trim.icp_for_kvco(kvco_chord, icp_table=None)` | (code, icp, clamp) |
| `loop.Transfer(errors, charges, icp)` | static_error(), slope(), ratio(), wide_ratios(), charge(error), scaled(icp) |
| `step.settle(curve, icp, n, filter_values, dv, dphi, cycles, extra_delay=0.0)` | cycle, t_ref, error, vtune (arrays), vlock, slips |
| `step.mismatch_pct(model_errors, measured_errors, step)` | percentage of the step |
| `loop.Loop(icp, kvco, n, filter).figures()` | crossover_mhz, pm_deg, bw_mhz, peaking_db |
| `decode.write_include(folder, cal, mode)` | path of the .param include |

bands is 8 lists of (vtune, f_hz), index = band code, each rising and spanning at least 0.35 to 0.80 V. icp_table is
32 currents in A, index = code, or None for the nominal steps. filter_values is a mapping r1 c1 c2 r3 c3 in ohm and
F, with C3 including the varactors' load. transfer is a `loop.Transfer` built from the pump bench's data["transfer"]
(errors in s, charges in C per cycle at data["transfer_code"]) and that code's current from data["icp"]; without
it the rows fall back to the DC current, which the blocks bench must not do. A curve for `settle` is a callable
taking arrays of volts, or points.
Every garbled or missing input raises.
