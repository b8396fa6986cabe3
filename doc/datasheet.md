# NESKO datasheet

NESKO is an integer-N charge-pump PLL with an LC oscillator on IHP SG13G2. From a 200 MHz reference it
makes 6.0 GHz (N = 30) or 6.2 GHz (N = 31) at 1.2 V ± 5 % and -40 to 125 °C, as a differential CMOS
clock into 100 fF a side. This sheet describes the first cut of the whole loop: every analog block is a
schematic in transistors, and the controller, the noise and supply model and the drawn oscillator are
not built yet. Every figure below names the run that made it. The blocks and start-up figures come from
`signoff run signoff/nesko.toml` on commit 7f9d0b6 (run of 2026-12-20, 50 minutes on 7 workers), the
loop figures from `signoff sim signoff/nesko.toml loop --corner C` on commit 92ab2c2, which changes only
the loop bench; CI's `signoff run` repeats both. All are schematic figures.

## Changes from the published design

NESKO carries the synthesizer of "A wideband frequency synthesizer for a receiver application at
multiple frequencies" to SG13G2. What changed, and why:

| published design (section) | NESKO | reason |
|---|---|---|
| switched-capacitor array plus a switched inductor (3.1) | 3-bit binary cap_cmim bank only | a 5 % range needs no switched inductor |
| accumulation varactors | inversion-mode MOS varactors (sg13_lv_nmos rf cells, source and drain tied) in three AC-coupled slices on 0, 0.25 and 0.45 V | the kit's accumulation varicap stops an ngspice transient above 50 °C; three staggered slices keep the local gain near the chord (DR-7) |
| varactor gate on the tank | gate on vtune, channel AC-coupled to the tank | the channel needs 1.0-1.2 V of gate bias in the upper half of the window, which no ground-referred source gives at 1.14 V; the gain is then negative, and nesko_pll exchanges up and dn at the pump |
| fixed tank capacitance | mostly MOS capacitance with a small MIM share | MIM moves 10 % with the capacitor corner, the same way as slow MOS; the MOS capacitor moves the other way |
| prescaler and 128-255 chain (3.2) | four 2/3 cells (N = 16 to 31), the first two CML, the last two TSPC | 6.2 GHz input; the mod line between the CML stages stays CML (DR-6) |
| control-logic truth table (3.2, table 1) | rtl/mode_decode.sv, {cal, mode} to p[3:0] | the same idea for N = 30, 31 and 16 |
| off-chip filter, tens of kHz | on-chip rppd and cap_cmim third-order filter, 4 MHz closed-loop bandwidth | the PHY's digital neighbours put supply noise into the band |
| 16.368 MHz reference | 200 MHz | the PHY's reference |
| pump with an idle branch held by a buffer (3.3) | the same, with a 5-bit current trim and a forcing path to vset for calibration | holds the bandwidth across the oscillator's gain; DR-3 |

## Ports of nesko_pll

| port | direction | level | function |
|---|---|---|---|
| ref | in | CMOS | 200 MHz reference |
| clk_out, clk_outb | out | CMOS into 100 fF | the output clock |
| fb, fb4, q0, q1 | out | CMOS | feedback clock, its quarter and the quarter's Johnson state (for the controller) |
| clk | out | CMOS | ref / 2, the controller's clock |
| pherr | out | CMOS | 1 when ref and fb are apart by more than the lock detector's threshold |
| vtune | inout | analog | tuning voltage (observation) |
| en | in | CMOS | bias enable |
| b0-b2 | in | CMOS | band code; a set bit adds capacitance, so the frequency falls with the code |
| icp0-icp4 | in | CMOS | pump current code, Icp = (16 + code) x 12.5 uA at the nominal bias |
| p0-p3 | in | CMOS | divider control, N = 16 + p0 + 2 p1 + 4 p2 + 8 p3, from rtl/mode_decode.sv |
| force, vsel0, vsel1 | in | CMOS | force the filter to vset: 00 and 11 vmid (0.575 V), 01 vlo (0.35 V), 10 vhi (0.80 V) |
| vdd, vss | supply | 1.2 V ± 5 % | |

Port changes against the plan: bias has vsel0, vsel1 and vset (the vset select moved into the bias
block, beside the levels it selects); cp takes its idle-branch and forcing path from vset.

## Output clock

clk_out and clk_outb are specified into 100 fF a side at 6.25 GHz: high level at least 90 % of vdd,
low level at most 10 %, duty cycle 45 to 55 %. Measured by the blocks bench with vco_buf driven at
6.25 GHz like the tank:

| corner | high level | low level | duty | out_buf power |
|---|---|---|---|---|
| tt | 95.0 % | -1.9 % | 45.7-46.9 % | 4.03 mW |
| ss | 1.5 % (does not toggle) | 102.5 % | 93-100 % | 1.02 mW |
| ff | 104.3 % | -3.3 % | 48.5-48.6 % | 5.44 mW |

At ss out_buf does not toggle: the output clock is unusable at the slow corner in this cut, and the
rows stay open. out_buf's delay moves 0.135 ps/mV of its supply at tt (0.1 ps/mV budgeted).

## Results

| figure | tt | ss | ff | limit or budget |
|---|---|---|---|---|
| lowest band bottom (GHz) | 5.692 | 5.623 | 5.729 | at most 5.95 |
| highest band top (GHz) | 6.423 | 6.409 | 6.400 | at least 6.25 |
| smallest band overlap (MHz) | 234.8 | 220.9 | 244.9 | above 0 |
| largest band step (MHz) | 74.0 | 84.1 | 63.5 | at most 85 |
| smallest band span, 0.30-0.85 V (MHz) | 284 | 276 | 288 | at least 215 |
| smallest local Kvco (MHz/V) | 481 | 381 | 470 | at least 390 |
| local Kvco against chord | 15.8 % | 27.3 % | 16.6 % | at most 8 % (DR-7) |
| supply pushing (MHz/V) | 24.5 | 16.1 | 27.9 | at most 60 (stretch 25) |
| varactor load on vtune (fF) | 523 | 498 | 561 | part of C3 |
| divider counts at N = 16, 30, 31 (6.5 GHz) and 31 (6.2 GHz) | right | right | right | every count right |
| stage 2/3 and 1/2 mod-loop slack (ps) | 61.1 / 19.4 | -42.2 / 3.1 | 111.9 / 28.5 | at least 0 (DR-6) |
| divider latency, ref to fb (ps) | 336 | 460 | 270 | |
| pump current, code 0 / 16 / 31 (uA) | 198 / 395 / 579 | 176 / 351 / 514 | 225 / 449 / 657 | (16 + code) x 12.5 |
| pump up/down mismatch, 0.30-0.85 V | 0.96 % | 0.77 % | 3.36 % | at most 2 % |
| forced node error 0.2 us after a step (mV) | 0.62 | 1.16 | 1.39 | at most 2 (DR-3) |
| PFD reset pulse (ps) | 207.6 | 229.7 | 179.0 | 150-250 |
| lock detector wrong decisions | 0 | 0 | 0 | 0 (DR-5) |
| vlo / vmid / vhi (V) | 0.349 / 0.574 / 0.799 | 0.353 / 0.580 / 0.807 | 0.346 / 0.569 / 0.791 | 0.35 / 0.575 / 0.80 |
| bias supply rejection, 1 kHz / worst 0.1-100 MHz (dB) | 41.6 / 8.5 | 32.1 / 8.3 | 43.7 / 11.0 | at least 40 |
| oscillator start from a supply ramp (ns) | 178 | 304 | 112 | starts (ss at -40 C: 205) |
| bias levels within 5 mV after the ramp (ns) | 1925 | over 2000 | over 2000 | at most 500 |
| closed-loop bandwidth, N = 30 / 31 (MHz, model) | 4.18 / 4.20 | 3.46 / 3.60 | 4.59 / 4.49 | 3-5 |
| phase margin, N = 30 / 31 (deg, model) | 60.0 / 60.0 | 60.6 / 60.4 | 59.5 / 59.6 | at least 55 |
| band and pump code at lock, N = 30 / 31 | 4, 4 / 1, 2 | 3, 4 / 0, 2 | 4, 4 / 1, 2 | |

Loop bench at tt (`signoff sim signoff/nesko.toml loop --corner tt`, commit 92ab2c2, 2026-12-20, 50 minutes):

| figure | run | tt |
|---|---|---|
| locked, settling time, static phase error | settling run (behavioural oscillator and divider fitted at tt) | yes, 0.445 us, 4.0 ps (fb late) |
| model against transistors, worst difference | model from the same start | 31.4 % of the 100 ps step (20 % allowed) |
| count of 31 in every cycle | ten cycles of the whole transistor loop | yes (31 to 31) |
| C1's change, reference leading / lagging 100 ps | ten cycles of the whole transistor loop | -0.99 / +2.94 mV: the right sign |
| power, whole PLL | ten cycles of the whole transistor loop | 17.27 mW |

At ss and ff the settling runs locked (ss 0.38 us, 0.4 ps; ff 0.40 us, 10.3 ps, read from settle.txt of
`signoff sim signoff/nesko.toml loop --corner ss` and `--corner ff` on 92ab2c2, 2026-12-20), but the whole loop's start failed (ss: no fb edge within 8 ns after the transient
operating point; ff: no operating point), so the loop bench prints nothing there; signoff/pending
holds the rows.

The pump's transfer in transient (`python3 -m benches.pump --corner tt --gain 3 16`, 2026-12-20, on the
present cp and the bias block before its last tap change; doc/notes-pump.md)
is not yet Icp x error: the PFD and pump deliver 1.65 times it within +-20 ps and 1.2 times over
+-200 ps, with the charge at zero error under 1 fC at code 3 and -6.5 fC at code 16.

## Budgets against measured figures

Power at typical, from each block's bench (blocks run, tt), against the plan's budget:

| block | budget (mW) | measured (mW) |
|---|---|---|
| vco_core | 3.6 | 3.62 |
| vco_buf | 2.4 | 2.31 |
| div_chain (CML stages, converters, TSPC stages) | 7.1 | 6.13 |
| out_buf | 4.8 | 4.03 |
| cp | 0.8 | 0.69 |
| bias | 0.4 | 0.35 |
| pfd, lock_det, ref_div2, tspc_div4 | 0.4 | not measured apart (ref_div2 0.014, tspc_div4 0.009) |
| whole PLL, transistors | 19.5 (row: 36) | 17.27 (loop bench, tt) |

The start-up budget of 0.5 us for bias and oscillator is not met: the oscillator starts in 112-304 ns,
but the bias levels take 1.9 us or more to settle within 5 mV (bias notes 7-14). The lock-time row
is not built yet; it will take the measured settling time.

## Plots

doc/plots/tuning_tt.png (the eight bands at tt) and doc/plots/lock_tt.png (the settling run and the
whole transistor loop at tt) are drawn by `make plots` (benches/plots.py) from the loop bench's run
folder; each names its run in its title.

![tuning curves, tt](plots/tuning_tt.png)
![lock transient, tt](plots/lock_tt.png)

## Not built yet, and open

signoff/pending lists every open figure with its reason. Not built yet: the controller (nesko_ctrl),
the noise and supply model, the reference-spur bench, the drawn oscillator core and the flow. The
temperature change that the loop holds without recalibration is not yet measured.
