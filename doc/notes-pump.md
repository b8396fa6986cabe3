# Pump, PFD, lock detector, filter and bias: design notes

## Budgets

The targets below are the architecture's budgets at typical. The bench figure that judges each one is
named beside it; the results follow under each block.

| block | budget at typical | bench figure |
|---|---|---|
| bias | Vref/R on rppd; vlo 0.35 V, vmid 0.575 V, vhi 0.80 V; supply rejection at least 40 dB; starts from a ramp at every corner; 0.4 mW | vlo_v, vmid_v, vhi_v, bias_psrr_loaded_db and bias_psrr_band_loaded_db (supply bench), bias_start_ok, bias_power_mw |
| bias | four 50 uA outputs (ib_vco, ib_buf, ib_div, ib_cp) | ib_cp_ua |
| cp | Icp = (24 + code) x 6.25 uA, 150 to 343.75 uA; the trimmed code at least 3 steps inside 0 and 31 at every corner, band and mode | icp_code0_ua, icp_code16_ua, icp_code31_ua; model icp_code_margin_min, icp_code_margin_bands_min |
| pfd and cp | charge per cycle within 10 % of Icp x error at the static error and over +-200 ps, at code 16 | transfer_ratio_static, transfer_ratio_min, transfer_ratio_max |
| pfd and cp | the transfer's ratio within 3 % of its typical value over codes 4, 16 and 28 | transfer_spread_pct |
| cp | up/down mismatch under 2 % over out = 0.30 to 0.85 V | icp_mismatch_max_pct |
| cp | forced node within 2 mV of vset 0.2 us after each step, every corner | force_settle_err_mv |
| cp | 0.8 mW | cp_power_mw |
| loop_filter | R1 3.6 k, C1 80 pF, C2 4 pF, R3 2.5 k, C3 0.6 pF in all (the varactors' share included) | data "filter" |
| pfd | reset pulse 150 to 250 ps at every corner, shortest and longest, no dead zone, up and dn at the rails at zero error; 0.2 mW | pfd_reset_min_ps, pfd_reset_max_ps, pfd_height_min_pct |
| lock_det | pherr 0 at +-40 ps, 1 at +-100 ps and +-1 ns; 0.05 mA | lockdet_pherr_*, lockdet_wrong, ld_threshold_ps |

## Bias

The reference is a current-mode bandgap on two npn13G2 (1x and 8x emitters) in the form of Banba's
circuit: two cascoded PMOS units force equal currents into the two diodes, each with a 108 k rppd (R2)
in parallel, and a 16 k rppd (R1) in series with the 8x diode. Each branch then carries
I = (VBE + (R2/R1) x dVBE) / R2, about 10 uA, so every current in the block is a reference voltage over
an rppd resistor: Icp x R1 does not follow the resistor corner, and a level made as that current times
a string of the same rppd does not follow it either. We chose a bandgap over a PTAT or supply-derived
reference because the levels and the pump current must hold across -40 to 125 C at 1.14 V, where the
current-mode form still has 0.3 V of headroom above the diode at -40 C. R2/R1 was set for a flat vmid
over temperature (within +-0.5 % from -40 to 125 C at tt).

The error amplifier is a PMOS pair on the midpoints of the two R2 resistors (about 0.35 V), so it works
from 0 V input. Its output drives an NMOS sink that feeds a PMOS diode; the diode sets the mirror
gates, which therefore follow the supply. The cascode bias, the output mirrors and the string's
reference are all copies of a cascoded core unit.

Start-up: a copy of the 1x diode's current (a third npn13G2 with its base on the diode) lifts the
amplifier's output and pulls the cascode gates down until the diodes carry about 0.5 uA; a 0.5 uA
always-on tail keeps the amplifier alive while the core is off. While the start-up runs the amplifier's
output x sits on a switched NMOS diode of 1.5 sink widths, so the lift stops near x's final value
(25 mV above it at tt) instead of overdriving the sink; the core then comes on without the
over-current burst that stopped the oscillator's start transient at ff (failures bias 7 and 13).

The levels come from a 36-unit string (1.25 k, two 2.5 k rppd in parallel a unit, 20 uA) driven as a
low-dropout stage: a cascoded core unit into 14 units of 2.5 k gives a 0.35 V reference vr, far from the
supply, and a PMOS-input amplifier holds the string's vlo tap at it, with a quiet cascoded PMOS
current (25 uA at tt) into the top and an NMOS sink that takes the rest. Every level is the core's
current times an rppd ratio, so the string's own resistance and current do not set the levels.

The reference has 4 pF on its 35 k (140 ns): the core's mirror current carries 7 to 15 uA/V of supply
ripple between 1 and 3 MHz, and this filter is what cuts it; a larger one slows the start. The loop is
compensated by 0.5 pF Miller (the fastest settling of 0.5, 1 and 2 pF), and the tap filters (2.5 k and 0.5 pF each) are small,
because they load the string inside the loop: with 18 pF of tap capacitance the loop rang near
0.5 MHz and had to slew 10 pC from 15 uA (failure bias 10). The vvar taps also carry the oscillator's
coupling capacitors (about 1.3 pF a slice through 5 k), which do most of their filtering.

| output | level | notes |
|---|---|---|
| vlo, vmid, vhi | 0.35, 0.575, 0.80 V | 14, 23 and 32 units from ground |
| vvar1, vvar2, vvar3 | 0, 0.25, 0.45 V | the oscillator's slice biases; vvar1 is ground through 2.5 k |
| vset | vmid (00, 11), vlo (01), vhi (10) on vsel1 vsel0 | transmission gates into the pump's buffer input |
| ib_vco, ib_buf, ib_div, ib_cp | 50 uA | cascoded, 1/R: 45.5 uA at ss, 56 uA at ff |

A tap can be moved by 25 mV steps by changing the lengths of the two string segments beside it.

### Start-up from a supply ramp

`python3 -m benches.startup` (vco.start_up: bias, vco_core, coil and vco_buf, vdd and en ramped from
zero over 50 ns, no initial conditions, 2 us) and `python3 -m benches.pump --corner CORNER`
(bias_start: vdd over 2 us, en later) are the two start-up checks; bias_settle_ns is the time from vdd
at its final value to vmid and vvar1-3 within 5 mV of the operating point.

Levels, currents and rejection by pump.bias_dc and pump.bias_start, the start-up by vco.start_up, each
with `where = nglib.setup(CORNER, 'build/dev/biascore/CORNER')` (ss at -40 C through
`pump.crossing(where, temp=-40)`) and the circuits as they stand:

| corner | vlo / vmid / vhi V | vvar2 / vvar3 V | ib_cp uA | power mW | rejection 1 kHz dB | rejection 0.1-100 MHz dB | bias_start_ok |
|---|---|---|---|---|---|---|---|
| tt | 0.350 / 0.574 / 0.799 | 0.250 / 0.449 | 50.4 | 0.354 | 41.6 | 20.2 | 1 |
| ss | 0.353 / 0.580 / 0.807 | 0.252 / 0.454 | 45.4 | 0.306 | 32.1 | 15.6 | 1 |
| ff | 0.346 / 0.569 / 0.792 | 0.247 / 0.445 | 56.0 | 0.412 | 43.7 | 22.8 | 1 |

These are measured with the start-up clamp and equal the figures before it: the clamp is switched
off in operation.
vmid at tt was 0.5703, 0.5741 and 0.5768 V at -40, 27 and 125 C (6.5 mV span) before the clamp, which
does not conduct at the operating point; not rerun. The rejection at 1 kHz is the core's (its current
moves 1.1 %/V at tt), scaled by each tap's ratio to vr. Between 0.1 and 3 MHz the worst tap (vhi)
follows the core's current ripple through the 4 pF reference filter; the 40 dB band row stays unmet.

vco.start_up (2 us run):

| case | vco_start_ok | vco_start_ns | bias_settle_ns | bias_level_end_error_mv | note |
|---|---|---|---|---|---|
| ff | 1 | 112 | not given | 14.1 | runs to its end (it stopped at 227 ns before the clamp) |
| ss, -40 C | 1 | 205 | not given | 9.4 | runs to its end (it stopped at 449 ns before); 16 ns means within 5 mV at 1.0 us, vmid ripple +-10 mV |
| tt, ss | not rerun for the clamp | | | | before it: tt 1 / 276 ns / 1150 ns / 1.6 mV; ss 1 / 446 ns / not settled / 5.4 mV (1.2 us run) |

At ff and at ss at -40 C the end error is not a bias lag: each level's mean over 16 ns is within 5 mV of its operating point
from 0.6 us and within 0.7 mV from 1 us at ff, but vmid, which the start deck ties straight to the oscillator's
vtune, carries +-17 mV (ff) and +-10 mV (ss, -40 C) of the tank's swing through the varactors, and the
figure is the last sample.

Bias-only start deck (vdd and en over 50 ns, receiving diodes, the oscillator's varactor network with
its tail off; `python3 build/dev/biascore/work.py CASE`), bias_settle_ns before and with the clamp:

| case | before | with the clamp |
|---|---|---|
| tt | 693 | 731 |
| ss | 1210 | 1248 |
| ff | 664 | 537 |
| ss, -40 C | | 842 |
| ff, 125 C | | 506 |

The bias_settle row (500 ns) stays unmet after three attempts (failures bias 11 to 13). The burst is
gone, but three lags remain in series: the core comes on 100 to 200 ns after the ramp (x rises from
zero through 4 pF, the mirror gate's 4 pF of PMOS gates falls by 0.5 V), the cascode gate vc is held
at 0.2 V until the release and recovers with a 100 ns time constant (24 k and the cascode diode into
the cascode gates and XCVC), and the levels follow the core through the 140 ns reference filter. The
next steps are a bounded pull-down on vc during start (about 5 uA, so that vc starts near its final
value) and a capacitor across XRCB.

## Pump

The pump steers two always-on arrays, a PMOS source and an NMOS sink, either to the output or to an
idle branch that a unity-gain buffer holds at the output's voltage (the charge-sharing remedy of "A
wideband frequency synthesizer for a receiver application at multiple frequencies", section 3.3). Each
array has a 24-unit base and binary legs of 1 to 16 units, switched in series at the unit's drain (the
base carries an always-on twin of the switch), so Icp = (24 + code) x 6.25 uA. The NMOS unit is 2u/1u,
mirrored from the 50 uA at ibn by a diode of the same 2u fingers; the PMOS unit is 8u/1u, its gate set by
a matching amplifier that holds a 4-unit replica branch (source, switches, sink, 25 uA) at the output's
voltage, which is the same paper's remedy for up/down mismatch. Both amplifiers take 0.3 to 0.85 V at
1.14 V, so each has an NMOS and a PMOS pair.

The range follows the oscillator's measured gain. The band tables at tt, ss and ff (the oscillator's
tests/cases, run 1f4a4cb) give slopes of 400 to 667 MHz/V between the trim's levels (0.45 and 0.70 V)
over every band, so with the transfer's 1.07 the loop product of 400 uA x 350 MHz/V asks for 196 to 327
uA. Codes 3 to 28 (168.75 to 325 uA) cover 400 to 776 MHz/V; a step of 6.25 uA is 2.7 % at the typical
codes (3.7 % at code 3, 1.9 % at code 28). The two modes' trimmed codes sit near 7-13 at tt and ff and
near 15-20 at ss, so the typical code lies below mid-range: ss's slowest bands set the top of the
range. With the 2u
fingers in the array the diode must be of 2u fingers too: with the first diode (4.3u fingers) the
array's narrow-width shift made the sink 14 % weak against the PMOS side.

Each side drives its switches from its true input only (up or dn). The PMOS out switch's gate is the
NAND of up and forceb itself, and the NMOS out switch's gate an inverter after the NAND of dn and forceb;
each idle switch is driven from its out switch's gate. A steering switch conducts only in the last
0.2-0.3 V of its gate's swing (its source sits near the output's voltage), so each out switch's edges
are driven hard to the rail, and each idle switch lets go only once its out switch conducts: with a pass
gate beside the inverter the idle switch opened first, the sum node drooped by 70 mV, and the output
supplied its recovery, 5 to 10 fC a pulse. The steering switches are 24 um (PMOS) and 10 um (NMOS): at
vmid each has about 0.6 V of gate drive over its sum node, and near its weak end of the output range it
works as a cascode. The first cut's 60-80 um switches behind four driver stages took 170-195 ps to follow
a pulse, so each switch's on-time depended on the pulse before it (failures cp 4-7 and transfer 3-5).

The buffer is a folded rail-to-rail stage (both pairs into cascoded folding nodes, a stacked-diode sink
mirror so that both drains sit at one level) with a PMOS output stage and a 50 uA sink. When forced,
its input is switched from the output to vset, both input tails and the sink are raised (50 uA and
500 uA), and it drives the output and C1 through transmission gates; C1's gate is 64/128 um behind
150 ohm, which isolates the buffer from 80 pF. Force also gates up and dn off.

## Loop filter

| element | kit device | value at tt |
|---|---|---|
| R1 | rppd 2 x 27.64 um | 3.61 k |
| C1 | cap_cmim 73 x 73 um, ten plates | 80.1 pF |
| C2 | cap_cmim 51.6 x 51.6 um | 4.01 pF |
| R3 | rppd 2 x 19.07 um | 2.50 k |
| C3 | cap_cmim 7.2 x 7.2 um | 79 fF, plus 522 fF of varactors at tt |

The oscillator reports 522 fF on vtune at tt (498 at ss, 560 at ff), so the filter's own C3 is the
0.6 pF remainder at tt; C3 in all is then 0.58, 0.60 and 0.63 pF at ss, tt and ff.

## PFD

Two kit flip-flops (sg13g2_dfrbp_1, D tied high) with a NOR reset through an RC delay (4.05 k rppd into
a 1.2 x 1 um PMOS gate, about 15 fF). The kit flip-flop's reset-to-Q alone takes longer than the whole
pulse budget, so the outputs are gated: each output is its Q, delayed, NAND the reset, through an
inverter, and the pulse ends on rstb.

The width at zero error is the reset path's delay less the output delay. The output delay is a copy of
the reset path's own cells after its first inverter (nor2_1 with one input tied low, inv_1, inv_4,
inv_1, inv_2, inv_4), with a 6 um gate pair standing in for rstb's other loads, so the width is the RC
stage's share and one inverter, and the cells' delays, their layout wiring included, cancel. The RC
stage's gate capacitor moves a few percent with the MOS corner, where a MIM would add its own +-10 %
to rppd's (failures pfd 6). Each Q drives its reset inverter and its copy's NOR, and no gate that sees
both sides (failure transfer 1). rstb's inv_4 drives both resets and both output NANDs. upb and dnb are
plain inverters of up and dn; the pump takes up and dn only. Every net between cells carries an
estimated 2 fF of wire (rstb 5 fF), on top of the cells' own wiring that the benches take from the kit's
layouts.

## Lock detector

Each side asks whether its pulse rose before the other's delayed copy. The delayed copy is the pulse
through an inv_2, a 5.8 k rppd into a 22 fF NMOS gate and an inv_2; the straight copy passes the same
two inverters without the RC stage, so the threshold is the RC stage's share. Two cross-coupled nand2
cells (an arbiter) take whichever request rises first and hold it while both are high, and a nand2 SR
latch keeps the answer until the next cycle; pherr is the OR of the two sides' 'late' outputs.

Nothing samples against a flip-flop's setup. The kit flip-flop's setup for an output that has to change
is about 180 ps at ss, 125 C with the cells as drawn, and the samplers that stood here decided 50 ps or
more differently after an error than after lock (failures lock_det 8). The arbiter carries no memory of
the last decision: the ramps from lock and from an error switch within one 12 ps step of each other. It
needs the pulses only to outlast the threshold delay, which the PFD's 155 ps or more does about 2.5 times
over. A tie near the threshold can leave the arbiter undecided for a while; that lies between 40 and
100 ps, where either answer is allowed.

Figures from `python3 -m benches.pump --corner CORNER --lock` at tt, ss and ff (run D1) and
`python3 -m benches.crossings --stage pfd` at the four crossings (run D2), both on 6407774 with the kit's
cells as drawn (NESKO_JOBS=8, 2026-12-23). Widths at vdd / 2 and heights of up and dn in the two
zero-error cycles that open each ramp; thresholds from the ramps' 12 ps steps (midpoints), fb late /
fb early:

| case | wrong decisions | threshold from lock | threshold from an error | width (ps) | lowest height (% of vdd) |
|---|---|---|---|---|---|
| tt | 0 | 62 / 62 | 62 / 50 | 190.4-192.0 | 102.8 |
| ss | 0 | 74 / 74 | 62 / 62 | 243.8-245.7 | 102.4 |
| ff | 0 | 50 / 50 | 50 / 50 | 155.5-156.5 | 102.9 |
| ss_cold (ss, 1.14 V, -40 C) | 0 |  |  | 235.1-245.5 | 104.3 |
| ff_hot_low (ff, 1.14 V, 125 C) | 0 |  |  | 175.1-175.3 | 101.7 |
| ss_bcs_passives | 0 |  |  | 225.7-227.6 | 101.7 |
| ff_wcs_passives | 0 |  |  | 172.7-173.6 | 103.0 |

The crossings bench keeps the decisions at 40 and 100 ps and the widths, not the ramps' thresholds. The
widths leave 5.7 ps to 150 at ff and 4.3 ps to 250 at ss and -40 C (its first cycle, started from the
operating point; 235 ps in the cycles after), so the reset rows hold with little margin at both ends.

## Transfer and the rows at each corner

`python3 -m benches.pump --corner CORNER --model --folder build/dev/final/CORNER` on commit 913bb29
(2026-12-20, NESKO_JOBS=2, the three corners and the fault run side by side on a shared machine), with the
oscillator's band tables from its tests/cases (run 1f4a4cb), then `--again` on commit 16642a3, which
rebuilds the current table leg by leg and reruns the transfer's static figures and the model on the same
simulations (the code 4 and 28 ratios keep the first run's straight-line currents, within 0.35 % of the leg-by-leg ones):

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| icp_code0_ua / icp_code16_ua / icp_code31_ua | 146 / 242 / 330 | 129 / 213 / 292 | 167 / 276 / 378 | 150 / 250 / 343.75 nominal |
| icp_mismatch_max_pct | 1.23 | 1.22 | 3.28 | at most 2 |
| force_settle_err_mv | 0.597 | 0.734 | 1.2 | at most 2 |
| cp_power_mw | 0.533 | 0.445 | 0.642 | 0.8 budget |
| transfer_static_ps | -15.9 | -18.7 | -12.6 |  |
| transfer_ratio_static | 1.07 | 1.1 | 1.01 | 0.9-1.1 |
| transfer_ratio_min / transfer_ratio_max | 0.965 / 1.09 | 0.965 / 1.1 | 0.96 / 1.08 | 0.9-1.1 |
| transfer_ratio_code4 / code16 / code28 | 1.11 / 1.07 / 1.06 | 1.13 / 1.1 / 1.09 | 1.13 / 1.01 / 1.07 |  |
| transfer_spread_pct | 3.97 | 5.2 | 6.07 | at most 3 |
| bw_min_mhz / bw_max_mhz (model) | 3.8 / 4.16 | 3.59 / 3.69 | 3.85 / 3.99 | 3-5 |
| pm_min_deg (model) | 60.0 | 60.2 | 59.9 | at least 55 |
| band and code, N = 30 / N = 31 | 4 / 11 / 0 / 6 | 3 / 14 / 0 / 8 | 4 / 8 / 0 / 5 |  |
| kpd_n30_ua / kpd_n31_ua | 226 / 194 | 223 / 188 | 225 / 204 |  |
| icp_code_margin_min / icp_code_margin_bands_min | 6 / 6 | 8 / 8 | 5 / 5 | at least 3 |
| pump_wall_s | 2447 | 2424 | 2461 |  |

Charge per cycle at code 16 (fC) against Icp x (error - static error):

| error (ps) | tt | ss | ff |
|---|---|---|---|
| -200 | 42.93 (44.49) | 37.36 (38.70) | 49.64 (51.73) |
| -100 | 19.87 (20.32) | 17.18 (17.36) | 23.53 (24.12) |
| -50 | 8.28 (8.24) | 6.91 (6.68) | 10.29 (10.31) |
| -20 | 1.06 (0.99) | 0.31 (0.28) | 2.06 (2.03) |
| -10 | -1.52 (-1.42) | -2.03 (-1.85) | -0.74 (-0.73) |
| -5 | -2.85 (-2.63) | -3.20 (-2.92) | -2.24 (-2.11) |
| 0 | -4.17 (-3.84) | -4.39 (-3.99) | -3.76 (-3.49) |
| 5 | -5.49 (-5.05) | -5.57 (-5.06) | -5.15 (-4.87) |
| 10 | -6.73 (-6.26) | -6.74 (-6.12) | -6.77 (-6.25) |
| 20 | -9.30 (-8.67) | -9.07 (-8.26) | -9.55 (-9.01) |
| 50 | -16.48 (-15.92) | -15.62 (-14.66) | -17.72 (-17.30) |
| 100 | -28.13 (-28.00) | -25.87 (-25.33) | -31.09 (-31.10) |
| 200 | -51.07 (-52.17) | -45.61 (-46.68) | -57.15 (-58.71) |

Against the rows: the transfer at the static error lies within 0.9-1.1 at every corner (1.07, 1.10,
1.01); over +-200 ps it runs from 0.96 to 1.09 at tt and ff but reaches 1.103 at ss, at +20 ps, just past
1.1. The charge runs 7-10 % above Icp x error within +-20 ps of the static error and 2-4 % below it at
+-200 ps at every corner; the PFD alone adds under 1 ps to the width difference, so the rest is the pump's
own switching (sum nodes and the switches' charge at each edge), not yet taken apart. The static error is
-13 to -19 ps (fb early), from about 4 fC of charge at zero error that the sink delivers over the source.
The ratio at code 4 is 1.11-1.13 at every corner against 1.01-1.10 at codes 16 and 28, so the spread
against the trim's 1.07 is 4.0 / 5.2 / 6.1 % against the 3 % budget. The PFD reset pulse is 160-224 ps,
the lock detector makes no wrong decision, the forced node settles within 1.2 mV, and the up/down
mismatch is 1.2 % at tt and ss but 3.28 % at ff (at out = 0.30 V, as in the first cut). The model's rows
hold at every corner (3.59-4.16 MHz, at least 59.9 deg) with the trimmed code 5 or more steps from either
end in every band. pump_wall_s is 41 minutes a corner here, with the three corners, a fault run and other
users' runs on the machine (load 11-19 on 8 cores); the earlier runs of the 19-unit base took 19.4 (tt)
and 19.2 minutes (ss) with one other corner beside them. That is well over the 5 minutes aimed for at ss
with NESKO_JOBS=3: 24 decks, 17 of them transfer points of 3.6 reference cycles at a 5 ps step with the
whole bias block, are more than three slots can run in 5 minutes on this machine.

## Fault: pump trim leg

tests/faults/pump_trim_leg.patch draws leg icp3 with 32 units where 8 are meant, in both arrays. Applied to
a copy of this commit's tree and run as `python3 -m benches.pump --corner tt --model` there (2026-12-20),
then the model again on that run with the leg-by-leg current table:

| figure | product | with the fault |
|---|---|---|
| icp_code31_ua | 330.3 | 468.4 |
| Icp at code 11 (N = 30's trimmed code), uA | 212.0 | 351.9 |
| bw_n30_mhz | 4.16 | 7.00 |
| bw_max_mhz (row at most 5) | 4.16 | 7.00 |
| pm_min_deg (row at least 55) | 60.0 | 54.96 |

The code stays 11, because the controller counts only the oscillator; N = 31's code 6 does not use the leg
and keeps 3.80 MHz. A straight line through the measured codes (the first cut's table) spread the leg's
error over every code and hid it (bw 3.42-3.97 MHz in the same run), so the table is now built leg by leg
from code 0 and each leg alone, with code 31 as the check of their sum.

## Mismatch samples 4 and 7

Under the ten fixed mismatch seeds at typical (`signoff sim signoff/nesko.toml blocks --corner tt
--samples 10 -j 2`, first-cut circuits, 2026-12-20) samples 4 and 7 print 31.4 % and 33.5 % up/down
mismatch, the others 0.8-4.4 %. In both the large figure belongs to one code only: sample 4 at code 0
(dn 138 uA against up 183 uA, codes 16 and 31 at 3.5 %), sample 7 at code 16 (up 271 uA against dn
377 uA, codes 0 and 31 at 1-3 %). The pump is not the cause. pump_dc measures up and dn in separate
operating points, and in sample 4 the two operating points find the bias block in two different states:
in the up-only point the start-up detector node d sits at 0.38 V, its inverter holds the clamp on the
amplifier output (k, xbias) and the cascode pull-down on vc (0.19 V against 0.65 V), the core runs at
about a quarter of its current (VBE 0.653 V against 0.687 V) and ib_cp's diode sits at 0.332 V against
0.352 V; in the dn-only point the start-up is off and every level is right (`ngspice` on the sample's
own deck and header, run by hand). So the bias block with these mismatch draws has a second DC solution
with its start-up circuit half on, and the solver lands in it for one analysis of the sweep. Whether
that state also holds in a transient start is not known. The fix belongs to the bias block (a
start-up detector that cannot rest between its thresholds); the pump bench could also read ib_cp in
each of its operating points and refuse a spread.

## Bench

`python3 -m benches.pump --corner CORNER` (add `--temp T --vdd V` for a crossing) runs, at one corner,
in build/dev/pump/CORNER, the decks of benches/decks/ named below:

- bias (bias_dc.sp, bias_start.sp): operating point (levels, ib_cp into a receiving diode, power) and
  AC supply rejection of every tap, unloaded, at 1 kHz (bias_psrr_unloaded_db) and worst over 0.1-100 MHz
  (bias_psrr_band_unloaded_db), printed for comparison only, because the rejection rows read the supply
  bench's deck with every tap loaded as in the loop; start-up with vdd ramped from 0 in 2 us and en from
  0.5 to 2.5 us through 1 k, no initial condition, 8 us; bias_start_ok is 1 when ib_cp and vmid are within
  2 % and 5 mV of the operating point;
- pump (pump_dc.sp): ibn from the bias block's ib_cp; up-only and down-only currents at out = 0.575 V at
  codes 0, 1, 2, 4, 8, 16 and 31 in one control loop, the table built from code 0 and each leg alone
  (data "icp", with the worst residual at code 31); up and down swept over 0.25-0.9 V at codes 0, 16 and
  31 for the mismatch; the pump's own supply power at code 16, idle;
- force (force_settle.sp): bias, pump (code 16), filter, and the extracted vco_core with its coil on
  vtune (band 0, varactor taps from the bias block, ib_vco into its tail), steps by force and vsel through
  kit buffers at 0.1, 0.6, 1.1 and 1.6 us (0 to vmid, vmid to vlo, vlo to vhi, vhi to vmid), the filter
  starting from 0 V (.ic on the filter only); |vtune - vset| 0.2 us after each, from .meas;
- lock detector (lock_ramp.sp): ref and fb from PWL sources through sg13g2_buf_2, the control block
  writing each cycle's edges from the deck's list of errors; pfd and lock_det, and the PFD's up and dn
  into the pump at code 16 (exchanged, as in the loop) on the loop filter, which starts at vmid with the
  varactors' 0.52 pF on vtune; a 5 ps time step, one run for each sign of the error (fb late, then fb
  early); pherr from .meas late in each cycle; the PFD pulses of both outputs at zero error in both runs
  give pfd_reset_min_ps and pfd_reset_max_ps;
- transfer (benches/decks/transfer_point.sp, one run an error, the runs side by side): ref and fb from
  pulse sources with 50 ps edges through 100 ohm into sg13g2_buf_1, the bias block with the other blocks'
  mirror inputs as loads, pfd, lock_det and cp wired as in the loop (up and dn exchanged at the pump),
  the loop filter with the varactors' 0.52 pF on vtune, all nodes of the filter starting at vmid. fb
  trails ref by the error from the first edge; the charge through a 0 V source in series with the pump's
  output is integrated over the third and fourth reference cycles, each window centred on a reference
  edge, and the two must agree within 0.5 fC and 3 %. Code 16 at 0, +-5, +-10, +-20, +-50, +-100 and
  +-200 ps; codes 4 and 28 at +-10 ps;
- filter: R1 and R3 from DC, C1, C2 and C3 from a 1 MHz AC run with equal drive on all ports.

All decks run side by side through the runner's slots (NESKO_JOBS). The transfer figures are:

| figure | meaning |
|---|---|
| transfer_static_ps | error where the charge falls through zero, interpolated between the two points that bracket it |
| transfer_ratio_static | -dQ/de of that segment over the DC current at code 16 |
| transfer_ratio_min, transfer_ratio_max | Q / (-Icp (e - static)) over the points at least 20 ps from the static error |
| transfer_ratio_code4, _code28 | -dQ/de between -10 and +10 ps over that code's DC current (code16 is the static ratio) |
| transfer_spread_pct | largest departure of the three codes' ratios from the trim's TRANSFER_RATIO |

`--model` adds the model's rows on the measured pump table, filter and transfer, with tuning tables from
the oscillator's tests/cases/bands_CORNER.json when they are there and otherwise a stand-in shaped from
the first cut's figures (chord 650 / 610 / 720 MHz/V, local slope at vmid 650 / 620 / 680 MHz/V, band step
74 / 84 / 64 MHz at tt / ss / ff); the run says which it used. `--again` reruns the model alone on the
figures and data that the last run left in its folder (pump_record.json).

## Decks and their loads

The five decks that the bench once wrote as Python strings are plain decks under benches/decks/, and two
of them now drive or load their block as the loop does. lock_ramp.sp had eight kit nand2_2 and nor2_2
gates on up, upb, dn and dnb in place of the pump, whose steering gates put about 22 um of gate on up and
on dn (upb and dnb are not used). It now drives the pump itself, fed from the bias block's ib_cp at code
16, into the loop filter. force_settle.sp had one nmos of 166 rf cells with a 5 k feed on vtune. It now
carries the extracted core and its coil, so vtune sees the varactors with their coupling capacitors and
the bias block's vvar1-3 taps.

A 50 ohm resistor across the tank (Rhold) holds the core at its operating point in the forced-settling
deck. Without it the extracted core's small asymmetry starts the tank within the run, and 2 us of a running
6 GHz tank is out of the deck's reach (failures, pump bench 1). The steps on vtune are common to both
sides and do not reach Rhold. In the loop the core runs while forced, so its varactors load vtune with
their average over the swing. Neither this deck nor the model's vtune load (0.52 pF, taken at the
operating point) holds that.

The five decks before and after, each corner by hand: pump.measure with its transfer and filter runs left
out (a scratch driver, not kept), `where = nglib.setup(CORNER, FOLDER)` with the corner's netlist holding
the extracted core as signoff's does, NESKO_JOBS=2, 2026-12-22. Before is commit 8cf8160 with the Python
decks, after is commit 1b07ddb with the plain ones.

| figure | tt before | tt after | ss before | ss after | ff before | ff after | limit |
|---|---|---|---|---|---|---|---|
| force_settle_err_mv | 0.312 | 0.344 | 0.707 | 0.752 | 0.388 | 0.390 | at most 2 |
| icp_mismatch_max_pct | 1.23 | 1.23 | 1.22 | 1.22 | 3.28 | 3.28 | at most 2 |
| icp_code16_ua | 241.6 | 241.6 | 213.4 | 213.4 | 276.1 | 276.1 | |
| cp_power_mw | 0.533 | 0.533 | 0.445 | 0.445 | 0.642 | 0.642 | |
| bias_start_ok | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| bias_psrr_unloaded_db | 42.8 | 42.8 | 33.3 | 33.3 | 44.8 | 44.8 | comparison only |
| bias_psrr_band_unloaded_db | 14.5 | 14.5 | 11.7 | 11.7 | 16.2 | 16.2 | comparison only |

The decks whose loads did not change give the same figures to every printed digit (levels, currents,
mismatch, power, start-up). The core on vtune moves the forced error by at most 0.05 mV (the last step at
tt and ss, vhi to vmid). Every row that passed before still passes, and icp_mismatch at ff stays at its
pending 3.28 %. `signoff sim signoff/nesko.toml blocks --corner tt --samples 0 -j 1` on 7089e0c
(2026-12-22) gives the same tt figures for these rows. The PFD and lock detector of these runs were
replaced since; their rows are in the sections PFD and Lock detector above (runs D1 and D2).

The real loads cost time. Each lock run takes 130-163 s of ngspice against 89-111 s, and the forced
settling 16-20 s against 10-12 s (the same runs' ngspice_seconds.csv, the machine shared with three
other benches), 50 to 120 s more for each corner of the blocks bench. With the kit's cells as drawn and
the present PFD and lock detector a lock run takes 270-630 s of wall time (run D1, 14 runs on 8 slots).

The crossings bench calls the same functions. `python3 -m benches.crossings --crossing ff_hot_low --stage
pump` (NESKO_JOBS=2, 2026-12-22) was run on both commits; the other crossings were not rerun.

| figure, ff_hot_low | 8cf8160 | 1b07ddb |
|---|---|---|
| force_settle_err_mv | 1.44 | 1.40 |
| icp_mismatch_max_pct | 4.32 | 4.32 |

## Results

The block figures at every corner are in doc/datasheet.md (blocks bench, `signoff run` on commit 7f9d0b6);
the figures in the sections above name the runs that made them. Open figures are on signoff/pending.

## Up/down mismatch at ff

The budget is the architecture's for the pump: up/down mismatch under 2 % over out = 0.30-0.85 V at every
corner, with Icp = (24 + code) x 6.25 uA, the transfer within 10 % of Icp, the forced node within 2 mV of
vset 0.2 us after each step, the trimmed code at least 3 steps inside 0 and 31, and 0.8 mW.

The first arrays met the mismatch row at tt and ss but gave 3.28 % at ff (1.26 V, -40 C), at
out = 0.30 V. The cause was the matching amplifier, not the arrays (failure icp_mismatch 2). Near the
bottom of the range the NMOS pair is nearly off, and the PMOS pair had its output drain on vp itself, so vp
could not rise past the pair's tail node. At ff the array needs vp at 0.812 V while that node sits at
0.829 V, so the pair went into triode and the replica node settled 57 mV above out. Each PMOS pair drain now
has its own NMOS mirror: XMAP2's pulls on vp as before, and XMAP1's (XMAM3, XMAM4) pulls on the NMOS pair's
load diode, whose mirror drives vp from the rail. The replica then follows out within 4 mV over the whole
range at tt, ss and ff, and the largest mismatch left is the replica's scaling at code 0 near 0.85 V.

`python3 -m benches.pump --corner CORNER --model` with NESKO_JOBS=2 on the circuit of commit abd3613
(2026-12-21, the three corners side by side). The main columns are the circuit before the change (commit
eacc0d0): pump_dc and force_settle run alone at each corner through `pump.pump_dc` and `pump.force_settle`,
the transfer at ff through `pump.transfer` likewise, and the other transfer figures and the model's from the
run of commit 913bb29 above, which had the same pump but the bias block's earlier taps. The whole bench
was not rerun on eacc0d0.

| figure | tt, main | tt | ss, main | ss | ff, main | ff | limit |
|---|---|---|---|---|---|---|---|
| icp_mismatch_max_pct | 1.23 | 1.29 | 1.22 | 1.26 | 3.28 | 1.28 | at most 2 |
| icp_code16_ua | 241.6 | 241.5 | 213.4 | 213.4 | 276.1 | 275.8 | 250 nominal |
| icp_fit_residual_pct | 0.41 | 0.41 | 0.44 | 0.44 | 0.37 | 0.37 |  |
| transfer_ratio_static | 1.07 | 1.065 | 1.10 | 1.096 | 1.014 | 1.014 | 0.9-1.1 |
| transfer_ratio_min / max | 0.965 / 1.09 | 0.964 / 1.087 | 0.965 / 1.10 | 0.964 / 1.102 | 0.960 / 1.082 | 0.959 / 1.082 | 0.9-1.1 |
| transfer_spread_pct | 3.97 | 3.92 | 5.2 | 5.13 | 6.04 | 6.07 | at most 3 |
| force_settle_err_mv | 0.296 | 0.763 | 0.666 | 0.674 | 0.401 | 1.73 | at most 2 |
| bw_min_mhz / bw_max_mhz | 3.8 / 4.16 | 3.80 / 4.15 | 3.59 / 3.69 | 3.58 / 3.69 | 3.85 / 3.99 | 3.85 / 3.98 | 3-5 |
| pm_min_deg | 60.0 | 60.0 | 60.2 | 60.2 | 59.9 | 59.9 | at least 55 |
| icp_code_margin_min | 6 | 6 | 8 | 8 | 5 | 5 | at least 3 |
| cp_power_mw | 0.533 | 0.538 | 0.445 | 0.448 | 0.642 | 0.648 | 0.8 budget |

The mismatch row is met at every corner. The pump's current, the transfer and the model's rows move by less
than their last digit; at ff, where both circuits ran every transfer point, the charges agree within 0.18 fC. The
forced node's error after the first step (0 V to vmid) grows at tt and ff: with out held near 0 V before
that step the matching loop now keeps rep at out, which takes vp to 0.945 V at ff, and vp then needs about
0.25 us to come back to its 0.806 V through 10 pF. The buffer carries the array's shortfall meanwhile,
so the error 0.2 us after the step is 1.73 mV at ff against 0.40 mV before. The row still holds, with
0.27 mV to spare. A matching amplifier with three times the tail current (run by hand at ff) recovers
sooner but moves the error to the vlo-to-vhi step (1.14 mV), so it was not taken.

The change above was taken back: with it the whole transistor loop's operating point fails at ff (failures,
icp_mismatch 3), so circuits/cp.sp holds the pump of 394b398 and its 3.28 % at ff.
