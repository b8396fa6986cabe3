# Oscillator notes

The oscillator is an NMOS cross-coupled LC core (vco_core) on a 1 nH coil model (coil). A CML buffer
(vco_buf) isolates the tank from the divider chain and the output, and a CML-to-CMOS buffer (out_buf)
drives clk_out and clk_outb. All figures below are from the schematic benches in benches/vco.py and
benches/startup.py; out_buf's own bench is benches/outbuf.py.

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
| 2 | 16 | vvar2 = 0.25 V | fills the dip between its neighbours |
| 3 | 35 | vvar3 = 0.45 V | the upper half of the window |

The bias resistors and coupling capacitors form a time constant of about 5 ns; above some 30 MHz the
gain from vtune falls toward Cc / (Cc + Cvar). The 5 k resistors cost about 6 % of the tank's Q (ac,
passive tank) against 20 k, and settle four times faster; with 20 k a start took tens of nanoseconds to
settle (failure 4).

The chord limit of DR-7 is not met (failure 6). The window starts at 0.35 V, below the varactor's
threshold, so the low end is served by the flank of the slice at 0 V alone, and that flank's width
follows the tank amplitude, which ranges from 0.55 V (band 7, ss) to 0.74 V (band 0, ff) differential.
Three attempts are recorded; the kept set gives the figures under Results. Slice 2 later went from 12
to 16 cells for the local gain at ss (oscillator and bias, second loop, 4), which the dip between slices
1 and 3 set there.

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
a side at the top of band 0; 250 ohm gave at most 0.22 V at 6.5 GHz. In the oscillator's decks vco_buf
drives out_buf into 100 fF a side and the first 2/3 cell's clock network (below).

## out_buf

out_buf and its clk_out rows have their own bench (benches/outbuf.py); what follows is the record of
the first cut. AC-coupled (150 fF) self-biased first inverter, then three inverters with fan-out 0.75, 2 and 2 into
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

`python3 -m benches.vco --corner C` runs the oscillator part of the blocks bench (vco.measure) by hand
and prints its figures, `vco_ngspice_s` (ngspice's own time summed over the decks) and `vco_wall_s`;
`--cases` also writes tests/cases/bands_C.json and `--plot FILE` the tuning curves. Every deck is a
plain file under benches/decks/, run by nglib.simulate in a folder of its own, all of them side by side
in nglib's pool.

| deck | runs a corner | what it gives |
|---|---|---|
| vco_tune | 8, one a band | 12 points, vtune 0.30-0.85 V in 50 mV steps: frequency, tank amplitude, vco_buf levels, core and vco_buf current |
| vco_push | 8, one a band | frequency at vtune 0.575 V with every supply at vdd - 20 mV and at vdd + 20 mV |
| vco_vtune_load | 1 | c_vtune: ac at 1 MHz from the operating point at vtune 0.575 V |

The drive is the loop's own. The bias block (en on vdd) feeds the core's itail, vco_buf's ib and the
divider's ib line, and its vvar1-3 feed the varactor slices; the pump's input diode loads ib_cp. The
band bits are driven from the supply, as the controller drives them. vco_buf drives out_buf into
100 fF a side and the first 2/3 cell's clock network: the two 250 fF coupling capacitors, their 10 k
feeds from ib_div with div_chain's ib diode and 300 fF, and the latch tails they drive (35 um on ip,
56 um on in). The tails' drains sit on vdd, so the latches do not toggle and the deck keeps the
oscillator's time step; the gates load vco_buf as in the chain. With the whole chain one point took
five times as long. The stand-in follows cml_div23 as it stands and must follow it when it changes.

Each point is its own transient inside one ngspice session a band: vtune is set, the operating point is
found, a 2 mA, 60 ps current pulse between p and n starts the tank (full amplitude by 3 ns), and
frequency and levels are read from 3.5 to 4.7 ns (at least 6 cycles, rising zero crossings of
v(p) - v(n), trapezoidal integration with a 3 ps step). We first stepped vtune through all twelve points
in one transient, which costs the same, but each step moves the bias block's varactor taps, which
recover over tens of nanoseconds, so the error grew from 1.8 to 7.4 MHz along the sweep and the local
slope at 0.35 V read 466 against 486 MHz/V (oscillator and bias, second loop, 1). Against a 30 ns run a
point read 3.5-4.7 ns after its kick is 1.1-2.5 MHz high (tt, band 7), nearly the same at every vtune;
a window from 3.5 ns reads within 0.2 MHz of one from 5 ns (tt, band 7, vtune 0.30, 0.40, 0.575 and
0.85 V), and the old bench read from 5.5 ns.

The trapezoidal rule itself runs an LC tank slow by (2 pi f h)^2 / 12: an ideal 6.2 GHz LC reads
6.1930 GHz at a 3 ps step and 6.1993 GHz at 1 ps. Every tuning figure and band table therefore sits about
7 MHz (0.11 %) below the circuit's own frequency, the same at every vtune to within 1 MHz; slopes, steps
and spans are unaffected.

- Local gain: central differences at the points from 0.35 to 0.80 V; chord over 0.35-0.80 V. The
  slope at vmid (between 0.55 and 0.60 V) and its ratio to the chord are printed for every band
  (kvco_vmid_bN_mhz_per_v, kvco_vmid_chord_ratio_bN), so that a trim which measures the chord can
  correct it by that ratio.
- Amplitudes: tank_amplitude_min_v is half the peak-to-peak of v(p) - v(n), the smallest over every
  point. data["amplitude_v"] is the amplitude a side (half the peak-to-peak of v(p) and of v(n),
  averaged) at vmid, interpolated between 0.55 and 0.60 V, per band, and data["weakest_band"] the band
  with the smallest; tank_side_vmid_min_v prints that amplitude.
- vco_buf: vco_buf_amplitude_min_v at the points within 50 MHz of the highest frequency, the common
  mode averaged over every point.
- Pushing: static, each supply from its own operating point, every band; the figure is the largest
  magnitude. Dynamic pushing through the bias block's supply rejection (DR-16) belongs to the supply
  model, not to this figure.

## Start-up

`python3 -m benches.startup --corner C` (the startup bench) runs two decks side by side.

- startup_bias: vdd and en ramp together from zero in 50 ns into the bias block and its loads (vco_core
  and vco_buf with the coil replaced by its winding resistance, so nothing oscillates, the divider's ib
  diode and the pump's), at a 1 ns largest step for 4 us. bias_start_ok is 1 when vmid and vvar1-3 end
  within 5 mV of their operating point (found in the same session) and itail within 5 mV;
  bias_settle_ns runs from vdd at its level to the last of those four levels entering 5 mV for good.
- startup_vco: vdd up and the bias block running from its operating point, the core's itail held at
  ground by a bench switch through the operating point and released at 0.5 ns; band 7, vtune on vmid,
  vco_buf with the divider's clock network as load. A 0.06 fC pulse between p and n every 5 ns stands in
  for the tank's noise (about 0.1 mV, the order of its kT/C noise): a balanced tank in a simulator has
  none, and a single kick at the release dies out while the tail comes up. vco_start_ok is 1 when the
  tank amplitude holds within 3 % over the last 30 ns of the 200 ns run; vco_start_ns runs from the
  release to 90 % of that amplitude. The largest step is 20 ps; ngspice takes about 5 ps by itself once
  the tank swings, and the start time moved 1 ns against a 5 ps largest step.

Most of the start is the tail's gate: the 50 uA from the bias block charges the 5 pF behind the 5 k
(about 60 ns to its 0.6 V), and the pair has gain above the tank's loss only near the full current,
about 55 ns after the release at tt and 125 ns at ss; the amplitude then follows the tail's gate.

## Results

Schematic netlists, `NESKO_JOBS=2 python3 -m benches.vco --corner C --cases` on a machine shared with
the other designers' benches (load 7 to 19 on 8 cores). Three sets of figures:

- 7f9d0b6: the README's table (signoff run of the 96-run bench, DC-coupled clk_out rows included).
- same circuit, new decks: commit 1f4a4cb (tt) and b1aaacc (ss, ff), slice 2 at 12 cells.
- kept: slice 2 at 16 cells; ss from the decks of 5ec4241 (that command stopped after its decks on
  reading ngspice's time, fixed in c1bc991; bands_ss.json was written from its run folder), tt and ff
  from c1bc991.

| figure | row or budget | tt 7f9d0b6 | tt new decks | tt kept | ss 7f9d0b6 | ss new decks | ss kept | ff 7f9d0b6 | ff new decks | ff kept |
|---|---|---|---|---|---|---|---|---|---|---|
| f_low_ghz | at most 5.95 | 5.692 | 5.692 | 5.660 | 5.623 | 5.620 | 5.588 | 5.729 | 5.730 | 5.697 |
| f_high_ghz | at least 6.25 | 6.423 | 6.425 | 6.405 | 6.409 | 6.410 | 6.389 | 6.400 | 6.402 | 6.382 |
| overlap_min_mhz | above 0 | 234.8 | 235.3 | 252.7 | 220.9 | 222.7 | 239.6 | 244.9 | 245.3 | 262.6 |
| band_step_max_mhz | at most 85 | 74.0 | 74.1 | 73.5 | 84.1 | 85.3 | 84.4 | 63.5 | 63.6 | 63.0 |
| band_span_min_mhz | at least 215 | 284.2 | 284.9 | 301.2 | 276.2 | 276.6 | 292.2 | 287.9 | 288.4 | 304.8 |
| kvco_local_min_mhz_per_v | at least 390 | 480.6 | 480.7 | 489.7 | 380.9 | 375.4 | 425.8 | 469.7 | 469.1 | 485.0 |
| kvco_chord_dev_max_pct | at most 8 | 15.8 | 16.1 | 18.3 | 27.3 | 30.2 | 26.6 | 16.6 | 16.9 | 18.2 |
| pushing_mhz_per_v | at most 60, stretch 25 | 24.5 | 24.9 | 24.2 | 16.1 | 15.0 | 12.9 | 27.9 | 27.2 | 26.6 |
| c_vtune_ff | part of 600 | | 523 | 541 | | 498 | 517 | | 561 | 582 |
| vco_power_mw | 3.6 | | 3.63 | 3.63 | | 2.98 | 2.97 | | 4.41 | 4.41 |
| vco_buf_power_mw | 2.4 | | 2.33 | 2.32 | | 1.89 | 1.89 | | 2.83 | 2.83 |
| tank_amplitude_min_v | | | 0.523 | 0.515 | | 0.227 | 0.211 | | 0.651 | 0.643 |
| tank_side_vmid_min_v (band 7) | | | 0.276 | 0.273 | | 0.148 | 0.142 | | 0.339 | 0.336 |
| vco_buf_amplitude_min_v | at least 0.25 | | 0.235 | 0.235 | | 0.197 | 0.196 | | 0.255 | 0.254 |
| vco_buf_cm_drop_v | 0.20-0.30 | | 0.291 | 0.291 | | 0.273 | 0.272 | | 0.307 | 0.307 |
| vco_wall_s (NESKO_JOBS=2, shared machine) | | | 488 | 547 | | 494 | | | 532 | 524 |

The new decks read the same figures as the 96 separate runs to within 2 MHz and 5.5 MHz/V, with one
exception: the band 3/4 step at ss reads 85.3 MHz against 84.1, so band_step went over its limit by
0.3 MHz. Both benches start each point from its operating point and read it within 8 ns of the kick,
where the points are still 1-2.5 MHz from their settled value; the 7f9d0b6 bench read 2 ns later.
With the kept circuit the step is 84.4 MHz at ss.

The kept slice 2 lifts the local gain at ss from 375 to 426 MHz/V (the dip at 0.55-0.60 V in band 7) and
keeps range, overlap, step and span at every corner; all bands move down by 16-32 MHz and span 15 MHz
more. The chord deviation falls at ss and rises at tt and ff, where the slope at vmid was already above
the chord. vco_buf stays under its 0.25 V budget at tt and ss (pending as vco_buf_swing_ss), and
pushing is static only (DR-16).

Slope at vmid and its ratio to the chord, kept circuit (kvco_vmid_bN_mhz_per_v, kvco_vmid_chord_ratio_bN):

| band | tt MHz/V | tt ratio | ss MHz/V | ss ratio | ff MHz/V | ff ratio |
|---|---|---|---|---|---|---|
| 0 | -720 | 1.088 | -612 | 0.929 | -747 | 1.137 |
| 1 | -695 | 1.076 | -575 | 0.900 | -729 | 1.133 |
| 2 | -666 | 1.059 | -538 | 0.872 | -711 | 1.130 |
| 3 | -642 | 1.044 | -508 | 0.853 | -692 | 1.123 |
| 4 | -609 | 1.019 | -477 | 0.834 | -671 | 1.114 |
| 5 | -585 | 1.002 | -466 | 0.845 | -654 | 1.108 |
| 6 | -558 | 0.981 | -436 | 0.825 | -634 | 1.097 |
| 7 | -535 | 0.963 | -422 | 0.831 | -618 | 1.090 |

A trim that measures the chord is off by these ratios at vmid, from 0.83 at ss to 1.14 at ff.

Time: vco.measure took 547 s (tt) and 524 s (ff) of wall time with NESKO_JOBS=2 on the shared machine
(load about 19), and its decks 1037 s and 1046 s of ngspice's elapsed time in all (vco_ngspice_s): 8
tuning sessions of 12 points, 8 pushing sessions of 2 points and one ac run. Divided over three slots
that is 345-350 s at that load; the first tuning sessions at ss took 87-89 s each at a load of about 11,
which puts three slots near 280 s. We have not run it with NESKO_JOBS=3, and the 5-minute aim at ss is
therefore not shown here.

Start-up, `NESKO_JOBS=2 python3 -m benches.startup --corner C` (ss at -40 C with `--temp -40`) on the
circuits of 8cf1b2c with the oscillator's run at 200 ns, at a machine load of about 19 on 8 cores. The ss
row's bias figures come from the bench with the earlier 140 ns oscillator run; its bias deck is the same,
and its oscillator figures from vco_start alone at 200 ns.

| corner | bias_start_ok | bias_settle_ns | bias_level_end_error_mv | vco_start_ok | vco_start_ns | vco_start_ngspice_s | startup_wall_s |
|---|---|---|---|---|---|---|---|
| tt | 1 | 2805 | 1.19 | 1 | 85.0 | 161 | 162 |
| ss | 1 | 2115 | 0.08 | 1 | 140.0 | 70 | |
| ff | 1 | 2484 | 1.05 | 1 | 71.0 | 201 | 201 |
| ss at -40 C | no valid operating point | | | no operating point | | | |

With a 140 ns run ss did not start in time (vco_start_ok 0, the tank starting at 125-135 ns), so the run
is 200 ns; 180 ns also passed at ss (54 s) but leaves 10 ns of margin. At tt and ff the 140 ns runs gave
the same figures. ff takes 201 s at this load, over the 3 minutes aimed at; tt takes 162 s.

bias_settle stays far above its 500 ns: the levels come within 5 mV of their operating point 2.1-2.8 us
after vdd reaches its level (the core's start and the string regulator's ringing, bias failures 10-14).
The earlier figure of 1925 ns at tt came from the start deck with the oscillator running, judged on
2 ns averages; this deck has no oscillator and a 1 ns largest step.

At ss at -40 C the operating point of the bias block fails in the oscillator's start deck (gmin and
source stepping and the transient operating point, singular at the vvar2 tap), and in the bias start
deck it lands at vmid = 0.433 V, vvar2 = 0.188 V and vvar3 = 0.339 V, while the same deck's ramp ends at
0.579, 0.251 and 0.453 V. That operating point is a second, wrong state of the bias core's op search, so
at -40 C the start-up bench cannot judge either start; vco_start_cold has no figure.

## For the other blocks

- The gain is negative: frequency falls as vtune rises. The loop needs up and dn exchanged (or ref and
  fb at the PFD), and the trim and the model take the magnitude of count_vhi - count_vlo.
- vvar1 = 0 V, vvar2 = 0.25 V, vvar3 = 0.45 V, ground-referred; they carry no DC current (5 k to
  AC-coupled nodes).
- The varactors put 498-561 fF on vtune at mid-range (ac at the operating point), so little of C3's
  600 fF is left for the filter's own capacitor.
- ib_buf sits at one VGS (0.55 V at tt); ib_vco at one VGS of a 5 um / 1 um diode.
- vco_buf's outputs sit 0.27-0.31 V below vdd.
- The divider and out_buf benches can drive vco_buf from the tank at the corner's weakest band with
  vco.measure's data["weakest_band"] and data["amplitude_v"]; band 7 is the weakest at tt, ss and ff.
- The band tables in tests/cases/bands_C.json carry the trapezoidal rule's 7 MHz (see Benches).

## Amplitude and start-up on the drawn core

vco_core's own configuration (signoff/vco_core.toml) has two rows beside range_margin. Both run on the
extracted, finger-merged core with the coil, vco_buf, out_buf's input, the first 2/3 cell's clock network
and the bias block's currents, as the range deck does.

### Weakest point

The tank's swing falls with capacitance: the bottom band swings least, and within a band the high end of
vtune (more varactor capacitance) swings less than the low end. `make amplitude-map` kicks the tank at six
points and prints the half peak-to-peak of v(p) - v(n) over five 1 ns windows from 3.5 to 30 ns. Code 7 at
0.85 V is the weakest point at every corner.

| code, vtune | tt | ss | ff |
|---|---|---|---|
| 7, 0.85 V | 0.547 | 0.247 | 0.686 |
| 6, 0.85 V | 0.558 | 0.277 | 0.696 |
| 4, 0.85 V | 0.585 | 0.339 | 0.715 |
| 7, 0.30 V | 0.603 | 0.344 | 0.738 |
| 0, 0.85 V | 0.651 | 0.466 | 0.760 |
| 0, 0.30 V | 0.717 | 0.553 | 0.815 |

Swing in V over 19-20 ns from `NESKO_JOBS=2 make amplitude-map` on d7f84a4 (6065a84's drawing),
2026-12-22. The reading over 29-30 ns is within 0.5 % of these.

The range deck's amplitude_low_v reads the same point 3.5-4.7 ns after its kick, while the swing is still
growing at ss (0.208 V there against 0.247 V settled), so the row has a deck of its own
(benches/decks/vco_core_amplitude.sp). It reads code 7 at 0.85 V over 18-20 ns and prints the change
from 14-16 ns beside it (tank_weak_drift_pct).

### What the chain needs

`python3 -m benches.tank_need --corner C` drives vco_buf's inputs directly with an ideal differential
sine at 6.5 GHz about vdd (benches/decks/div_amplitude.sp), vco_buf loaded by the whole divider chain and
out_buf as in the divider bench, the bias from the bias block. It steps the tank's amplitude (peak of
v(p) - v(n)) down and stops at the first amplitude at which N = 31 or N = 16 miscounts or stops. The
need is the smallest amplitude above which every run counted right.

| corner | counted right down to | first miscount | vco_buf at the need (peak, differential) |
|---|---|---|---|
| ss | 0.15 V | 0.14 V (N = 31: 31, 31, 31, 33) | 0.123 V |
| tt | 0.06 V, the smallest run | none | 0.063 V |
| ff | 0.06 V, the smallest run | none | 0.066 V |

Runs on aca05c0 (the chain and vco_buf are schematic), NESKO_JOBS=2, 2026-12-22; ss with the default
amplitudes and then `--amplitudes 0.15,0.14`, tt and ff with `--amplitudes
0.21,0.18,0.15,0.13,0.11,0.09,0.075,0.06`.

ss needs the most, so the row amplitude_weak asks for at least 0.15 V at every corner. At ss the weakest
point gives 0.247 V, 0.097 V above the need (the swing may lose 39 % before the chain miscounts); tt and
ff give 3.6 and 4.6 times the need. At the need vco_buf gives 0.123 V peak differential at ss, about
0.06 V a side, well under the budget's 0.25 V a side. The sine is at the chain's 6.5 GHz count frequency,
above the weakest band's 5.69 GHz, so the need is not optimistic about frequency.

### Start-up

benches/decks/vco_core_startup.sp starts the oscillator as benches/decks/startup_vco.sp does (the bias
block from its operating point, itail held at ground by a bench switch and released at 0.5 ns, code 7
with vtune on vmid, a 0.06 fC pulse every 5 ns as the noise), with out_buf on vco_buf as in the range
deck. It runs in 10 ns pieces and stops once the swing in six 5 ns windows is within 2 % of their mean.
The envelope is then read as the start-up bench reads it, half the peak-to-peak in 1 ns windows: the
final amplitude is the mean of the windows of the last 30 ns, vco_start_ns runs from the release to the centre of
the first window at 90 % of it, and vco_settle_ns to the end of the last window more than 3 % away.

The start-up bench runs 300 ns and needs the last 30 ns within 3 % of the final amplitude, so the tank
must settle within 269.5 ns of the release. The tank took at most 18.5 ns from 90 % to within 3 %, so the
row start_time allows 250 ns to 90 %.

| corner | vco_start_ns | vco_settle_ns | final amplitude | run time |
|---|---|---|---|---|
| tt | 92.0 | 108.5 | 0.559 V | 115 s |
| ss | 152.0 | 154.5 | 0.315 V | 55 s |
| ff | 76.0 | 94.5 | 0.695 V | 167 s |

`NESKO_JOBS=2 signoff sim signoff/vco_core.toml startup --corner C -j 1` on bb157af's deck (6065a84's
drawing), 2026-12-22, one corner at a time on a machine at a load of about 3.5. ff's 167 s is over the
2 minutes aimed at.

`NESKO_JOBS=2 signoff run signoff/vco_core.toml -j 2` on af112a2 (2026-12-22) gave SIGNOFF PASS in 7 min
20 s: drc and lvs, the three rows at tt, ss and ff (373 s) and both faults (66 s). Its figures equal those
above to the printed digits: tank_weak_v 0.547, 0.247 and 0.687 V, vco_start_ns 92, 152 and 76 ns at tt,
ss and ff. With two runs side by side the start-up deck took 125, 83 and 184 s of ngspice, the amplitude
deck 35-41 s and the range deck 16-17 s a corner.

### On the RF drawing

The figures above are of the channel drawing. On the RF drawing with the restored gate fringe, XC4 at
4.1 um and the fixed MOS capacitor at 164 cells, run M (`signoff run signoff/vco_core.toml -j 4` on
4a2ca0d, 2026-12-22) gives:

| corner | tank_weak_v | vco_start_ns | vco_settle_ns |
|---|---|---|---|
| tt | 0.571 V | 97 | 115.5 |
| ss | 0.285 V | 144 | 148.5 |
| ff | 0.708 V | 78 | 95.5 |

The weakest point keeps 0.135 V over the chain's 0.15 V at ss, and the slowest start leaves 106 ns of
the 250 ns.

## Local gain on the wide-rail drawing

The budget is the plan's: at least 390 MHz/V of local gain over 0.30-0.85 V in every band at every corner,
with the range, a band step of at most 85 MHz and a span of at least 215 MHz kept. The wide rail and the
fixed capacitor's gate feed (31f0f4a's drawing) added 20.7 fF to the tank, and the local gain at ss fell
to 376.8 MHz/V (runs P and Q). Every point of band 7 at ss puts the minimum at 0.55 V, in the dip between
the peaks of slice 1 (near 0.42 V) and slice 2 (near 0.67 V), where the smaller swing at ss makes the
dip deepest.

We grew slice 2 from 16 to 20 cells, its coupling plates from 14.2 to 15.9 um (3 x the slice at inversion,
as before) and cut XC4 from 4.1 to 3.3 um, which gives back the range that the larger slice takes and
lifts the top band at ff, the tightest margin. The dip at ss now reads 430 MHz/V.

| figure | row or budget | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|---|
| f_low_ghz | at most 5.95 | 5.759 | 5.759 | 5.688 | 5.691 | 5.782 | 5.780 |
| f_high_ghz | at least 6.25 | 6.380 | 6.403 | 6.373 | 6.400 | 6.338 | 6.356 |
| overlap_min_mhz | above 0 | 222.4 | 241.1 | 213.8 | 232.9 | 226.3 | 244.0 |
| band_step_max_mhz | at most 85 | 53.4 | 54.0 | 65.1 | 65.6 | 44.3 | 44.5 |
| band_span_min_mhz | at least 215 | 264.7 | 283.6 | 260.7 | 279.8 | 261.7 | 279.5 |
| kvco_local_min_mhz_per_v | at least 390 | 422.1 | 437.1 | 376.8 | 430.2 | 406.9 | 426.6 |
| kvco_chord_dev_max_pct | at most 8 | 19.2 | 21.0 | 29.2 | 24.8 | 19.4 | 20.8 |
| pushing_mhz_per_v | at most 60, stretch 25 | 24.4 | 24.2 | 18.8 | 17.2 | 19.9 | 19.9 |
| c_vtune_ff | part of C3 | 604 | 626 | 585 | 607 | 639 | 663 |
| vco_power_mw | 3.6 | 3.67 | 3.67 | 2.98 | 2.98 | 4.46 | 4.46 |

Before is 4a4c37d's drawing and after is ef03ee1's, each on its extracted and merged netlist, every point of
every band (vco.tuning with full points, the extracted core put in by nglib.use_extracted), by hand on
2026-12-22 with three ngspice runs at once a corner, 12-16 minutes of wall time a corner. The ss column
before equals run Q's kvco_local to the printed digit. `python3 -m benches.vco --corner C --extracted`
runs the same decks on the blocks bench's grid.

Run V1, `signoff run signoff/vco_core.toml -j 3` on ef03ee1 (2026-12-22), gave SIGNOFF PASS: range_margin 152.6 /
150.0 / 105.9 MHz at tt / ss / ff (88.0 MHz at worst before), amplitude_weak 0.552 / 0.249 / 0.690 V and
start_time 98 / 158 / 79 ns.

The local gain at vmid still departs from the chord by up to 25 % at ss (kvco_chord stays open), and N = 31
still locks in band 1 at tt, where the tail's noise sets the oscillator's share of the jitter.
