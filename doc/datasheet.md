# NESKO datasheet

NESKO is an integer-N charge-pump PLL with an LC oscillator on IHP SG13G2. From a 200 MHz reference it
makes 6.0 GHz (N = 30) or 6.2 GHz (N = 31) at 1.2 V ± 5 % and -40 to 125 °C, as a differential CMOS
clock into 100 fF a side. This sheet describes the third cut: every analog block is a schematic in
transistors, its kit cells taken from Magic's extraction of the kit's own cell layouts, except the oscillator core, which is drawn and simulated from its extracted netlist in every
bench that carries it; nesko_ctrl calibrates the loop unattended; the model takes the measured pump
transfer and estimates the jitter by source and by supply path; a spur bench gives the reference spur; and
nesko_ctrl goes through the kit's stock OpenROAD flow.

Run Y is `signoff run signoff/nesko.toml` inside .ci/run on a clean clone of 9d9c41a (2026-12-23, 8 cores, 60
minutes for the whole .ci/run), with fb retimed on stage 2's CML output and the supply row at ss and -40 °C; the
loop, output-clock and power tables are its own, README.md shows its table, and it repeats run U's
calibration, pump, spur and jitter figures to the digits shown but for the margin noted below. Run U is `signoff run signoff/nesko.toml` inside .ci/run on a clean clone of 963fbc6 (2026-12-23, 8 cores, 53
minutes for the whole .ci/run), with the PFD's output delay a copy of its reset path, the arbiter lock detector,
every kit cell from its extracted layout and the transfer deck at 2.5 ps; the calibration, pump, spur and jitter
tables are its own, and it repeats run R's range, overlap, step, span, local-gain and pushing rows to
the digits shown. Run R is `signoff run signoff/nesko.toml` inside .ci/run on a clean clone of 275b52f (2026-12-22,
8 cores), with slice 2 at 20 cells, XC4 at 3.3 um and ib_vco's mirror behind its noise filter; the oscillator and
drawn-core tables are its own (the drawn core's from run V1, signoff run signoff/vco_core.toml on ef03ee1, whose
figures runs R and U repeat within 0.1 MHz, 1 mV and 1 ns). Run Q is `signoff run signoff/nesko.toml` inside .ci/run on a clean clone of d60520b (2026-12-22, 8 cores), with the
wide-rail drawing of the core, the tuned out_buf, the pump bench's plain decks and both supply modes; run P is the
same on aaf50bb, with the same circuits and benches, whose sign-off failed only on a pending row left behind. Run O is
`signoff run signoff/nesko.toml` inside .ci/run on a clean clone of bfa6e38 (2026-12-22, 8 cores,
52 minutes for the whole .ci/run), with the RF drawing of the core, its gate fringe restored, the
precharged low-impedance varactor taps and the 2.5 us bias wait. Run L is the
same on acf8319 (2026-12-21) with the channel drawing, run F on d0d2cbf with the filtered taps, and run E
on d70a10c with the schematic core and its estimated wire loads. A table names its run. signoff labels a
row "on the schematic" whenever any block of its bench is a schematic, which is every row of the loop
configuration; README's table adds where each figure comes from.

## Changes from the published design

NESKO carries the synthesizer of "A wideband frequency synthesizer for a receiver application at
multiple frequencies" to SG13G2. What changed, and why:

| published design (section) | NESKO | reason |
|---|---|---|
| switched-capacitor array plus a switched inductor (3.1) | 3-bit binary cap_cmim bank only | a 5 % range needs no switched inductor |
| accumulation varactors | inversion-mode MOS varactors (sg13_lv_nmos rf cells, source and drain tied) in three AC-coupled slices on 0, 0.25 and 0.45 V, the upper two filtered near 300 kHz | the kit's accumulation varicap stops an ngspice transient above 50 °C; three staggered slices keep the local gain near the chord (DR-7) |
| varactor gate on the tank | gate on vtune, channel AC-coupled to the tank | the channel needs 1.0-1.2 V of gate bias in the upper half of the window, which no ground-referred source gives at 1.14 V; the gain is then negative, and nesko_pll exchanges up and dn at the pump |
| fixed tank capacitance | mostly MOS capacitance with a small MIM share | MIM moves 10 % with the capacitor corner, the same way as slow MOS; the MOS capacitor moves the other way |
| prescaler and 128-255 chain (3.2) | four 2/3 cells (N = 16 to 31), the first two CML, the last two TSPC, and fb retimed on the second CML cell's output | 6.2 GHz input; the mod line between the CML stages stays CML (DR-6); fb's delay must not follow vdd (DR-38) |
| control-logic truth table (3.2, table 1) | rtl/mode_decode.sv, {cal, mode} to p[3:0] | the same idea for N = 30, 31 and 16 |
| off-chip filter, tens of kHz | on-chip rppd and cap_cmim third-order filter, 4 MHz closed-loop bandwidth | the PHY's digital neighbours put supply noise into the band |
| 16.368 MHz reference | 200 MHz | the PHY's reference |
| pump with an idle branch held by a buffer (3.3) | the same, with a 5-bit current trim, Icp = (24 + code) x 6.25 uA, and a forcing path to vset for calibration | holds the bandwidth across the oscillator's gain; DR-3, DR-9 |
| band selection by hand | nesko_ctrl: binary band search with a neighbouring-band window, pump trim counted at 0.45 and 0.70 V, lock and loss-of-lock detection, registers | the clock must boot unattended |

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
| icp0-icp4 | in | CMOS | pump current code, Icp = (24 + code) x 6.25 uA at the nominal bias |
| p0-p3 | in | CMOS | divider control, N = 16 + p0 + 2 p1 + 4 p2 + 8 p3, from rtl/mode_decode.sv |
| force, vsel0, vsel1 | in | CMOS | force the filter to vset: 00 and 11 vmid (0.575 V), 01 vlo (0.45 V), 10 vhi (0.70 V) |
| vdd, vss | supply | 1.2 V ± 5 % | |

vlo and vhi are the trim's two count levels. They sit at 0.45 and 0.70 V, not at the 0.35-0.80 V chord,
because the local gain at the lock point stays within 0.92-1.07 of the slope between them at every corner
and mode, against 0.85-1.15 for the chord (doc/notes-model.md). nesko_ctrl's ports and registers are in
doc/notes-ctrl.md; its force output is named force_loop, since force is a SystemVerilog keyword.

## Calibration and lock

After reset release nesko_ctrl enables the bias and waits a fixed 2.5 us (BIAS_CYCLES = 250; the slowest
measured settling with the precharged varactor taps is 1.44 us at ss and 1.67 us at ss and -40 C),
searches the band at vmid with the chain at 16 (three binary windows of 0.64 us and, where needed, one on
the neighbouring band), counts the kept band at vlo and vhi over 2.88 us each, sets the pump code, closes
the loop at vmid and asserts lock after 64 clk cycles with no pherr and an exact count. A calibration whose
search keeps no band within 8 counts of the target, or whose range check fails, is run again from the bias
wait, twice; a target outside every band then raises cal_fail and leaves the loop open at vmid. The
controller's bench passes its 62 cases with no unknown output after reset, and the band-search fault makes
27 fail (`python3 -m benches.logic` on 07e00a3, the fault on a patched copy of 2c15e3d).

| corner | lock time, worst mode (us) | modes locked | band N = 30 / 31 | pump code N = 30 / 31 |
|---|---|---|---|---|
| tt | 13.06 | 2 | 4 / 1 | 11 / 7 |
| ss | 13.00 | 2 | 3 / 0 | 15 / 8 |
| ff | 12.99 | 2 | 4 / 0 | 8 / 5 |

The lock time is `make controller CORNER=C` on 07e00a3: the RTL as the flow builds it, closed around the
model with the corner's stored band table, the nominal pump table and the design filter. Every step is a
fixed count of clk cycles, so the corner hardly moves it; doc/notes-ctrl.md gives it step by step. Each
trim window reads floor or floor + 1 of the fb edges, so the trimmed code can sit two counts off the exact
chord; the model's bandwidth and margin rows take the worst code that the controller can set.
The stored band tables are the schematic core's (signoff/pending, band_tables_stale). On each corner's own
extracted tables and measured pump table, the blocks bench of runs U and Y gives 12.99 (tt), 13.21 (ss) and
12.99 us (ff), both modes locked, with the bias wait 1.12, 0.99 and 1.64 us longer than the measured
settling.

## Oscillator

| figure | tt | ss | ff | limit or budget |
|---|---|---|---|---|
| lowest band bottom (GHz) | 5.759 | 5.691 | 5.780 | at most 5.95 |
| highest band top (GHz) | 6.403 | 6.400 | 6.356 | at least 6.25 |
| smallest band overlap (MHz) | 241.1 | 232.9 | 244.1 | above 0 |
| largest band step (MHz) | 54.0 | 65.7 | 44.5 | at most 85 |
| smallest band span (MHz) | 283.6 | 279.9 | 279.5 | at least 215 |
| smallest local Kvco (MHz/V) | 437.2 | 430.2 | 426.8 | at least 390 |
| local Kvco at lock, N = 30 / 31 (MHz/V) | 564 / 638 | 470 / 568 | 605 / 663 |  |
| lock band, N = 30 / 31 | 5 / 1 | 4 / 1 | 5 / 0 |  |
| supply pushing (MHz/V) | 24.3 | 17.2 | 20.1 | at most 60 (stretch 25) |
| varactor load on vtune (fF) | 626 | 607 | 663 | part of C3 |
| tank amplitude, weakest band (V) | 0.555 | 0.208 | 0.698 |  |
| vco_buf swing, smallest, a side (V) | 0.245 | 0.193 | 0.275 | 0.25 |
| oscillator start from the tail's release (ns) | 99 | 159 | 81 |  |

The table is run R's (.ci/run on a clean clone of 275b52f, 2026-12-22): the tuning, pushing and swing
figures are the blocks bench's, the start the start-up bench's, which also starts the oscillator at ss and
-40 °C in 114 ns. At tt the 6.0 GHz mode locks in band 5 and the 6.2 GHz mode in band 1. The wide rail's
20.7 fF had taken the smallest local gain at ss to 376.8 MHz/V (run Q); slice 2 at 20 cells with XC4 at
3.3 um gives 430.2 there and lifts the top band by 18-27 MHz (doc/notes-vco.md).

## Drawn oscillator core

vco_core (the pair, the tail and its filter, the bias levels, the MOS fixed capacitor, the 3-bit bank
with its switches and drain resistors, and the three varactor slices) is drawn by layout/vco_core.py from
the kit's PCells and wired by hand as an RF layout, mirrored about its centre line. The coil's leads land
on two TopMetal2 pads over the pair's drain stacks, and the tank rails run down the block on TopMetal2
and TopMetal1. The tail sits on the centre line under the pair, each bank switch under its two plates and
each varactor under its coupling plate, with guard rings round the pair and the varactors. The coil stays
the pi model of circuits/coil.sp, outside the cell.

![vco_core layout](plots/vco_core_layout.png)

CI extracts capacitance only, so the drawing holds the routing resistance itself. `make layout` sums each
budgeted path from the drawn shapes with the kit's typical sheet and via figures and stops when one is
over its budget. An extraction with resistance, run outside CI (`make layout-rc`), confirms the table.

| path | budget | drawn shapes (`make layout`) | Magic with resistance (`make layout-rc`) |
|---|---|---|---|
| coil pad to the pair's drains, each rail | 1 ohm | 0.571 ohm | 0.868 ohm |
| rail from the pair to the capacitor bands, each side | 0.10 ohm | 0.056 ohm | 0.093 ohm to XC4 |
| bank plate to its switch, worst | 5 ohm | 1.20 ohm | 1.83 ohm |
| tail to the pair's sources, each half | 2 ohm | 1.09 ohm | 1.23 ohm |
| fixed capacitor's channels, each half to the centre line | 1.02 ohm | 0.245 ohm | 0.47 ohm p to n |
| rail to the fixed capacitor's gates, each side | 1.02 ohm | 0.253 ohm | 0.344 ohm from the port |
| varactor gates, each half to the centre line, slices 1 / 2 / 3 | 2.16 / 3.89 / 2.22 ohm | 1.20 / 2.44 / 1.19 ohm | 3.36 / 6.93 / 3.39 ohm p to n (16-cell slice 2) |
| pair's gates, from the other half's drain stack | none | 3.22 (p) / 3.96 (n) ohm | 4.08 / 4.74 ohm from the port |

The drawn-shape column stops at the Metal1 of the strips; the extraction's includes the contacts and the
poly. The capacitors' budgets hold each branch's own Q at 50, and the shared rail to the bands, which
carries about 1.2 pF of capacitor current a side, at 200. With resistance the core oscillates at tt and ss
and its range agrees within 0.15 % with the capacitance-only netlist's. The weakest point (bottom band,
0.85 V) settles at 0.520 V at tt and 0.189 V at ss against 0.558 and 0.263 V capacitance only: it
sustains and clears the chain's 0.15 V, but 7 % and 28 % low, because its small-signal margin at ss is
1.062 against 1.114 (signoff/pending, vco_core_rc_amplitude; make layout-rc and the amplitude deck by
ngspice on 31f0f4a's drawing, 2026-12-22). The resistive extraction was not rerun on ef03ee1's drawing,
whose slice 2 has 20 cells and XC4 3.3 um; the drawn-shape column is that drawing's.

Run K1 is `signoff run signoff/vco_core.toml -j 4` in the project at c5df2ad (2026-12-25): SIGNOFF PASS,
with DRC, LVS, extraction, three rows at three corners and both faults (a missing via on a bank switch's
gate line, caught by LVS; the 4-unit bank switch at ten times its width in schematic and drawing alike,
caught by the range row).

| check or figure | tt | ss | ff | limit |
|---|---|---|---|---|
| range margin over 5.95-6.25 GHz (MHz) | 154.5 | 152.0 | 107.8 | at least 0 |
| highest band top, code 0 at 0.30 V (GHz) | 6.405 | 6.402 | 6.358 | |
| lowest band bottom, code 7 at 0.85 V (GHz) | 5.761 | 5.692 | 5.781 | |
| tank amplitude at the weakest point, code 7 at 0.85 V, settled (V) | 0.552 | 0.248 | 0.690 | at least 0.15, the chain's need at ss |
| start from the tail's release to 90 % of the swing (ns) | 98 | 159 | 79 | at most 250 |

| check or figure | result |
|---|---|
| DRC, the kit's KLayout deck | no violation (run K1) |
| M1.e, 0.22 um beside Metal1 wider than 0.3 um over more than 1.0 um | no violation (the same for Mn.e, M1.f and Mn.f), by the deck's own expressions made transparent, in a KLayout script run by hand on c5df2ad's drawing, not in CI: in the deck, shielded, Metal1's own edge hides its wide part and the rule reports no such space |
| LVS against circuits/vco_core.sp | match (run K1) |
| area | 14711 um2 (run K1, vco_core.area_um2), 63.6 x 231.3 um |
| wiring capacitance | 1417 fF in all with the restored gate fringe (run K1, vco_core.wiring_fF) |

Magic writes every finger as a device of its own, 946 transistors against the schematic's 21 instances.
`make layout` merges the fingers that share their nets, model and every parameter into one device with m
(65 lines), and both configurations simulate that netlist as the project's own extraction. The extracted
MOS carry pre_layout=0, which drops the gate's fringe to the contacts inside the fingers, and Magic does
not draw that fringe. The merge therefore adds each device's overlap and outer-fringe terms back as fixed
capacitors (443.3 fF in all), and `make layout` checks that the extracted tank holds at least the bare
schematic's plus Magic's wiring on p and n: 598.3 against 548.9 fF at the top band and 746.8 against 732.8
fF at the bottom, at tt (c5df2ad). The model's charge-length term, also shortened by pre_layout=0, is left
out. With pre_layout=1 on every device as a bound, the present drawing's highest band top falls below 6.25
GHz at ff, so the range holds on the restored-fringe netlist and not at that bound. XC4 went from 9.1 to
4.1 um and the fixed MOS capacitor from 172 to 164 cells for the restored fringe (doc/notes-layout.md),
and XC4 to 3.3 um with slice 2's four more cells for the local gain at ss (doc/notes-vco.md).

## Pump, PFD and loop model

| figure | tt | ss | ff | limit or budget |
|---|---|---|---|---|
| transfer at the static error, over Icp (code 16) | 1.071 | 1.024 | 1.063 | 0.9-1.1 |
| transfer over +-200 ps, least / greatest, over Icp | 0.969 / 1.084 | 0.963 / 1.070 | 0.962 / 1.083 | 0.9-1.1 |
| static phase error (ps) | -17.4 | -20.3 | -14.1 |  |
| transfer at codes 4 / 16 / 28, over Icp | 1.114 / 1.071 / 1.073 | 1.091 / 1.024 / 1.058 | 1.115 / 1.063 / 1.068 | within 3 % of 1.07 |
| PFD reset pulse, shortest / longest (ps) | 190.4 / 192.0 | 243.8 / 245.7 | 155.5 / 156.5 | 150-250 |
| up and dn at zero error, lowest peak (% of vdd) | 102.8 | 102.4 | 102.9 | at least 95 |
| lock detector: wrong decisions at +-40 ps, +-100 ps, +-1 ns | 0 | 0 | 0 | 0 |
| lock detector threshold, fb late / early (ps, run D1) | 62 / 50-62 | 62-74 / 62-74 | 50 / 50 | between 40 and 100 |
| pump up/down mismatch, 0.30-0.85 V | 1.23 % | 1.22 % | 3.28 % | 2 % |
| forced node error 0.2 us after a step (mV) | 0.35 | 0.75 | 0.38 | 2 |
| pump code, N = 30 / 31 | 14 / 10 | 17 / 12 | 14 / 10 | at least 3 from 0 and 31 |
| closed-loop bandwidth, N = 30 / 31 (MHz, model) | 4.15 / 4.12 | 3.48 / 3.66 | 4.55 / 4.38 | 3-5 |
| phase margin, N = 30 / 31 (deg, model) | 59.3 / 59.3 | 59.9 / 59.6 | 58.8 / 58.9 | at least 55 |

The table is run U's but for the lock detector's thresholds, which the blocks bench does not print: they
are run D1's ramps (`python3 -m benches.pump --corner C --lock` on 6407774), whose widths, heights and
decisions run U repeats. Run Y repeats the table but for the margin at ss and N = 30, 59.9 deg against 59.8,
since the retimed fb shortens the divider's latency (359.7 against 440.9 ps at ss). The bandwidth rows of
signoff's table take every code that the trim can reach (3.31-4.65 MHz, margin at least 58.7 deg in run Y),
these the code that the trim sets.

The PFD's output delay is a copy of its own reset path's cells, so its pulse in lock is the reset path's
RC stage (4.05 k into a PMOS gate) and one inverter, whatever the cells' layout wiring adds. The pump has a
two-stage, make-before-break switch drive, so its charge per cycle is within 10 % of Icp x error at the
static error at every corner (the first cut gave 1.4-1.65 times). The model takes the measured charge-
against-error curve, its slope at the static error for the bandwidth and margin. The trim's target
carries the typical ratio 1.07, and the spread over codes (up to 4.3 %) is still open. The transfer deck
runs at a 2.5 ps step, within 0.001 of 1.25 ps on the wide ratios (doc/bench-times.md, step checks).

The lock detector gives each side's pulse and the other's copy delayed by a 5.8 k / 22 fF stage to an
arbiter of two cross-coupled NAND gates, and an SR latch holds the answer for the cycle; it samples
against no flip-flop's setup, so a decision does not depend on the last one. Run D1 is
`python3 -m benches.pump --corner C --lock` at tt, ss and ff, and run D2 `python3 -m benches.crossings
--stage pfd` at the four crossings, both on 6407774 (2026-12-23): no wrong decision anywhere, up and dn at
101.7 % of vdd or more at zero error, widths 155.5-245.7 ps (doc/notes-pump.md, Lock detector). Run U's
blocks bench repeats run D1's figures at tt, ss and ff.

The whole transistor loop locks at every corner (loop bench, run Y, the settling run at its 15 ps step):
the settling run counts as locked only once pherr has stayed low over its last cycles, which it does at
tt, ss and ff with the PFD and lock detector on the kit's cells as drawn. The whole-loop runs take the
controller's outputs through 1 k (failures, layout 7). The settling run has the fitted oscillator and divider and every other block
in transistors; the ten reference cycles have every block in transistors, started in lock from each
block's own operating point at the corner, held for 1 ns (doc/failures.md, loop, second loop, note 11).

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| settled after a 100 ps, 20 mV step (us) | 0.500 | 0.595 | 0.410 |  |
| static phase error (ps) | -13.5 | -15.0 | -11.5 |  |
| model against the settling run | 5.3 % | 6.1 % | 4.7 % | 20 % |
| whole loop: count in each of ten cycles | 31 | 31 | 31 | 31 |
| whole loop: C1's change, reference leading / lagging (mV) | -1.51 / +1.65 | -1.17 / +1.31 | -1.66 / +2.41 | opposite signs |
| whole loop: supply power (mW) | 24.51 | 19.24 | 29.97 | 36 at typical |

## Reference spur

The spur bench holds the PFD, lock detector (kit cells as drawn), pump at the trimmed code and filter in lock, with
the bias block's currents, a real reference edge and an fb edge from a pulse through 100 ohm into a kit
buffer, and vtune loaded by the extracted vco_core and its coil at the lock band. Each mode runs either
side of the pump's static error and once more where the charge per cycle crosses zero, and vtune's ripple
at zero charge gives the spur as 20 log10(Kvco v1 / (2 fref)) with the local gain at the lock point.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| vtune ripple at 200 MHz, worse mode (uV) | 10.0 | 22.4 | 23.1 |  |
| reference spur, N = 30 / 31 (dBc) | -104.7 / -95.9 | -91.6 / -94.6 | -90.8 / -88.3 | at most -42 |
| spur at 400 / 600 MHz, worse mode (dBc) | -108.5 / -114.9 | -101.7 / -107.8 | -99.8 / -107.0 | |

The table is run U's. Under ten mismatch seeds at typical, which run the 6.2 GHz mode alone, run U's
samples gave -86.3 to -121.4 dBc (run O's: -84.3 to -117.3 dBc, with the pump's up/down mismatch at
1.3-6.9 %, as listed under pump_mismatch_samples). The samples read only the bands that the controller's binary search visits. The design target was
-55 dBc. The current-steering pump, whose idle branch is held at the output's level, moves so little
charge during the reset pulse's overlap that the ripple is 10-23 uV in the worse mode.

![reference spur](plots/ref_spur.png)

The tank's ripple reaches vtune through the varactor gates: 26 mV peak at twice the tank's frequency and
0.57 mV at 200 MHz over the last five whole-loop cycles at tt (run F, loop.vtune_ripple_2f0_mv and
_ref_mv). The 2 f0 part is locked to the tank's phase and shifts the varactors' mean capacitance, a
static offset that the loop takes out, and the 200 MHz part of those runs is the loop's correction from
its 100 ps start. A local capacitance at the varactor gates that cut the 2 f0 ripple ten times would need
about 5 pF and would move the R3-C3 pole from about 106 MHz to 12 MHz, so none is added (doc/notes-spur.md).

## Output clock and divider

The chain and out_buf are driven by vco_core and the coil through vco_buf at the weakest band (band 7)
with every current from the bias block, and by sines at that band's amplitude only where the tank can't
reach (6.5 GHz). These runs are part of the blocks bench, on the band that the oscillator's own tuning runs
find weakest at 0.30 V, and the table is run Y's.

| figure | tt | ss | ff | limit or budget |
|---|---|---|---|---|
| clk_out high level (% of vdd) | 105.1 | 97.8 | 105.3 | at least 90 |
| clk_out low level (% of vdd) | -3.6 | 2.4 | -3.5 | at most 10 |
| clk_out duty (%) | 50.3-50.4 | 50.8-51.6 | 50.6-51.0 | 45-55 |
| out_buf delay against supply (ps/mV) | 0.079 | 0.077 | 0.061 | 0.1 at tt |
| mod-loop slack at 6.5 GHz (ps) | 27.5 | -30.4 | 36.4 | at least 0 |
| first divided fb edge from the chain's power-up (ns) | 2.62 | 4.46 | 2.28 | at most 12 |
| divider latency, tank to fb (ps) | 319 | 360 | 281 |  |

out_buf is two current-tailed CML stages into self-biased inverter pairs. It gives a CMOS clock at tt, ff
and ff at 125 °C and 1.14 V (`python3 -m benches.outbuf`, b43a6d7), and, with the tuned stages, at ss and
at ss and -40 °C (the table above and doc/notes-outbuf.md, Crossings). fb is stage 3's mod output retimed
by a CML flip-flop on stage 2's falling output and driven by its own cml2cmos, so its delay against vdd is
that of one CML latch and the converter (doc/notes-divider.md, Feedback retimer). Every divider count is
right at every corner; the stage 2/3 mod loop misses its period by 30 ps at ss, 5 ps more than before the
retimer, whose clock loads stage 2.

## Jitter

The jitter is an estimate from .noise at the cycle's bias points and the oscillator's impulse
sensitivity function (charge kicks in one transient), each source shaped through the loop with the
measured pump transfer. It is not the jitter of a noiseless transient.

| source, 10 kHz-100 MHz at tt | budget (ps rms) | run U (ps rms) | run R (ps rms) | run Q (ps rms) | run O (ps rms) | run L (ps rms) | run E, schematic core (ps rms) |
|---|---|---|---|---|---|---|
| oscillator | 0.35 | 0.274 | 0.275 | 0.441 | 0.345 | 0.297 | 0.353 |
| pump and bias, varactor levels included | 0.50 | 0.254 | 0.254 | 0.268 | 0.259 | 0.277 | 0.572 |
| filter resistors | 0.20 | 0.140 | 0.140 | 0.131 | 0.128 | 0.141 | 0.155 |
| divider, PFD and reference path | 0.30 | 0.041 | 0.039 | 0.039 | 0.039 | 0.039 | 0.038 |
| output buffer | 0.10 | 0.013 | 0.013 | 0.013 | 0.053 | 0.053 | 0.053 |
| total | 0.70 (row 1.5, stretch 1.2) | 0.401 | 0.402 | 0.535 | 0.455 | 0.435 | 0.693 |

The pump and bias share fell in run L because the varactor taps no longer carry the bias string's filtered
noise at high impedance. In run O the oscillator's share rose with the RF drawing's heavier tank, whose
varactors carry the restored fringe (Kvco at lock 525-586 MHz/V at tt against 569-647).

In run U the oscillator's share is 0.274 ps, within its 0.35 ps budget, and the total 0.401 ps (run Y, with the
retimed fb, repeats the column to the digits shown); the
edges' share, 0.041 ps, has the present PFD and lock detector's cells (0.039 ps on the old ones in run R). The
tail's noise came almost all from the bias block's shared mirror gate, and ib_vco's mirror now has a gate
of its own behind a 330 k / 1 pF filter, bypassed while the bias block's precharge timer runs
(doc/notes-bias.md, Tail reference filter). The tail still sets the oscillator's noise, 16 dB over the
tank (signoff/pending, vco_tail_noise).

In run Q the oscillator's share had risen to 0.441 ps: on the lower range N = 31 locks in band 1, where the tail's bias noise gives -93.2 dBc/Hz
at 1 MHz (FoM -163.4 dB); the pair's flicker, now counted through the ISF, is -148.9 dBc/Hz there. The total,
0.535 ps, meets the row and the stretch row. With the stated 200 MHz reference profile the total is 0.458 ps (run O). The oscillator's phase noise at
1 MHz is -95.1 dBc/Hz free-running at 6.2 GHz in run O (FoM -165.3 dB at 3.67 mW), set mostly by the bias
reference's noise reaching the tail. The loop's jitter-power figure of merit, 10 log10[(jitter / 1 s)^2
(power / 1 mW)], is -233.5 dB in run O with the whole transistor loop's power (21.73 mW, loop bench). The
phase-noise plot below is `python3 -m benches.noise --corner tt --ratio 1.066` on the schematic core of run
C's circuits, with its own operating point (0.59 ps); it was not redrawn on the extracted core.

## Controller

nesko_ctrl goes through the kit's stock OpenROAD flow by one script (flow/run.sh, `make flow`) with clk at
10 ns and fb4 at 8 ns, the slow and fast Liberty and a 5 % derate. Each path between clk and fb4 has its
own maximum delay (1.0 ns for the Johnson state and the Gray counters). The flow bench reads its figures
from the flow's own reports; doc/notes-flow.md gives the settings.

| figure | value |
|---|---|
| route violations | 0 |
| setup slack, slow / fast | 0.461 / 0.785 ns |
| hold slack, slow / fast | 0.350 / 0.082 ns |
| standard-cell area | 51,553 um2 (3,396 cells, 385 flip-flops after synthesis) |
| power at typical | 5.30 mW |

Figures of the flow bench in run O (bfa6e38, two cores); the area row is of `NUM_CORES=2 make flow` on
2c15e3d, with the 4.0 us wait, which gave 4.47 mW at typical. The plot below is of the same run
(403 um square die, the cells filling 39 % of the core).

![nesko_ctrl routed](plots/nesko_ctrl_layout.png)

## Supply noise

A 10 mV peak sine on vdd moves clk_out's edges by 11.7 ps peak to peak at typical (worst at 4.6 MHz), 12.9
ps at ss (1.4 MHz), 18.0 ps at ss and -40 °C (1.8 MHz) and 11.3 ps at ff (4.5 MHz), against 20 ps (run M5:
`signoff sim signoff/nesko.toml blocks --samples 0` on a clean clone of d9be874, 2026-12-25). Both modes run
at every corner and the worse is taken (N = 30 gives 10.6, 12.9, 18.0 and 10.1 ps, N = 31 11.7, 11.7, 11.6
and 11.3 ps). fb is retimed on the CML side of the chain, and its delay against vdd is -0.155, -0.169,
-0.250 and -0.115 ps/mV, read once the chain has settled from its start: fb moves by at most 0.31 ps across
the delay deck's windows, against 0.5 ps (rows supply_fb_settled and supply_fb_settled_cold). The
oscillator's pushing sets the figure at every corner, and the design target of 10 ps is met at no corner
(signoff/pending, supply_budget). At 1.14 V the crossings tt at -40 and 125 °C and ff at -40 °C give 11.2
to 12.2 ps (run M6, the same bench at those crossings on d9be874, doc/notes-supply.md). At ff, 125 °C and
1.14 V the chain divides by 23 once the delay deck's step takes its supply to 1.16 V, so that crossing has
no figure (signoff/pending, supply_crossing_ff_hot_low). The figure is a model. Each path is measured at
the corner on the extracted core: pushing directly and through each bias level at the varactor slices' own
nodes, by frequency, the divider's, reference buffer's and out_buf's delay against vdd, and the PFD and
pump's charge. The paths are shaped by the loop at that corner and summed as phasors
(doc/notes-supply.md).

| share at the worst frequency (ps), run M5 | tt | ss | ss, -40 °C | ff |
|---|---|---|---|---|
| oscillator pushing | 9.59 | 12.66 | 18.36 | 9.51 |
| divider | 1.99 | 3.86 | 5.47 | 1.59 |
| reference buffer and PFD | 0.58 | 1.53 | 1.83 | 0.37 |
| pump | 0.03 | 0.16 | 0.69 | 0.05 |
| out_buf | 1.62 | 1.95 | 2.39 | 1.24 |
| sum (phasors) | 11.68 | 12.88 | 18.03 | 11.25 |

What still reaches the varactors comes through the core's coupling capacitors and 5 k series resistors,
which the bias block can't hold (signoff/pending, bias_slice_hold). A transient of the settling run at
typical with the ripple on its supply gave 2.6 ps where the model gave 4.1-4.6 ps for the paths that run
carries (run K's circuits); the difference is open.

![supply-induced jitter by path](plots/supply_jitter.png)

## Power

| block at tt | budget (mW) | run Y (mW) |
|---|---|---|
| vco_core | 3.6 | 3.66 |
| vco_buf | 2.4 | 2.34 |
| div_chain | 7.1 | 9.22 |
| out_buf | 4.8 | 8.63 |
| cp | 0.8 | 0.53 |
| bias | 0.4 | 0.37 |
| whole loop, transistors (loop bench) | 19.5 (row: 36) | 24.51 |
| nesko_ctrl (flow, typical) | none | 5.30 |
| whole loop and controller | 36 (row) | 29.81 |

The controller's figure is the flow's report_power at typical with OpenSTA's default activity, clk at
10 ns and fb4 at 8 ns (run O's flow bench); in lock fb4 runs
at 20 ns, so it is high. The whole loop's figure is its supply current over the last reference cycle of its ten. Run E gave
17.32 mW there, at the end of ten cycles whose phase error had grown to about 0.7 ns (doc/notes-spur.md);
in run F the two runs end 51 and 57 ps from lock, and the whole loop's power is near the blocks' sum
(21.9 mW).

## Plots

![tuning curves, tt](plots/tuning_tt.png)
![phase noise by source, tt](plots/phase_noise_tt.png)
![lock transient, tt](plots/lock_tt.png)

Each names its generator and run in its title. The lock transient is run F's, on the extracted core. The
tuning curves and the phase noise are drawn from the schematic core's band table and noise run (run C's
circuits) and were not redrawn on the drawn core.

## Not built yet, and open

signoff/pending lists every open figure with its reason. Every row of the specification has a bench. The
crossings of the plan (slow and cold, fast and hot at low supply, and passives against transistors both
ways) were run once outside CI with each block's shortest bench (`make crossings`, doc/crossings.md); they
found the pump's matching, the bias block's rejection and out_buf outside their limits at one or more
crossings, each listed there and on signoff/pending. The PFD and lock detector, outside theirs there before,
hold at all four since their redesign (run D2).

## Temperature drift

Calibrated at any temperature from -40 to 125 °C, the loop holds lock in both modes over the whole -40 to
125 °C range without recalibration. The lock bands' frequency at vmid falls by 46-48 MHz from -40 to 125 °C,
which moves the lock vtune by 0.08-0.09 V and leaves it at least 0.14 V inside the 0.35-0.80 V window; at the
calibrated pump code the bandwidth stays within 3.4-4.5 MHz and the phase margin at or above 59.9°. This is
the model on the extracted core's tuning curves at -40, 27 and 125 °C, typical process, 1.2 V (`make drift` on
1cde525 and 7e9c0e3, 2026-12-21, doc/notes-drift.md); slow and fast process and the supply's ends were not run.

![lock vtune against temperature](plots/drift.png)

