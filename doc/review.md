# Review table

Each finding of the plan's design review (doc/design_review.rst), with the test or run that covers it on
the present circuits, its result and where it lives. Figures name their run: blocks and startup from `signoff run
signoff/nesko.toml` on commit 7f9d0b6, loop from `signoff sim signoff/nesko.toml loop --corner C` on commit
92ab2c2 (same circuits); CI's `signoff run` repeats them. All are schematic figures.

| finding | test or run | result | where |
|---|---|---|---|
| DR-1 filter against the bandwidth row | tests/test_model.py known answers (design centre 2.474 MHz crossover, 4.03 MHz, 60.2 deg; the first filter 6.31 MHz, 48.7 deg); blocks bench rows bandwidth_low, bandwidth_high, phase_margin at every corner, Icp from the measured Kvco and pump table | met: 3.46-4.59 MHz, 59.5-60.6 deg over both modes and the three corners | model/loop.py, benches/blocks.py, signoff/nesko.limits.toml |
| DR-2 band search against the window | rows band_step, band_span, kvco_local; the band search itself is logic | band step 84.1 MHz at worst (ss), span 276 MHz at worst: met; local Kvco 381 MHz/V at ss: missed (pending). The neighbouring-band window will be carried by nesko_ctrl's band_search, which is not built yet | benches/vco.py; signoff/pending (nesko_ctrl) |
| DR-3 forced tuning voltage | row force_settle: bias, pump, filter and the oscillator's varactors, four steps by force and vsel | met: 0.62, 1.16, 1.39 mV at tt, ss, ff (blocks run, 7f9d0b6); 2.36 mV at ss and -40 C (crossing, an earlier run before the bias block's last change; pending) | benches/pump.py force_settle |
| DR-4 frequency counter across two domains | logic bench cases with delayed counter outputs and coherent clocks | not built yet: nesko_ctrl's freq_counter (two 12-bit Gray counters on opposite fb4 edges) will carry it; tspc_div4's Johnson state is checked (div4_gray_ok = 1 at every corner) | signoff/pending (nesko_ctrl) |
| DR-5 lock detector | row lockdet_wrong: pfd and lock_det with +-40, +-100 ps and +-1 ns of both signs, after lock and after an error | met: no wrong decision at tt, ss, ff (blocks run, 7f9d0b6) and at both crossings; thresholds from lock 74-98 ps, from an error 50-74 ps (`pump.lock_ramp` at each corner and crossing, 2026-12-20, doc/notes-pump.md). The synchroniser and the reference watchdog are logic, not built yet | benches/pump.py lock_ramp; doc/notes-pump.md |
| DR-6 mod-line levels | rows div_counts and div_mod_margin: the chain at N = 16, 30, 31 with a 6.5 GHz input | counts right at every corner; stage 2/3 slack -42.2 ps at ss: missed after three attempts (pending) | benches/divider.py |
| DR-7 trim against the local gain | row kvco_chord; the model judges bandwidth at the local slope of the lock point | local slope 15.8-27.3 % off the chord: missed after three attempts (pending); the bandwidth rows still hold because the model uses the local slope | benches/vco.py, model/trim.py |
| DR-8 cost of the whole transistor loop | `make loop-full` at tt; the loop bench's two runs at every corner | the whole loop at tt took 2 h 39 min to run 220 cycles and locked (doc/loop-full.md), so CI runs the two runs; at tt the settling run locked in 0.445 us and ten whole-loop cycles counted 31 with a correction of the right sign; at ss and ff the settling runs locked but the whole loop's start failed (pending) | benches/loop_full.py, benches/loop.py, doc/loop-full.md |

The cases of the second review (R2-1 to R2-3) are resolved in doc/design_review.rst and on
signoff/pending.
