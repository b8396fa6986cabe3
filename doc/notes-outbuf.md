# Output buffer notes

out_buf turns vco_buf's CML clock (about 0.15-0.18 V a side at ss, 0.28 V below vdd) into the CMOS pair
clk_out and clk_outb, each into 100 fF. Two stagger-tuned CML stages, each on a coil whose centre tap
sits at vdd, give about 0.9 V pp a side at ss. Each output then has a self-biased inverter behind a
coupling capacitor, a DC-coupled predriver, and a self-biased driver behind a second coupling capacitor.
The tails mirror a local reference whose current is one VGS over a resistor.

## Budget

The plan's budget for out_buf, written down before the tuned design. The figures are measured into
100 fF a side, driven by vco_buf from the tank.

| item | budget |
|---|---|
| supply current | 4 mA (4.8 mW at 1.2 V) at typical |
| clk_out and clk_outb high level | at least 90 % of vdd, every corner and crossing |
| clk_out and clk_outb low level | at most 10 % of vdd, every corner and crossing |
| duty cycle | 45-55 %, every corner and crossing |
| delay against out_buf's supply | at most 0.1 ps/mV at typical |
| gain stages | pole above twice the carrier at ss, or a tuned or shunt-peaked load |
| bias | set by the circuit in every stage, never by the offset between DC-coupled inverters |
| noise | 0.10 ps rms of the loop's jitter budget |

The ports stay ip in out outb vdd vss: the loop's top level (nesko_pll) instantiates the cell as it is,
and the bias block has no spare output, so out_buf makes its own tail current.

## Design

- Reference: a PMOS mirror closes a loop that holds one NMOS's VGS across 9 k of rppd. Run alone in a
  scratch deck, it gives 49-55 uA at ss, ss and -40 C, tt and ff, and 43-63 uA at the other crossings
  (63 uA at ss with the fast passives). A resistor from vdd into a diode (the earlier reference) gave
  90 uA at ss and 138 uA at ff, and a beta multiplier gave 30 uA at ss and -40 C against 53 uA at ss
  (failures out_buf 8). A 1.5 pF capacitor on the loop's high-impedance node is its dominant pole, and a 100 k
  resistor from vdd starts it.
- Stage 1: 16 um pair, 14 units of the reference (0.7 mA), 4 k across a 2 x 4 nH coil, tuned near
  6.2 GHz. The pair is kept small because vco_buf also drives the divider chain.
- Stage 2: 24 um pair, 33 units (1.7 mA), 6 k across the second coil, tuned near 6.7 GHz. Its outputs
  swing about the centre tap, so the pair keeps its headroom at 1.14 V.
- Each centre tap reaches vdd through 70 ohm. Without it both stages oscillate in common mode near
  8.9 GHz at ss and -40 C (failures out_buf 9).
- Chains: a 290 fF capacitor into an 8/16 um inverter with 20 k from its output to its gate, an 11/22 um
  predriver, then 490 fF into a 17/34 um driver with 20 k from clk_out to its gate. Both self-biased
  stages sit at their own trip points, so the duty cycle does not rest on the predriver's balance.

The coil is a hand model like the tank's (the kit's ngspice library has no inductor): a centre-tapped
spiral of 8 nH, Q of 8 at 6.2 GHz, about 220 um across, two in the cell. Its halves are uncoupled, as in
coil.sp, so the common-mode inductance in the model is as large as the differential one. A drawn coil
with coupled halves has less, so the common-mode case above is the worse one.

A tuned stage has no single pole, so the plan's rule is read as gain at the carrier. Small-signal, out_buf
alone at ss with its inputs at vco_buf's common mode, stage 1 gives 2.04 / 2.23 / 1.75 and stage 2
2.69 / 3.02 / 3.22 at 6.0 / 6.25 / 6.5 GHz, 5.5-6.7 for the pair. An inverter at fan-out 1 gives about
1.2 at 6.25 GHz at ss, so the first gate needs about 0.9 V pp, which the resistor-loaded stages could not
give (out_buf 6).

The second stage's drains swing from 0.49 to 1.58 V at ss (0.235 V a side at 6.5 GHz) and from 0.51 to
1.86 V at ff (0.39 V a side), which puts up to about 1.4 V across a thin-oxide device, above the kit's
1.2 V nominal. The models take it, but the stress is not checked by any bench. Since the reference is
flat over the corners, the swing can only be cut at tt and ff together with ss.

## Drive

The bench drives out_buf as the loop does: vco_core and the coil, biased by the bias block's ib_vco and
varactor levels, drive vco_buf (ib_buf from the bias block), whose outputs carry both out_buf and the
whole divider chain at N = 31 (ib_div from the bias block, fb into a kit flip-flop). The band is the
corner's weakest one, the band with the smallest tank amplitude at vtune 0.30 V (the top of each band),
found by a short run of every band unless the oscillator bench passes it in. A second run puts a 6.25 GHz
sine through 200 ohm a side into vco_buf at that band's amplitude, because the weakest band does not
run at the specification's 6.25 GHz. Each row takes the worse of the two runs and of clk_out and clk_outb.

| run | deck | what it gives |
|---|---|---|
| band search | benches/decks/drive_band.sp, 8 runs | the weakest band and its tank amplitude (peak of p - n) |
| tank, out_buf at vdd, -20 mV, +20 mV | benches/decks/outbuf_tank.sp | levels, duty and power from 5 ns to 9 ns; delay from op - on to clk_out at its mid-supply |
| sine at 6.25 GHz | benches/decks/outbuf_sine.sp | levels and duty from 3 ns to 7 ns |

`outbuf.measure(where, drive=None)` returns the figures and a data dictionary with the drive and each
run's levels; the measurement functions have tests in tests/test_outbuf.py.

## Results

Schematic netlists, `NESKO_JOBS=2 python3 -m benches.outbuf --corner CORNER` on commit 4a43918,
2026-12-22, one corner at a time. The tank frequency is the weakest band's at vtune 0.30 V on the
schematic core.

| figure | budget or row | tt | ss | ff |
|---|---|---|---|---|
| weakest band, tank amplitude (peak of p - n) | | 7, 0.671 V | 7, 0.470 V | 7, 0.789 V |
| tank run frequency | | 6.533 GHz | 6.495 GHz | 6.520 GHz |
| clk_out_high_min_pct | at least 90 | 104.9 | 98.2 | 105.4 |
| clk_out_low_max_pct | at most 10 | -3.6 | 2.8 | -3.6 |
| clk_out_duty_min_pct, max | 45-55 | 50.3, 50.7 | 50.5, 51.3 | 50.9, 51.1 |
| out_buf_delay_ps_per_mv | at most 0.1 at tt | 0.078 | 0.074 | 0.062 |
| out_buf_power_mw | 4.8 at tt | 9.03 | 7.04 | 10.52 |
| outbuf_wall_s | | 77 | 76 | 70 |

Every level and duty row is met at the three corners on the tank and on the 6.25 GHz sine, and the
delay's supply sensitivity is met at tt. The highs above 100 % are the drivers' overshoot on 100 fF.

Power is not met: 9.03 mW at tt against 4.8 mW. Run by hand at tt with separate supplies (out_buf alone,
a 0.2 V sine a side at 6.25 GHz), the reference and CML stages take 2.60 mA, the first inverters and
predrivers 2.54 mA and the drivers 2.20 mA. The drivers' share is mostly the 100 fF loads (1.5 mA at
1.2 V and 6.25 GHz). The chains are sized for ss: on the scratch sine deck a chain a fifth smaller
(6.5/13, 9/18 and 14/28 um) still met the levels at ss (91.0 % and 4.8 % at 6.5 GHz) with a point of
margin, and saved only 0.6 mW. The CML stages and the loads alone take the whole budget, so 4.8 mW is
out of reach with this structure; it stays an open item.

The signoff benches use the drawn core's extracted netlist. The same bench by hand with that netlist
(`outbuf.measure` on a corner setup whose cells are `crossings.cells_text()`, commit 4a43918,
2026-12-22) gives:

| figure | tt | ss | ff |
|---|---|---|---|
| weakest band, tank amplitude, tank run frequency | 7, 0.640 V, 6.122 GHz | 7, 0.364 V, 6.050 GHz | 7, 0.772 V, 6.140 GHz |
| clk_out_high_min_pct | 105.2 | 98.1 | 105.3 |
| clk_out_low_max_pct | -3.6 | 1.6 | -3.5 |
| clk_out_duty_min_pct, max | 50.4, 50.4 | 50.7, 51.4 | 50.7, 51.0 |
| out_buf_delay_ps_per_mv | 0.078 | 0.077 | 0.060 |
| out_buf_power_mw | 8.71 | 6.76 | 10.14 |

## Crossings

Run outside CI on commit 4a43918, 2026-12-22. `NESKO_JOBS=2 python3 -m benches.outbuf --corner ss --temp
-40` runs the schematic core; `NESKO_JOBS=2 python3 -m benches.crossings --crossing ss_cold
ss_bcs_passives ff_hot_low ff_wcs_passives --stage drive out_buf` runs the extracted core and the tank
only, at out_buf's own supply.

| figure | ss, -40 C (outbuf) | ss_cold | ss_bcs_passives | ff_hot_low | ff_wcs_passives |
|---|---|---|---|---|---|
| weakest band, tank amplitude | 7, 0.579 V | 7, 0.551 V | 7, 0.613 V | 7, 0.597 V | 7, 0.616 V |
| clk_out_high_min_pct | 102.5 | 103.8 | 99.7 | 103.5 | 105.3 |
| clk_out_low_max_pct | -2.9 | -3.9 | 0.6 | -2.2 | -3.5 |
| clk_out_duty_min_pct, max | 50.0, 50.7 | 50.4, 50.4 | 50.6, 50.6 | 51.1, 51.1 | 50.5, 50.5 |
| out_buf_delay_ps_per_mv | 0.104 | | | | |
| out_buf_power_mw | 7.50 | | | | |

Every crossing meets the level and duty rows.

## Load on vco_buf

Stage 1 keeps the earlier 16 um pair, but its gain at the carrier is higher, so its Miller capacitance
is larger. On the scratch sine deck at ss (0.235 V a side at 6.5 GHz, and 0.18 V at 5.9 GHz, divider
chain beside), vco_buf's op swings 0.340 and 0.305 V pp with this out_buf against 0.337 and 0.285 V pp
with the one it replaces, so vco_buf's swing did not fall. The oscillator bench, which sets
vco_buf_amplitude_min_v at the top of the range, was not rerun.

## Divider beside out_buf

`NESKO_JOBS=2 python3 -m benches.divider --corner ss` on 4a43918 and, for comparison, on a scratch copy
of the same sources with the out_buf it replaces (2026-12-22, schematic core) give the same counts
(16, 30 and 31 at 6.5 GHz, 31 at 6.2 GHz and on the tank, div_count_wrong 0) and mod-loop margins of
-26.49 against -26.48 ps (stage 2/3) and 13.19 against 13.12 ps (stage 1/2). Nothing in the chain moved.

## Noise and supply

`NESKO_JOBS=2 python3 -m benches.noise --corner tt` on e469715 (same circuits as 4a43918, schematic
core, 2026-12-22) gives jitter_out_buf_ps = 0.012 against the 0.10 ps budget, read at the first
inverter's output as before (band 7, trim code 6 in that run).

`supply.delays` alone at ss (the supply bench's stepped deck, benches/decks/supply_delay.sp, a 6.2 GHz
sine at 0.182 V a side, the extracted core's netlist, by hand on e469715) gives out_buf -0.092 ps/mV,
vco_buf -0.002 and the divider -1.019 ps/mV. clk_out now toggles there, so the supply bench has an out_buf
path at ss; the supply bench itself was not rerun.

## Wall time

The bench runs the band search (eight short runs), then four runs two at a time with NESKO_JOBS=2, about
75 s in all by hand. A drive passed in by the caller saves the band search.
