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
