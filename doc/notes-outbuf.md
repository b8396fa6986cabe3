# Output buffer notes

out_buf turns vco_buf's CML clock (about 0.13-0.30 V a side, 0.28 V below vdd) into the CMOS pair
clk_out and clk_outb, each into 100 fF. It has two current-tailed CML stages for gain, then on each side
two AC-coupled pairs of inverters, the first of each pair biased at its own trip point, and a 2x predriver
and a 5x driver.

## Budget

The architecture's budget for out_buf, written down before the redesign. The figures are measured
into 100 fF a side at 6.25 GHz, driven by vco_buf from the tank.

| item | budget |
|---|---|
| supply current | 4 mA (4.8 mW at 1.2 V) at typical |
| clk_out and clk_outb high level | at least 90 % of vdd, every corner and crossing |
| clk_out and clk_outb low level | at most 10 % of vdd, every corner and crossing |
| duty cycle | 45-55 %, every corner and crossing |
| delay against out_buf's supply | at most 0.1 ps/mV at typical |
| noise | 0.10 ps rms of the loop's jitter budget |
| bias | set by the circuit in every stage, never by the offset between DC-coupled inverters |

The ports stay ip in out outb vdd vss: the loop's top level (nesko_pll) instantiates the cell as it is,
and the bias block has no spare output, so out_buf makes its own tail current.

## Design

- Tail reference: 6 k of rppd from vdd into a diode (110 uA at tt, 90 uA at ss, 138 uA at ff). Both CML
  stages mirror it. The swing is I x R with both resistors rppd, so it does not follow the resistor corner.
- CML stage 1: 16 um pair, 1.8 mA at tt, 500 ohm loads. Its gain is about 1.6 at 6.25 GHz at ss.
- CML stage 2: 16 um pair, 1.3 mA at tt, 930 ohm loads, the largest swing the pair's headroom allows
  at 1.14 V.
- Inverters: every inverter before the taper has 2 um NMOS and PMOS fingers at 1:2 and fan-out 1, so
  they share one trip point. A 100 fF capacitor couples each pair, and a 20 k resistor from the first
  inverter's output to its gate holds that gate at the trip point (2 ns).
- Taper: a 2-unit predriver and a 5-unit driver (10 um / 20 um) into 100 fF.

Small-signal runs at ss (125 C, 1.14 V) set the structure: a self-biased inverter at fan-out 1 has a
gain of 1.04 at 6.25 GHz (1.2 at tt), so inverters cannot grow a small swing there. The gain has to come
from CML stages (1.6-1.8 a stage at 1-1.5 mA), and the inverters must start from about 0.8 V pp.

## Drive

The bench drives out_buf as the loop does: vco_core and the coil, biased by the bias block's ib_vco and
varactor levels, drive vco_buf (ib_buf from the bias block), whose outputs carry both out_buf and the
whole divider chain at N = 31 (ib_div from the bias block, fb into a kit flip-flop). The band is the
corner's weakest one, the band with the smallest tank amplitude at vtune 0.30 V (the top of each band),
found by a short run of every band unless the oscillator bench passes it in. A second run puts a 6.25 GHz
sine through 200 ohm a side into vco_buf at that band's amplitude, because the weakest band (band 7)
does not reach 6.25 GHz. Each row takes the worse of the two runs and of clk_out and clk_outb.

| run | deck | what it gives |
|---|---|---|
| band search | benches/decks/drive_band.sp, 8 runs | the weakest band and its tank amplitude (peak of p - n) |
| tank, out_buf at vdd, -20 mV, +20 mV | benches/decks/outbuf_tank.sp | levels, duty and power from 5 ns to 9 ns; delay from op - on to clk_out at its mid-supply |
| sine at 6.25 GHz | benches/decks/outbuf_sine.sp | levels and duty from 3 ns to 7 ns |

`outbuf.measure(where, drive=None)` returns the figures and a data dictionary with the drive and each
run's levels; the measurement functions have tests in tests/test_outbuf.py.

## Results

Schematic, `NESKO_JOBS=2 python3 -m benches.outbuf --corner CORNER` on commit b43a6d7, run on
2026-12-20 with the three corners side by side.

| figure | budget or row | tt | ss | ff |
|---|---|---|---|---|
| weakest band, tank amplitude (peak of p - n) | | 7, 0.593 V | 7, 0.359 V | 7, 0.717 V |
| tank run frequency | | 5.983 GHz | 5.905 GHz | 6.023 GHz |
| clk_out_high_min_pct | at least 90 | 92.1 | -1.8 (stuck) | 103.0 |
| clk_out_low_max_pct | at most 10 | 3.4 | 102.0 (stuck) | -2.2 |
| clk_out_duty_min_pct, max | 45-55 | 48.9, 49.9 | 0, 100 (stuck) | 50.9, 51.1 |
| out_buf_delay_ps_per_mv | at most 0.1 at tt | 0.196 | none (no edges) | 0.175 |
| out_buf_power_mw | 4.8 at tt | 6.88 | 3.68 | 9.10 |
| outbuf_wall_s | about 240 at ss | 474 | 477 | 475 |

The levels and duty are met at tt and ff on the tank and on the 6.25 GHz sine. At ss clk_out and
clk_outb stop after the first few nanoseconds (out high, outb low) on both: the second CML stage gives
0.5-0.6 V pp a side, the inverters 0.6-0.75 V pp, and the predriver's input drifts off its trip point.
Three recorded attempts on the ss levels (doc/failures.md, out_buf 4-6) found no circuit that works
there, so the rows stay unmet at ss.

The delay's supply sensitivity is 0.196 ps/mV at tt against 0.1. Two CML stages and five inverters
follow the supply. It was measured, not pursued, since three attempts had already been spent on it.

Power is 6.9 mW at tt against 4.8 mW, and 9.1 mW at ff. The two CML stages take 3.1 mA at tt, and the
self-biased inverters conduct through their trip point.

Each bench used about 4 minutes of CPU. The wall times were taken with other work on the machine (load
average about 15 on 8 cores), so the four-minute aim at ss with NESKO_JOBS=3 was not shown here.

## Crossings

Run once, outside CI, on commit b43a6d7 with `NESKO_JOBS=2 python3 -m benches.outbuf --corner ss
--temp -40` and `--corner ff --temp 125 --vdd 1.14`.

| figure | ss, 1.14 V, -40 C | ff, 1.14 V, 125 C |
|---|---|---|
| weakest band, tank amplitude (peak of p - n) | 7, 0.382 V | 7, 0.577 V |
| clk_out_high_min_pct | -2.4 (stuck low) | 97.0 |
| clk_out_low_max_pct | 11.2 (stuck low) | 3.9 |
| clk_out_duty_min_pct, max | 0, 0 | 51.0, 51.3 |
| out_buf_delay_ps_per_mv | not measured | 0.157 |
| out_buf_power_mw | 2.97 | 6.88 |

At ss and -40 C the bench stopped: the deck with out_buf's supply 20 mV high found no operating point
(timestep too small at the bias block's npn13G2 core device, the same start the oscillator notes record
there). The levels in the table come from the same bench's tank and sine runs at vdd, read with
`outbuf.clock_levels` after the stop; both outputs sit low on both drives. ff at 125 C and 1.14 V passes
every level and duty row.

## Wall time

The bench runs the band search (eight short runs), then four runs in parallel. A drive passed in by the
caller saves the band search, which is about a fifth of the bench.
