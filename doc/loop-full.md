# Whole transistor loop to settled lock

`make loop-full` (benches/loop_full.py) runs nesko_pll with every block in transistors at N = 31 from
preset codes: the band and pump code that the model's band search and trim choose from the tuning
curves at the corner, vtune 20 mV off the fitted lock point, and the reference leading fb by 100 ps at
the PFD's inputs. It runs 220 reference cycles (1.1 us), at a 2 ps maximum step, and judges lock as the
loop bench's settling run does.

## Record at typical

The run's circuits predate the pump's new switch drivers and the last bias changes, so its static
phase error (26.7 ps) is that of the earlier pump; the wall time is what it records.

| item | value |
|---|---|
| command | `make loop-full CORNER=tt`, started 13:13 on 2026-12-20 (circuits as on 13:13, before the last pump and bias changes) |
| fit (tuning curves, pump table, filter) | 13 minutes |
| whole-loop transient, 220 cycles | 2 h 25 min (8681 s); 2 h 39 min (9523 s) with the fit |
| result | locked, settled in 0.155 us, static phase error 26.7 ps (fb late) |
| machine | 8 cores shared with up to seven other ngspice runs, one thread each |

The whole loop therefore takes well over the 30 minutes a corner that CI allows, as DR-8 estimated.
CI runs the specification's two runs in its place (the loop bench): the settling run with the
behavioural oscillator and divider fitted at the corner, and ten reference cycles of the whole
transistor loop started in lock, once with the reference leading and once lagging by 100 ps.
