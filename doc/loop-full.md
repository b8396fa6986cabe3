# Whole transistor loop to settled lock

`make loop-full` (benches/loop_full.py) runs nesko_pll with every block in transistors at N = 31 from
preset codes: the band and pump code that the loop bench's fit chooses at the corner (each band at vmid
for the band search, then that band's curve as the oscillator table), vtune 20 mV off the table's lock
point, and the reference leading fb by 100 ps at the PFD's inputs. It runs 150 reference cycles at a
4 ps maximum step and judges lock as the loop bench's settling run does.

The start is set as in the loop bench (benches/decks/whole_loop.sp):

- C1, the pump's output and vtune are held at the start voltage by bench switches (10 ohm on) through the
  operating point, and let go 0.8 of a period after the first fb edge.
- Two reference edges 3 ns apart, before the divider has started, leave the PFD's up flip-flop set
  whatever state the operating point gave it, and the first fb edge clears it. Where that edge sets dn
  instead (read 1.5 ns after it, since the PFD answers about 0.9 ns late at ss), one more reference
  edge 1.6 ns after it clears it.
- The reference proper starts at the second fb edge, which a first pass of the same deck finds. The run
  is deterministic, so both passes agree up to that edge.
- The operating point falls back to a transient operating point with the sources ramped over 0.5 us
  where iteration, gmin and source stepping fail (the bias core at ss).

## Record at typical

This record was made before the start state above, with the earlier pump and bias. Its static phase
error (26.7 ps) is that of the earlier pump, and its wall time is what it records.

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
`make loop-full` has not been run at ss or ff.
