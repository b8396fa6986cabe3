# Reference spur: design notes

## Budget

The reference spur is judged from the schematic PFD, pump and filter held in lock, with the oscillator's
measured local gain at each mode's lock point. In lock the pump delivers no net charge per cycle, but the
up and dn pulses do not cancel in time, so vtune carries a ripple at 200 MHz and its harmonics. For a
sine of amplitude v1 at fref on vtune, the oscillator is frequency-modulated with beta = Kvco v1 / fref,
and each first sideband is beta / 2 in narrow-band FM:

ref_spur_dbc = 20 log10(Kvco v1 / (2 fref))

| item | value |
|---|---|
| row | at most -42 dBc at every corner, and under 10 mismatch samples at typical |
| design target | -55 dBc |
| local Kvco at lock, run E (tt, ss, ff) | 629/695, 507/605, 682/751 MHz/V (N = 30/31) |
| v1 allowed at 751 MHz/V for -55 dBc | 0.95 mV |
| v1 allowed at 751 MHz/V for -42 dBc | 4.2 mV |

A first estimate: the PFD's reset pulse (about 200 ps) turns both branches on every cycle, and a static
error of about 16 ps with a few fC of switch charge leaves a charge dipole of a few fC. At 200 MHz the
filter's input is C2 (4 pF, 200 ohm) and R3 with C3 passes about half of it, so 3 fC a cycle (1.2 uA at
the fundamental) gives roughly 0.1 mV on vtune, near -75 dBc. The budget leaves 20 dB on that estimate.

## Bench

The deck (benches/decks/spur.sp) holds the PFD, the lock detector, the pump at the trimmed code and the
filter, with every bias current from the bias block. The reference and fb come from pulse sources with
50 ps edges through 100 ohm into kit buffers, fb offset from ref by the error under test. vtune is loaded
by vco_core and its coil at the lock band with the tail reference grounded. The varactors' gates, channels
and bias taps are then as in the loop, while the tank stays still. A running tank would need picosecond
steps, and a balanced core left at its operating point starts from round-off within the run. The filter's
three nodes are held at the lock voltage through the operating point and the PFD's first edges by bench
switches, which open 3 ns after the first reference edge.

A run lasts 11 reference cycles with a 10 ps largest step. The ripple repeats from the second cycle,
because the filter starts with its nodes equal, so four cycles are left to settle and six are read. Over
the read cycles the bench fits vtune by least squares to a parabola (the drift) plus the first three
harmonics of 200 MHz, and requires the fundamentals of the two halves to agree within 10 % (above a 2 uV
floor). It also integrates the pump's current to get the net charge per cycle.

Lock is found rather than assumed, because the ripple at lock is several times smaller than a few
picoseconds away from it (spur 1 in failures.md). Each mode runs at the guessed static error less and
plus 10 ps, then a third run where a straight line through the two charges crosses zero, and the ripple is
taken where the line through the third run and its neighbour across zero crosses zero. The guess is the
pump bench's static error at code 16. The residual charge of the third run is printed
(ref_spur_nN_residual_fc). Both modes run side by side, six runs a corner.

The figures are ref_spur_dbc (the worse mode), ref_spur_v1_uv, and for each mode its band, code, lock
vtune, Kvco, static error, the ripple at 200, 400 and 600 MHz (ref_spur_nN_h1_uv to h3_uv) and the
spurs there (the sideband at k fref is 20 log10(Kvco vk / (2 k fref))).

In the blocks bench the lock points come from the model at the corner (band, trimmed code, lock vtune
and local Kvco of each mode). Under a mismatch seed the blocks bench runs the pump's matching deck and
finds the lock points from the fewest oscillator runs (loop_oscillator, as the loop bench fits): every
band at vmid for the band search, the kept band at the trim's two levels (0.45 and 0.70 V), and straight
lines between the three points. The trimmed code follows the controller's rule from the two counts, and
the Kvco is the slope of the segment that holds the lock point. Where the lock point lies outside the
trim's levels, one more run at the window's end on that side gives the segment. A mode that finds no lock
point in the window prints ref_spur_nN_locked = 0, and ref_spur_dbc is then left out so that the row fails.

## Results

Lock points from run E's blocks bench (band, trimmed code, lock vtune and local Kvco at each corner, as
printed in its command.log), static error guessed from its transfer_static_ps. Commands:
`NESKO_JOBS=3 python3 -m benches.spur --corner CORNER --mode 30 CODE BAND VTUNE KVCO --mode 31 ...
--static-ps STATIC` on commit 0e2846d, 2026-12-21.

| corner | N | band | code | vtune (V) | Kvco (MHz/V) | static error (ps) | v1 (uV) | v2 (uV) | v3 (uV) | spur (dBc) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 30 | 4 | 10 | 0.539 | 629 | -18.2 | 11.6 | 5.4 | 3.9 | -94.8 |
| tt | 31 | 0 | 6 | 0.621 | 695 | -13.0 | 18.6 | 9.9 | 6.5 | -89.8 |
| ss | 30 | 3 | 14 | 0.574 | 507 | -18.7 | 12.7 | 8.8 | 7.2 | -95.8 |
| ss | 31 | 0 | 8 | 0.597 | 605 | -17.2 | 1.1 | 2.7 | 3.2 | -115.8 |
| ff | 30 | 4 | 8 | 0.564 | 682 | -14.1 | 28.8 | 16.0 | 10.6 | -86.2 |
| ff | 31 | 0 | 5 | 0.587 | 751 | -13.6 | 31.6 | 18.0 | 12.2 | -84.5 |

The worst corner is ff at N = 31 with -84.5 dBc, 42 dB below the row and 30 dB below the design target.
The ripple is 3 to 5 times smaller than the first estimate and 30 to 50 times smaller than the target
allows. By the same estimate it corresponds to 0.5 to 0.9 fC a cycle at the fundamental. We take the
current-steering pump, whose idle branch is held at the output's level, to be the reason that the overlap
of up and dn during the reset pulse moves so little charge. At ss and N = 31 the fundamental nearly
cancels (1.1 uV), so the second and third harmonics are larger than it there.

Mismatch samples at tt, each with the mismatch header that signoff writes for that sample (`.option seed=N`
and the kit's mismatch sections), the blocks bench run by hand with SIGNOFF_SEED set and NESKO_JOBS=3.
Samples 1 and 2 ran on 0e2846d and sample 3 on 1c65ca6, whose spur and blocks code differ from it only in
comments and in how a failed measurement is reported.

| sample | N | band | code | vtune (V) | Kvco (MHz/V) | static error (ps) | v1 (uV) | spur (dBc) |
|---|---|---|---|---|---|---|---|---|
| 1 | 30 | 2 | 19 | 0.708 | 1373 | -4.3 | 9.7 | -89.6 |
| 1 | 31 | 0 | 0 (clamped) | 0.518 | 1002 | -18.5 | 30.1 | -82.4 |
| 2 | 30 | 4 | 11 | 0.547 | 617 | -21.5 | 9.1 | -97.0 |
| 2 | 31 | 1 | 7 | 0.542 | 671 | -23.9 | 15.1 | -91.9 |
| 3 | 30 | 4 | 11 | 0.537 | 630 | -21.9 | 22.0 | -89.2 |
| 3 | 31 | 0 | 6 | 0.621 | 688 | -18.4 | 29.1 | -86.0 |

In sample 1 the oscillator runs about 90 MHz below the typical curve at vmid and its gain is higher, so
the trim sits at code 0. The N = 30 lock point (band 2, 0.708 V) lies just beyond the trim's upper level
on a curve that flattens between 0.575 and 0.70 V. Its gain is the 0.70 to 0.85 V segment's 1373 MHz/V,
which overstates the local slope and so the spur. Note that the kit's mismatch models draw their agauss
values device by device as ngspice expands a deck, so the oscillator runs, the pump's matching deck and the
spur deck of one sample are different draws for the blocks they share. The spur deck's runs of one sample
differ only in source values and share one draw.

The deck takes 95 to 115 s a run with 3 jobs. A corner is six runs in three rounds: tt alone took 347 s
with 3 jobs (d4b3a98, the same figures as above), and the three corners side by side took 12 to 17
minutes. Sample 2 took 506 s in all with 3 jobs, of which 197 s went to its 12 oscillator runs (33 to 48 s
each) and 310 s to the spur runs, about 1100 s of ngspice time. Sample 3 took 531 s. Sample 1 took 792 s
while the three corner runs shared its jobs.

In run F (.ci/run on a clean clone of d0d2cbf, 2026-12-21), with the drawn core's extracted netlist in
the blocks bench, the spur is -94.2, -91.7 and -86.8 dBc at tt, ss and ff (the worse mode; ripple 12.0,
23.5 and 27.7 uV), and nine of the ten samples give -88.4 to -104.6 dBc. Sample 9 stopped on a band table
one count out of order at vmid; since the sample reads only the bands that the band search visits, it
gives -81.3 dBc (the blocks bench by hand with that sample's header on 91a1daa). A sample now runs the
6.2 GHz mode alone, which was the worse mode at typical on both cores.

## Ripple from the tank (DR-15)

The whole-loop runs of run E write vtune, tank_p and tank_n at every time point, with a 4 ps largest step.
Over the last five of the ten cycles the loop bench now reads vtune's component at twice the tank's
frequency, cycle by cycle of the tank, and its component at 200 MHz (loop.vtune_ripple_2f0_mv and
loop.vtune_ripple_ref_mv, the larger of the lead and lag runs). On run E's folders (ss made no whole-loop
run):

| corner | run | 2 f0 (mV peak) | 200 MHz (mV peak) |
|---|---|---|---|
| tt | lead | 13.9 | 2.24 |
| tt | lag | 13.8 | 1.61 |
| ff | lead | 28.1 | 1.40 |
| ff | lag | 27.9 | 0.52 |

The 200 MHz part there is not lock. The whole-loop runs start 100 ps off, and their phase error grows to
0.6 to 0.7 ns over the ten cycles while the pump drives vtune down by about 45 mV, so that figure is the
loop's correction and drift. The row's figure is the spur bench's, 19 to 32 uV in lock.

The 2 f0 ripple is locked to the tank's own phase. It shifts the varactors' mean capacitance, a static
frequency offset, rather than making a sideband at 200 MHz. It reaches 200 MHz only through the varactors'
non-linearity acting on the pump's ripple, which is tens of microvolts, so it does not count towards the
row. In the tt whole-loop run the switches hold vtune through 10 ohm until 10.9 ns, and the 2 f0 ripple
is 4.0 mV there against 13.7 mV after the release. Over that change the tank's frequency moved by -1.3 MHz
while vtune rose by 2.2 mV, which is Kvco times that step, so we see no shift from the ripple itself.

A local capacitance at the varactor gates is not needed for the spur, and C3's budget cannot hold one
large enough to matter. The gates couple the tank's 2 f0 common mode onto vtune through their own
capacitance (about 0.52 pF at tt) against C3's 79 fF, so by that capacitive divider vtune follows about
0.87 of it. Cutting the ripple by 10 would take about 5 pF at the gates. With R3 = 2.5 k that moves the R3-C3 pole from about
106 MHz to about 12 MHz, about 4.6 times the 2.5 MHz crossover, and costs about 11 degrees of the design
centre's 60 degrees of phase margin, below the 55 degree row. A series resistor ahead of a local capacitor does not help, because the ripple
is injected at the gates themselves.
