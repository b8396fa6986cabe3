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
| fb_retime and its cml2cmos | fb retimed on stage 2's CML output; fb path delay against vdd at most 0.3 ps/mV at every corner | not budgeted |
| tspc_div23, stages 3 and 4 | TSPC 2/3 | 0.2 mA each |
| tspc_div4 | Johnson divide-by-4 on fb, Gray state q1 q0 | 0.1 mA |
| ref_div2 | 200 MHz ref to 100 MHz | 0.05 mA |
| div_chain | N = 16 + p0 + 2 p1 + 4 p2 + 8 p3, right at N = 16, 30, 31 with 6.5 GHz in at every corner | fb edge jitter 0.3 ps rms |

Power: CML stages 4.8 mW, cml2cmos 1.2 mW, cmos2cml 0.6 mW, CMOS dividers 0.5 mW. The retimer and its
converter came after these budgets and add about 1.0 mW at tt.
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
| ib | ib_div from the bias block (45.5 uA at ss), into a diode-connected NMOS that biases both CML stages |

fb is stage 3's mod output retimed (see Feedback retimer). It is high for one clock3 period (four to six
input cycles, 0.6 to 1 ns) and low for the rest of the fb period.

Every cell has the same four latches. The master and slave form the divide-by-2 flop whose output is the
cell's clock out; the mod latch samples (mod in and out) while the master tracks, and the swallow latch
passes it on, so that when pb is set the master is held low for one extra input cycle. The port pb is the
cell's program bit, active high, and p0 to p3 drive it directly.

## CML 2/3 cell

A three-high CML latch (data pair, clock pair, tail) does not fit under 1.14 V with this kit's 0.45 V
threshold: the clock pair sits in triode, the tail node falls to 0.16 V at ss and the latch stops
regenerating (failures 1 and 2). The latches are therefore two high: the clock devices are
the tails, driven through 250 fF coupling caps and biased from ib through 10 k, so they idle at the
bias diode's density (45.5 uA into 1.4 um at ss, 32 uA/um) and carry about four times that at the clock
peak. The current follows the clock swing, so the chain's power rises with vco_buf's swing and at ff.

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

## Feedback retimer

In band the output follows fb's delay one to one, so fb's delay against vdd passes straight into the
supply-induced jitter. Taken from stage 3's mod latch through two inverters, fb moved -1.29 ps/mV at ss and
-40 C, where the mod latch gave -0.68 ps/mV, cml2cmos -0.25 and the inverters -0.36 (the supply delay deck
with probes, by hand on c7948a1's circuits). fb_retime is a CML master-slave flop clocked by stage 2's outputs
(clock3_p, clock3_n): the master tracks stage 3's mod node while clock3_p is high and holds it from its
fall, and the slave passes it on while clock3_p is low. A second cml2cmos drives fb from the slave. fb's
edge then follows the fall of stage 2's CML output by one CML latch and the converter, and stage 3's TSPC
path only has to settle within a clock3 period.

- Timing: the mod node changes about 215 ps after clock3_p falls at ss and -40 C and 100 ps after it at ff,
  and the master holds it from the fall one clock3 period later, at least four input periods (615 ps at
  6.5 GHz). That leaves about 300 ps of setup at ss and -40 C, and at ff the next change comes about 100 ps
  after the master has closed (the probed supply delay deck, by hand, 2026-12-23).
- Latency: fb's launching edge is now stage 2's falling output, one clock3 period after the edge that
  launched the mod output, so the latency from that input edge is shorter than before (317 ps at tt by hand, 332 ps in run U
  before the retimer).
- Clock load: the flop's tails are clock-coupled as in cml_div23, at a quarter of stage 1's widths, through
  30 fF. Their 88 k feeds keep the coupled clock for 3.5 ns, against stage 2's longest phase of about 1 ns in
  a swallow cycle; 10 k let the master lose its state there (failures, supply 4).
- Data: the mod node feeds the master through one small inverter and its complement, as light as the fb
  buffer it replaces. Taking the data from cmos2cml's CML outputs loaded the stage 2/3 mod loop (failures,
  supply 5).
- Start: the latches power up in either state, so fb may rise once before the chain has divided. The bench
  counts fb edges from stage 3's first mod output on.

The retimer's clock load costs the stage 2/3 mod loop about 5 ps at ss (see Mod loops).

## Mod loops

The stage 2/3 loop runs from stage 2's clock edge through its output, cml2cmos, stage 3's mod latch and
cmos2cml to stage 2's mod input; the stage 1/2 loop from stage 1's clock edge through its output and stage
2's mod latch to stage 1's mod input. The bench times both at N = 31 with 6.5 GHz in and reports the time
left in one period (307.7 ps and 153.8 ps), as the budget asks; div_mod_margin_ps is the smaller.

Because each cell's clock is its predecessor's output uninverted, a mod output launched by clock edge k is
first sampled at edge k + 2, so the budget of one period is conservative. We measured the real limit once
at ss (not in the bench) by loading stage 2's mod lines until the count failed: N = 31 still counted with a
480 ps loop and failed with 515 ps. Against the one-period budget the stage 2/3 loop missed at ss by about
40 ps after three attempts (failures 5 to 7), and misses by 25 ps on the real drive with the bias of
failure 11; the real slack there is about 150 ps (measured once on the earlier bias, not rerun). The
retimer's clock load on stage 2's outputs takes about 5 ps more at ss: -31.8 ps against -26.5 ps on the same
bench by hand before it (2026-12-23).

## Figures

From `python3 -m benches.divider --corner CORNER` (schematic netlists, ngspice) on fbdbe39, 2026-12-23,
NESKO_JOBS=7 at tt and ff and 2 at ss. fb is loaded by one sg13g2_dfrbp_1 clock pin, tspc_div4 and 10 fF.
The blocks bench gives the same figures on the extracted core in CI, with the oscillator bench's drive.

| figure | tt | ss | ff |
|---|---|---|---|
| weakest band, tank amplitude (peak of p - n) | 7, 0.673 V | 7, 0.472 V | 7, 0.790 V |
| div_count_n16, div_count_n30, div_count_n31 (6.5 GHz) | 16, 30, 31 | 16, 30, 31 | 16, 30, 31 |
| div_count_n31_6p2ghz | 31 | 31 | 31 |
| div_count_n31_tank (weakest band) | 31 at 6.555 GHz | 31 at 6.521 GHz | 31 at 6.537 GHz |
| div_count_wrong | 0 | 0 | 0 |
| div_first_edge_ns | 2.91 | 5.01 | 2.09 |
| div_mod_margin_stage23_ps | 59.6 | -31.8 | 109.3 |
| div_mod_margin_stage12_ps | 27.4 | 13.1 | 36.4 |
| div_mod_margin_ps | 27.4 (1/2) | -31.8 (2/3) | 36.4 (1/2) |
| div_latency_ps | 316.9 | 359.4 | 280.0 |
| div_fb_rise_ps, div_fb_fall_ps | 72.9, 48.6 | 93.7, 67.0 | 57.4, 38.9 |
| fb high time, ps (data) | 899 | 872 | 1035 |
| div4_ratio, div4_gray_ok | 4, 1 | 4, 1 | 4, 1 |
| ref_div2_ratio | 2 | 2 | 2 |
| div_power_mw (chain, N = 31, tank) | 9.17 | 6.90 | 11.70 |
| div4_power_mw | 0.010 | 0.010 | 0.011 |
| ref_div2_power_mw | 0.014 | 0.013 | 0.016 |

Every count is right at every corner. The mod-loop budget of one period is missed at ss by the stage 2/3
loop; the chain counts right there because the real window is two periods (see Mod loops). The chain's
power at tt (9.17 mW) is over the 7.1 mW of its parts' budget: failure 11 raised the CML stages' current
by about 35 %, and the retimer with its converter adds about 1.0 mW.

The crossings, run once outside CI on the same commit with `NESKO_JOBS=4 python3 -m benches.divider
--corner ss --temp -40` and `--corner ff --temp 125 --vdd 1.14`, side by side:

| figure | ss, 1.14 V, -40 C | ff, 1.14 V, 125 C |
|---|---|---|
| weakest band, tank amplitude | 7, 0.581 V | 7, 0.645 V |
| counts (N = 16, 30, 31 at 6.5 GHz; 31 at 6.2 GHz; 31 on the tank) | 16, 30, 31, 31, 31 | 16, 30, 31, 31, 31 |
| div_count_wrong | 0 | 0 |
| div_first_edge_ns | 5.77 | 2.48 |
| div_mod_margin_stage23_ps, stage12_ps | -37.8, 16.1 | 83.6, 34.5 |
| div_latency_ps | 370.9 | 286.4 |
| div_fb_rise_ps, div_fb_fall_ps | 85.0, 57.6 | 69.1, 54.6 |
| div_power_mw | 7.05 | 8.93 |

Every count is right at both crossings; the stage 2/3 mod loop misses its one-period budget at ss and
-40 C as at ss (-29.2 ps there before the retimer, on b43a6d7).

## For the loop's behavioural divider

div_latency_ps is the latency from vco_buf's output edge (the rising crossing of ip - in) to fb's rising
crossing at vdd/2, on the tank at the weakest band and N = 31, traced back through the retimer's clock
(stage 2's falling output) and stage 1's output to the input edge that launched it; the figure is the mean
of the last two fb edges of the run. It is about 1.8 to 2.3 input periods, so a fit must not take it modulo
the input period. fb's edge is the converter's CMOS edge from a 5 um PMOS, 10-90 % rise div_fb_rise_ps into
the PFD flop, tspc_div4 and 10 fF; the behavioural model's 'edge' parameter takes that value. Only the rising edge carries timing; fb's duty cycle is about 13 %.

div_first_edge_ns is the time of fb's first rising edge after stage 3's first mod output, counted from
the start of the run, in which the
tank starts from its operating point with a 70 ps kick and the chain's supply ramps from zero in 0.5 ns.
The loop's start allows about 12 ns for it at ss. The first period after it still carries the chain's
start and is not counted.

## Bench

`divider.measure(where, drive=None)` runs six decks side by side through nglib's pool:

| run | deck | drive | gives |
|---|---|---|---|
| N = 31 on the tank | benches/decks/div_tank.sp | vco_core and coil at the weakest band, vtune 0.30 V, through vco_buf | div_count_n31_tank, div_first_edge_ns, div_latency_ps, div_fb_rise_ps, div_fb_fall_ps, div_power_mw, div4_power_mw |
| N = 16, 30, 31 at 6.5 GHz, N = 31 at 6.2 GHz | benches/decks/div_sine.sp | sines a side through 200 ohm into vco_buf at the weakest band's amplitude | the counts, div4_ratio, div4_gray_ok, the mod-loop margins |
| ref_div2 | benches/decks/div_ref.sp | 200 MHz through sg13g2_buf_2 | ref_div2_ratio, ref_div2_power_mw |

Every deck takes its bias currents from the bias block (ib_div into the chain, ib_buf into vco_buf,
ib_vco into the core) and puts out_buf beside the chain on vco_buf's outputs. The weakest band is the one
with the smallest tank amplitude at vtune 0.30 V; the oscillator bench passes it in as drive, or the bench
finds it with eight short runs (benches/decks/drive_band.sp). The weakest band (band 7) does not reach
6.2 or 6.5 GHz, so those counts take a sine at that band's amplitude, which is no more than the tank gives
in the bands that do reach them.

The chain and its loads ramp up from zero after the operating point, since the dividers are rings with no
stable DC state. Counting on the sines starts 8 ns after power-up. Counts are taken between the input
edges that launched consecutive fb edges, traced back through the chain: at ss and -40 C fb's latency
sits 1 ps from three input cycles, where counting between fb edges read 30 in one period of a chain that
was dividing by 31. A period that a run should have held but that has no fb edge counts as wrong, so a
chain that stops dividing fails div_count_wrong.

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
This estimate was made on the chain before the retimer. fb's launching path is now stage 1's and stage 2's
outputs, the retimer's slave (4 k, about 15 fF a side) and the second cml2cmos, which replace clock3,
stage 3's mod output and the fb buffer; the new nodes were not estimated.
