# Divider notes

## Budgets

Design targets at typical, from the architecture. The specification has no divider row of its own, but the
loop's behavioural divider is fitted to these blocks at every corner.

| block | target | current |
|---|---|---|
| cml_div23, stage 1 | 2/3 up to 6.5 GHz in | 2.5 mA |
| cml_div23, stage 2 | 2/3 up to 3.25 GHz in | 1.5 mA |
| cml2cmos | stage 2 clock to CMOS | 1 mA |
| cmos2cml | stage 3 mod back to CML; the stage 2/3 mod loop closes within one 3.25 GHz period at ss | 0.5 mA |
| tspc_div23, stages 3 and 4 | TSPC 2/3 | 0.2 mA each |
| tspc_div4 | Johnson divide-by-4 on fb, Gray state q1 q0 | 0.1 mA |
| ref_div2 | 200 MHz ref to 100 MHz | 0.05 mA |
| div_chain | N = 16 + p0 + 2 p1 + 4 p2 + 8 p3, right at N = 16, 30, 31 with 6.5 GHz in at every corner | fb edge jitter 0.3 ps rms |

Power: CML stages 4.8 mW, cml2cmos 1.2 mW, cmos2cml 0.6 mW, CMOS dividers 0.5 mW.
The stage 1/2 mod loop must close within one 6.5 GHz period (154 ps).

## Chain

The chain is four 2/3 cells in the multi-modulus arrangement of "A wideband frequency synthesizer for a
receiver application at multiple frequencies", section 3.2: each cell divides by 3 once per output cycle
when its program bit is set, and N = 16 + p0 + 2 p1 + 4 p2 + 8 p3. Stage 1 (p0) and stage 2 (p1) are CML,
stages 3 and 4 are TSPC. Each cell's clock is the previous cell's output, not inverted; its mod input is
the next cell's mod output, and stage 4's mod input is tied high.

| port | role |
|---|---|
| ip, in | CML clock from vco_buf |
| p0 to p3 | program bits, CMOS; p0 sets stage 1 |
| fb | CMOS clock to the PFD and tspc_div4; its rising edge counts |
| ib | 50 uA in, into a diode-connected NMOS that biases both CML stages |

fb is stage 3's mod output through two inverters. It is high for one clock3 period (four to six input
cycles, 0.6 to 1 ns) and low for the rest of the fb period.

Every cell has the same four latches. The master and slave form the divide-by-2 flop whose output is the
cell's clock out; the mod latch samples (mod in and out) while the master tracks, and the swallow latch
passes it on, so that when pb is set the master is held low for one extra input cycle. The port pb is the
cell's program bit, active high, and p0 to p3 drive it directly.

## CML 2/3 cell

A three-high CML latch (data pair, clock pair, tail) does not fit under 1.14 V with this kit's 0.45 V
threshold: the clock pair sits in triode, the tail node falls to 0.16 V at ss and the latch stops
regenerating (failures 1 and 2). The latches are therefore two high: the clock devices are
the tails, driven through 250 fF coupling caps and biased from ib through 10 k, so they idle at 25 uA/um
and carry about four times that at the clock peak. The current follows the clock swing; with vco_buf's
0.25 V a side it is 2.65 mA in stage 1 at typical.

The two AND functions of the cell are force pairs rather than stacked pairs. In the master, a pair driven
by the swallow latch and clocked with the master's track phase pulls the master low with 1.5 times the
data pair's current; its tail goes through the pb switch. In the mod latch the data pair takes op and a
force pair on the mod input holds mop low outside the mod window, so both of mop's edges come from the data
pair at full current. Each force pair's idle side dumps to vdd, which also leaves the otherwise symmetric
ring with enough asymmetry to start in a noiseless simulation.

One file serves both stages: the subcircuit parameter scale (1 in stage 1, 0.6 in stage 2) sets widths and
currents, not swings. The slave latch runs at twice the master's current into 600 ohm because op drives
the next stage's coupling caps; the mod latch runs at 0.75 of the master, since its clock-to-output time is
half of the previous stage's mod loop.

## Level converters and TSPC cells

cml2cmos is DC-coupled: an NMOS pair with a 1:2.5 PMOS mirror load, then one inverter. A coupling cap lets
the threshold follow stage 2's duty cycle, which changes for one cycle in each fb period, and the chain
lost clock3 pulses at ss that way (failure 4). The uneven mirror speeds the pull-up, which sets clock3's
falling edge; that edge opens stage 3's mod latch and so lies in the mod loop. clock3 rises about 60 ps
later than it falls at ss, which times nothing critical.

cmos2cml has no bias port: an inverter makes the complement, and the pair's current is set by a 730 ohm
tail resistor from vdd less one VGS (0.44 mA at typical, 0.45 V swing into 950 ohm).

The TSPC cells use latch pairs without precharge (two stages a latch), so that q0, q1, fb4 and clk never
glitch into the logic. In tspc_div23 the master's first stage is an AOI gate (o or swallow and pb) and the
mod latch's first stage a NAND; stage 3's mod latch has wide stacks because its falling edge is two gates
in the mod loop. tspc_div4 is a two-flop Johnson counter, q0 takes not q1 and q1 takes q0, so q1 q0 steps
00, 01, 11, 10; fb4 is q1 on its own buffer. ref_div2 is one toggle flop with a buffer for the clock tree.

## Mod loops

The stage 2/3 loop runs from stage 2's clock edge through its output, cml2cmos, stage 3's mod latch and
cmos2cml to stage 2's mod input; the stage 1/2 loop from stage 1's clock edge through its output and stage
2's mod latch to stage 1's mod input. The bench times both at N = 31 with 6.5 GHz in and reports the time
left in one period (307.7 ps and 153.8 ps), as the budget asks; div_mod_margin_ps is the smaller.

Because each cell's clock is its predecessor's output uninverted, a mod output launched by clock edge k is
first sampled at edge k + 2, so the budget of one period is conservative. We measured the real limit once
at ss (not in the bench) by loading stage 2's mod lines until the count failed: N = 31 still counted with a
480 ps loop and failed with 515 ps. Against the one-period budget the stage 2/3 loop misses at ss by about
40 ps after three attempts (failures 5 to 7); the real slack there is about 150 ps.

## Figures

From `python3 -m benches.divider --corner CORNER` (schematic, ngspice), drive through vco_buf with out_buf
beside it, fb loaded by one sg13g2_dfrbp_1 clock pin, tspc_div4 and 10 fF.

| figure | tt | ss | ff | ss, -40 C | ff, 125 C, 1.14 V |
|---|---|---|---|---|---|
| div_count_n16, div_count_n30, div_count_n31 (6.5 GHz) | 16, 30, 31 | 16, 30, 31 | 16, 30, 31 | 16, 30, 31 | 16, 30, 31 |
| div_count_n31_6p2ghz | 31 | 31 | 31 | 31 | 31 |
| div_mod_margin_stage23_ps | 61.1 | -42.2 | 111.9 | -42.0 | 86.1 |
| div_mod_margin_stage12_ps | 19.4 | 3.1 | 28.5 | -0.3 | 29.6 |
| div_mod_margin_ps (loop) | 19.4 (1/2) | -42.2 (2/3) | 28.5 (1/2) | -42.0 (2/3) | 29.6 (1/2) |
| div_delay_ps | 335.9 | 460.5 | 270.4 | 448.2 | 308.7 |
| div_fb_rise_ps, div_fb_fall_ps | 54.3, 49.0 | 74.4, 68.2 | 40.7, 37.2 | 63.8, 59.7 | 55.1, 51.5 |
| fb high time, ps (data) | 656 | 650 | 654 | 649 | 657 |
| div4_ratio, div4_gray_ok | 4, 1 | 4, 1 | 4, 1 | 4, 1 | 4, 1 |
| ref_div2_ratio | 2 | 2 | 2 | 2 | 2 |
| div_power_mw (chain, N = 31, 6.2 GHz) | 6.13 | 4.88 | 7.36 | 4.90 | 5.88 |
| div4_power_mw | 0.009 | 0.008 | 0.010 | 0.008 | 0.009 |
| ref_div2_power_mw | 0.014 | 0.013 | 0.016 | 0.013 | 0.013 |
| wall time, s | 192 | 160 | 176 | 152 | 190 |

The last two columns are the crossings, run once with `python3 -m benches.divider --corner ss --temp -40`
and `--corner ff --temp 125 --vdd 1.14`; they are not in CI. Every count is right everywhere. The mod-loop
budget is missed at ss (stage 2/3, -42 ps) and at ss and -40 C (stage 2/3, -42 ps, and stage 1/2, -0.3 ps);
the chain counts right there because the real window is longer (see Mod loops). The chain's power at ff
(7.36 mW) is above the 7.1 mW that holds at typical.

Power by block at N = 31 and 6.2 GHz, from one run per corner of a copy of the chain with a supply for
each block (a development run, not a bench figure):

| block | budget at tt | tt | ss | ff |
|---|---|---|---|---|
| stage 1 | 3.0 mW (2.5 mA) | 3.18 mW (2.65 mA) | 2.60 mW | 3.67 mW |
| stage 2 | 1.8 mW (1.5 mA) | 1.76 mW | 1.36 mW | 2.12 mW |
| cml2cmos | 1.2 mW | 0.52 mW | 0.42 mW | 0.69 mW |
| cmos2cml | 0.6 mW | 0.53 mW | 0.39 mW | 0.69 mW |
| stages 3 and 4 | 0.48 mW | 0.15 mW | 0.13 mW | 0.18 mW |
| fb buffer | | 0.02 mW | 0.01 mW | 0.02 mW |

Stage 1 is 6 % over its current and the two CML stages 3 % over their 4.8 mW; the chain as a whole is under
the 7.1 mW of its parts at typical. The clock tails are class AB, so the current grows with the clock swing
and at ff.

## For the loop's behavioural divider

div_delay_ps is the latency from the input's rising crossing (ip - in) to fb's rising crossing at vdd/2,
at N = 31 and 6.2 GHz, traced back through the chain to the input edge that launched it. It is 1.7 to
2.9 input periods, so a fit must not take it modulo the input period. fb's edge is a CMOS edge from a 6 um
PMOS, 10-90 % rise div_fb_rise_ps into the PFD flop, tspc_div4 and 10 fF; the behavioural model's 'edge'
parameter takes that value. Only the rising edge carries timing; fb's duty cycle is about 13 %.

## Bench

Each chain run powers up from zero (supply ramp in 0.5 ns, uic): with the clock at its crossing the
dividers are rings with no stable DC state, and the solver's search for an operating point failed or hung
as soon as any sizing changed. Counting starts 8 ns after power-up (at ss without noise stage 2 takes about
6 ns to leave its symmetric state). Counts are taken between the input edges that launched consecutive fb
edges, traced back through the chain: at ss and -40 C fb's latency sits 1 ps from three input cycles, where
counting between fb edges read 30 in one period of a chain that was dividing by 31.

The wall time is 2.5 to 3.2 minutes a corner on one core; four chain runs (N = 16, 30, 31 at 6.5 GHz, 31 at
6.2 GHz) take all but a few seconds, and a ref_div2 run on a 200 MHz reference through sg13g2_buf_2 the rest.

## Jitter estimate

Not simulated. ngspice's transient is noiseless, and the bench gives no jitter figure. An estimate from
thermal noise on each node of fb's launching path (kT/C with an excess factor of 2, capacitances from the
device sizes, slopes at the crossings from the typical run):

| node | C | slope | rms |
|---|---|---|---|
| stage 1 out (differential) | 90 fF a side | 9.1 mV/ps | 0.05 ps |
| stage 2 out (differential) | 50 fF a side | 8.2 mV/ps | 0.07 ps |
| cml2cmos amplifier | 15 fF | about 10 mV/ps | 0.07 ps |
| clock3 | 35 fF | 19 mV/ps | 0.03 ps |
| stage 3 mod out | 25 fF | 17 mV/ps | 0.03 ps |
| fb buffer, two nodes | | 22 mV/ps | 0.03 ps |
| root sum square | | | 0.12 ps |

About 0.12 ps rms against the 0.3 ps budget, flicker noise and the input edge from vco_buf not counted.
