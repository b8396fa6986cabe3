# Oscillator notes

The oscillator is an NMOS cross-coupled LC core (vco_core) on a 1 nH coil model (coil). A CML buffer
(vco_buf) isolates the tank from the divider chain and the output, and a CML-to-CMOS buffer (out_buf)
drives clk_out and clk_outb. All figures below are from the schematic benches in benches/vco.py.

## Budget

The architecture's budget at typical, written down before the design; the measured column is filled in
under Results.

| item | budget |
|---|---|
| coil | differential pi model, L about 1 nH, Q = 11 at 6.1 GHz, substrate C at each end, centre tap ct |
| tank capacitance | about 0.68 pF differential at 6.1 GHz |
| tail | 3 mA, mirrored from 50 uA at itail, gate filtered |
| range | 5.70-6.50 GHz at typical; the specification's row: 5.95-6.25 GHz covered at every corner, adjacent bands overlapping |
| band step | at most 85 MHz |
| band span | at least 215 MHz over vtune 0.30-0.85 V |
| local gain | at least 390 MHz/V at every corner, about 450 MHz/V at typical |
| local gain against chord | within 8 % over 0.35-0.80 V (DR-7) |
| pushing | the specification's row: at most 60 MHz/V, stretch 25 MHz/V |
| vco_buf | 2 mA; outputs at vdd - 0.25 V (+-0.05 V), at least 0.25 V a side at 6.5 GHz |
| out_buf | 4 mA into 100 fF a side; delay supply sensitivity at most 0.1 ps/mV; high at least 90 %, low at most 10 % of vdd, duty 45-55 % |
| power | oscillator 3.6 mW, vco_buf 2.4 mW, out_buf 4.8 mW |
| varactor load on vtune | part of the filter's C3 (0.6 pF in all) |

## Tank

The coil is two 0.5 nH halves with 1.742 ohm each (Q = 11 at 6.1 GHz) and 25 fF to the substrate at
each end, its centre tap on vdd. The halves are uncoupled: with a K element ngspice starts every later
transient of a session from a wrong state (failure 5). The differential inductance is the same.

Most of the fixed capacitance is a MOS capacitor, not a MIM one. cap_cmim moves 10 % between the
capacitor corners, and slow MOS is also the capacitor's worst case; with a MIM-only tank the slow corner
ran 225 MHz low (failure 1). Measured C-V of the rf cell shows the MOS capacitance in inversion about
5.5 % lower at ss and 5.6 % higher at ff, the opposite way. The fixed capacitor is 172 rf cells a side
(1 um / 0.13 um) whose gates are the tank nodes; their channels sit two weak-inversion PMOS diodes
(0.84 V) below vdd, fed by a 10 uA copy of the reference, so VGS does not follow the supply. A 125 fF
MIM capacitor between p and n sets the balance: the top of band 0 is within 20 MHz at tt, ss and ff.

A resistor in place of the diodes let VGS follow vdd by 20 % and gave -150 MHz/V of pushing at ss; an
earlier version with the MOS capacitor AC-coupled through a MIM and its gate biased by a PMOS source at
0.9 V did the same through the source's lack of headroom at 1.14 V (failure 7).

## Band bank

Three binary cap_cmim branches (38 fF unit) with NMOS switches (24 um unit, l = 0.13 um) between their
p and n halves; a set bit adds capacitance, so frequency falls with the code. The switch drains are held
at 0.3 V through 20 k resistors from a ground-referred level (10 uA into 30 k), never from vdd, so an
off switch stays off through the swing and its junctions do not follow the supply.

The switch size is the trade-off described in "A wideband frequency synthesizer for a receiver
application at multiple frequencies", section 3.1: beta_a = Ca / (Ca || Cp) sets the tuning range and
Q_a = 1 / (w0 Ron Cp (beta_a - 1)) the branch's quality. Following its minimum-length, wide-switch choice, we widened the
switch unit from 16 um to 24 um because band 7 at 125 C lost amplitude, and that
amplitude sets the varactors' linearity (below); the unit capacitor was then trimmed to keep the step
under 85 MHz at ss.

## Varactors

The varactors are sg13_lv_nmos rf cells (1 um / 0.26 um, multiplied with m) with source and drain tied.
The kit's model gives each rf instance about 40 ohm of gate resistance whatever its ng, so wide
single devices had a Q of 1 to 6; cells with m reach 25 to 55 (failure 2).

An inversion-mode NMOS varactor changes at a VGS of about 0.4 V (measured at 6 GHz, rf cell, source and
drain at 0.3-0.85 V). With vtune on source and drain, the upper half of the tuning window would need
ground-referred gate biases of 1.0 to 1.2 V, which no source can give from 1.14 V (failure 3). The gates
therefore sit on vtune, and the sources and drains are AC-coupled to the tank (3 x the slice's
capacitance) and biased at vvar1-3 through 5 k. Frequency falls as vtune rises: the gain is negative.

| slice | cells a side | bias | role |
|---|---|---|---|
| 1 | 36 | vvar1 = 0 V | inverts from vtune 0.3 V, peaks near 0.5 V |
| 2 | 12 | vvar2 = 0.25 V | fills the dip between its neighbours |
| 3 | 35 | vvar3 = 0.45 V | the upper half of the window |

The bias resistors and coupling capacitors form a time constant of about 5 ns; above some 30 MHz the
gain from vtune falls toward Cc / (Cc + Cvar). The 5 k resistors cost about 6 % of the tank's Q (ac,
passive tank) against 20 k, and settle four times faster; with 20 k a start took tens of nanoseconds to
settle (failure 4).

The chord limit of DR-7 is not met (failure 6). The window starts at 0.35 V, below the varactor's
threshold, so the low end is served by the flank of the slice at 0 V alone, and that flank's width
follows the tank amplitude, which ranges from 0.55 V (band 7, ss) to 0.74 V (band 0, ff) differential.
Three attempts are recorded; the kept set gives the figures under Results.

## Core and tail

The pair is 48 um / 0.2 um a side: gm about three times the tank loss at 1.5 mA, and its gate
capacitance is part of the tank. The tail is 57 units (1 um / 1 um each) against a 5-unit diode at
itail, 3 mA; 57 rather than 60 because the tail's higher VDS adds about 5 %. A 5 k resistor with 2 pF and
the tail's own gate filters the reference's noise from about 6 MHz up.

## vco_buf

An NMOS pair (24 um) with 300 ohm rppd loads and a 2 mA tail (42 units of the ib diode; the extra 5 %
pays for the tail's lower VDS). The pair's gates are AC-coupled (100 fF) from the tank and biased at the
outputs' common mode through 20 k; a bias at the ib port, one VGS, left the tail in triode (failure 8).
With 300 ohm the outputs sit 0.28-0.29 V below vdd, inside the interface's +-0.05 V, and swing 0.27-0.29 V
a side at the top of band 0; 250 ohm gave at most 0.22 V at 6.5 GHz. Until div_chain converges in a
deck of its own, the benches load vco_buf with a stand-in: the clock pairs of the first 2/3 cell's two
latches, 12 um a side each, plus out_buf's coupling capacitors and first inverters.

## out_buf

AC-coupled (150 fF) self-biased first inverter, then three inverters with fan-out 0.75, 2 and 2 into
100 fF a side. It meets its levels and duty at tt and ff, but at ss the outputs do not toggle at
6.25 GHz (failure 9): here an inverter has no small-signal gain left at 6.25 GHz, so the 0.25 V a side
from vco_buf never grows to a full swing. The delay's supply sensitivity (0.135 ps/mV at tt) also misses
its 0.1 ps/mV budget.

Three more attempts kept the ports (failures out_buf 1-3): a CML pre-amplifier with a resistor tail
before AC-coupled inverters, a DC-coupled predriver and driver after one or two CML stages, and a
mirror tail from a local resistor reference with a fan-out-1 first inverter. None toggles at ss. The
measured limits behind them:

| quantity | tt | ss |
|---|---|---|
| inverter delay at fan-out 1, rail-to-rail input | 23 ps | 30 ps |
| NMOS current at VGS 0.8 V against VGS = vdd | 0.26 | 0.33 |
| inverter delay against supply | -0.15 %/mV | |
| CML pre-amplifier swing from vco_buf, a side | 0.8 V pp | 0.7 V pp |

At 0.15 %/mV the 0.1 ps/mV budget allows about 65 ps of CMOS delay at tt, two stages, while at ss a
0.6-0.7 V pp signal needs at least three inverters of fan-out 2 or less to become a rail-to-rail edge on
100 fF, and those must stay centred stage by stage. We see no circuit inside the 4 mA budget that meets
both; the tt-passing attempt (three stages after a 1.3 mA CML stage) drew 6.4 mW and moved
0.134 ps/mV. The kept circuit is the one above; the ss levels and the delay sensitivity stay unmet.

## Benches

`python3 -m benches.vco --corner tt` runs everything at one corner; `--stand-in-divider` loads vco_buf
with the stand-in even when circuits/div_chain.sp exists, and `--plot FILE` writes the tuning curves.
The bias block is used for the tuning and pushing decks only when its vvar outputs are within 25 mV of
the levels above (figure bias_block_used); otherwise DC sources with 2 k source resistance give the
levels and 50 uA sources with 1 M give the currents.

- Tuning: 8 bands x 12 points (0.30-0.85 V in 50 mV steps), one ngspice run a point, because a second
  tran in one session started from a wrong state. A 2 mA, 70 ps current pulse between p and n starts the
  oscillation; an .ic kick displaced the AC-coupled nodes (failure 4). Frequency from rising zero
  crossings of v(p) - v(n) between 5.5 and 7.5 ns (at least 12 cycles); vtune through 100 ohm.
  Against 30 ns runs, points read 0.3 to 3 MHz high at 5.5 ns, most at the low end of the window (measured
  on the tank before the last resizing); the slow parts are the varactor nodes and the tail filter.
- Local gain: central differences at the points from 0.35 to 0.80 V; chord over 0.35-0.80 V.
- c_vtune_f: ac at 1 MHz from vtune at 0.575 V, at the operating point (no oscillation).
- clk_out: vco_buf driven by two 0.35 V sines at 6.25 GHz through 200 ohm a side, into out_buf with
  100 fF a side and the divider stand-in. Levels per cycle after 2.5 ns; delay from the zero crossing of
  op - on to clk_out at mid-supply, with out_buf's supply at vdd +-20 mV.
- Start-up: bias (en on vdd) and vco_core with coil and vco_buf, vdd ramped from 0 in 50 ns, uic with all
  nodes at 0, 1.2 us. vco_start_ns runs from vdd at 95 % to the amplitude at 90 % of its final value;
  the amplitude must stay within 3 % over the last 50 ns.
- Pushing: every source on vdd (supply, band bits) moved by +-20 mV, vtune 0.575 V, every band.

The measurement functions have tests in tests/test_vco.py (`python3 -m pytest -q tests/test_vco.py`).

## Results

Schematic, `python3 -m benches.vco --corner CORNER --stand-in-divider` (divider stand-in, DC bias
stand-ins: bias_block_used = 0). At ff that command stops in the start-up deck (timestep too small in
the bias block at 246 ns), so the ff column comes from the same bench functions run one by one. Wall time
with the three corners running side by side on a shared machine: tt 920 s in all (tuning 257 s), ss
692 s, ff 406 s without the start-up.

| figure | budget or row | tt | ss | ff |
|---|---|---|---|---|
| f_low_ghz | at most 5.95 (row), 5.70 (budget) | 5.690 | 5.622 | 5.731 |
| f_high_ghz | at least 6.25 (row), 6.50 (budget) | 6.421 | 6.402 | 6.413 |
| overlap_min_mhz | above 0 (row) | 234 | 219 | 250 |
| band_step_max_mhz | at most 85 | 73.9 | 83.2 | 64.5 |
| band_span_min_mhz | at least 215 | 284 | 275 | 293 |
| kvco_local_min_mhz_per_v | at least 390 (about 450 at tt) | 478 | 406 | 499 |
| kvco_chord_dev_max_pct | at most 8 | 16.0 (unmet) | 17.5 (unmet) | 12.9 (unmet) |
| kvco_sign | | -1 | -1 | -1 |
| c_vtune_ff | part of 600 | 522 | 498 | 560 |
| pushing_mhz_per_v | at most 60 (row), 25 (stretch) | 20.7 | 24.9 | 22.1 |
| vco_power_mw | 3.6 | 3.65 | 3.31 | 4.02 |
| vco_buf_power_mw | 2.4 | 2.32 | 2.03 | 2.59 |
| vco_buf_amplitude_min_v | at least 0.25 | 0.285 | 0.269 | 0.280 |
| vco_buf_cm_drop_v | 0.20-0.30 | 0.290 | 0.293 | 0.281 |
| tank_amplitude_min_v | | 0.528 | 0.344 | 0.595 |
| clk_out_high_min_pct | at least 90 | 95.0 | 1.5 (stuck, unmet) | 104.3 |
| clk_out_low_max_pct | at most 10 | -1.9 | 102.5 (stuck, unmet) | -3.3 |
| clk_out_duty_min_pct / max | 45-55 | 45.7 / 46.9 | 93.1 / 100 (unmet) | 48.5 / 48.6 |
| out_buf_delay_ps_per_mv | at most 0.1 | 0.135 (unmet) | not toggling | 0.123 (unmet) |
| out_buf_power_mw | 4.8 | 4.03 | 1.02 | 5.44 |
| vco_start_ok / vco_start_ns | starts | 1 / 277 | 1 / 445 | not run: the bias block stops the deck |

The clk_out rows were rerun on their own with
`python3 -c 'from benches import nglib, vco; print(vco.clock_out(nglib.setup("tt", "'$PWD'/build/dev/outbuf/tt")))'`
(ss, ff alike), 14-16 s a corner, and the crossings below with the same call on a header whose
temperature and supply were edited.

The crossings, once, with bands 0 and 7 only (`build/dev/vco`, the same functions with a hand-written
header):

| crossing | f_low / f_high (GHz) | span (MHz) | local gain min (MHz/V) | chord deviation | clk_out | start-up |
|---|---|---|---|---|---|---|
| ss, 1.14 V, -40 C | 5.647 / 6.413 | 269 | 398 | 30 % | stuck high (high level 57 %, duty 100 %) | not run: timestep too small in the bias block at 448 ns |
| ff, 1.14 V, 125 C | 5.735 / 6.427 | 290 | 483 | 8.2 % | levels met, duty 49.1-49.4 %, 0.107 ps/mV, 4.17 mW | not run |

Unmet: the chord deviation at every corner (failure 6), out_buf at ss and at ss -40 C and its delay
sensitivity (failure 9), the oscillator's power at ff (4.02 mW against 3.6 mW at typical; 3.65 mW at
typical, 1.4 % over), and the start-up at ff and at ss -40 C, which cannot run until the bias block
simulates there. The budget's 5.70-6.50 GHz range at typical is 5.69-6.42 GHz; the specification's row
(5.95-6.25 GHz with overlapping bands) holds at every corner and crossing.

## For the other blocks

- The gain is negative: frequency falls as vtune rises. The loop needs up and dn exchanged (or ref and
  fb at the PFD), and the trim and the model take the magnitude of count_vhi - count_vlo.
- vvar1 = 0 V, vvar2 = 0.25 V, vvar3 = 0.45 V, ground-referred; they carry no DC current (5 k to
  AC-coupled nodes).
- The varactors put 498-560 fF on vtune at mid-range (ac at the operating point), so little of C3's
  600 fF is left for the filter's own capacitor.
- ib_buf sits at one VGS (0.55 V at tt); ib_vco at one VGS of a 5 um / 1 um diode.
- vco_buf's outputs sit 0.28-0.29 V below vdd.
- With the real div_chain on vco_buf (once it converged), one tuning point took 14 s against 2.7 s with
  the stand-in, so the eight tuning curves would take about 23 minutes; and at tt, band 0, 6.42 GHz,
  vco_buf's on output swung 0.239 V a side (op 0.265 V), because div_chain's in input carries more gate
  than its ip input.
