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
| loop-gain spread that the rows must hold | -22 % to +15 % | about 12 % after trim |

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

## Loop-gain spread at the design centre

Each gain term of the budget alone, either way, then stacked. The gain terms multiply to
Icp x Kvco_local x R1 / N against 400 uA x 350 MHz/V x 3.6 k / 30.5. C1 and C2 move the zero and poles, not the
gain, and are applied together.

| term | budget | bandwidth, low / high (MHz) | margin, low / high gain (deg) |
|---|---|---|---|
| count | 5 % | 3.82 / 4.24 | 60.4 / 60.0 |
| trim step | 3 % | 3.90 / 4.16 | 60.3 / 60.1 |
| local slope against chord | 8 % | 3.69 / 4.37 | 60.5 / 59.8 |
| N | 1.6 % | 3.96 / 4.10 | 60.2 / 60.1 |
| Icp x R1 | 2 % | 3.94 / 4.11 | 60.3 / 60.1 |
| C1 and C2 | 10 % | 4.04 / 4.02 (-10 / +10 %) | 60.0 / 60.2 |
| root sum square of the gain terms | 10.2 % | 3.59 / 4.47 | 60.5 / 59.7 |
| all gain terms stacked, C1 and C2 either way | -18.2 / +21.0 % | 3.25 / 4.95 | 60.0 / 58.7 |

The rows hold from a gain of 0.754 (3.0 MHz) to 1.225 (5.0 MHz), that is -24.6 % to +22.5 %, a little wider
than the -22 % to +15 % of the budget. The margin stays above 55 deg up to a gain of 1.7. So even the stacked
worst case of every term meets both rows at the design centre. The budget's "total about 12 %" lies between
the root sum square of the gain terms (10.2 %) and that with C1 and C2 counted as gain (14.3 %).

`trim.rows` gives the same table at each corner from measured curves: each term's actual value for each mode,
the modes at the low and high ends of the actual gain with their bandwidth and margin, and the stacked budget ends
above.

## Band search and trim

The band search runs at vmid = 0.575 V with the chain at 16. A 0.64 us window counts floor(f x 0.64 us / 16)
fb cycles, so one count is 25 MHz and the target is N x 8. Three binary steps keep the fastest band whose count
does not exceed the target. If its count is below the target, one more window on the next faster band follows,
and the band whose count is nearer the target is kept (a tie keeps the searched band). The band order is taken
from the counts, so a bank whose frequency falls with its code works too.

The trim counts the kept band at vlo = 0.35 V and vhi = 0.80 V over 1.92 us windows (one count 8.33 MHz). The
counted chord is (count_vhi - count_vlo) x 16 / 1.92 us / 0.45 V. The code is

    code = round(400 uA x 350 MHz/V / (Kvco_chord x 12.5 uA)) - 16 = round(604.8 / (count_vhi - count_vlo)) - 16

held to 0..31, with the clamp reported as -1 (held at 0), 0 or +1 (held at 31). A measured Icp table sets only
the current that the code makes. The code stays the controller's, because the logic never sees the table and a
mis-sized pump leg must move the bandwidth rather than be trimmed away. When the target count lies outside the
kept band's vlo-to-vhi counts the model raises `CalibrationError`, as the controller raises cal_fail.

The lock vtune is where the kept band's curve, a cubic spline through the measured points, reaches N x 200 MHz.
The local Kvco is the spline's slope there. The loop is then evaluated at the local Kvco, the trimmed Icp, the
mode's N and the corner's filter values.

With 8 bands 80 MHz apart at vmid and 450 MHz/V (test `test_rows_known_answer`), N = 30 keeps band 4 at
0.486 V and N = 31 keeps band 6 at 0.575 V. Codes 9 and 8 give 4.12 and 3.81 MHz, margins 60.1 and 60.4 deg.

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
| `trim.rows(bands, icp_table, filter_values)` | bw_min_mhz, bw_max_mhz, pm_min_deg, peaking_max_db; modes (per N: band, vtune, kvco_local, kvco_chord, kvco_counted, code, icp, clamp, bw_mhz, pm_deg, peaking_db, crossover_mhz, terms, gain); spread (budget, ends, budget_ends) |
| `trim.operating_point(bands, n, icp_table, filter_values)` | one mode's band, code and lock point, for the loop bench's preset codes |
| `trim.icp_for_kvco(kvco_chord, icp_table=None)` | (code, icp, clamp) |
| `step.settle(curve, icp, n, filter_values, dv, dphi, cycles, extra_delay=0.0)` | cycle, t_ref, error, vtune (arrays), vlock, slips |
| `step.mismatch_pct(model_errors, measured_errors, step)` | percentage of the step |
| `loop.Loop(icp, kvco, n, filter).figures()` | crossover_mhz, pm_deg, bw_mhz, peaking_db |
| `decode.write_include(folder, cal, mode)` | path of the .param include |

bands is 8 lists of (vtune, f_hz), index = band code, each rising and spanning at least 0.35 to 0.80 V. icp_table is
32 currents in A, index = code, or None for the nominal steps. filter_values is a mapping r1 c1 c2 r3 c3 in ohm and
F, with C3 including the varactors' load. A curve for `settle` is a callable taking arrays of volts, or points.
Every garbled or missing input raises.
