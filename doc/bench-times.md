# Bench times

Wall times of run C (`signoff run signoff/nesko.toml` in .ci/run on a clean clone of fac8ee1,
2026-12-20, 8 cores, every bench and corner side by side, two ngspice processes a bench), as each bench
printed them. The parts of a bench run side by side, so they overlap and do not add up.

| bench, part | tt (s) | ss (s) | ff (s) |
|---|---|---|---|
| blocks, whole | 2993 | 2726 | 2750 |
| blocks: oscillator (tuning, pushing, varactor load) | 1821 | 2045 | 2074 |
| blocks: pump, PFD, lock detector, bias, transfer | 2164 | 2250 | 2270 |
| blocks: divider on the tank's drive | 1927 | 889 | 926 |
| blocks: out_buf on the tank's drive | 1895 | 921 | 671 |
| blocks: controller around the model | 5 | 5 | 6 |
| blocks: noise (tt alone) | 286 | | |
| loop, whole | 2824 | stopped (no operating point) | 2897 |
| loop: fit | 740 | | 749 |
| loop: settling run and whole-loop runs | 2084 | | 2148 |
| startup | 487 | 160 | 480 |
| logic (no corner) | 219 | | |

- The blocks bench is well over its 10 minutes a corner. The pump part's 17 transfer decks (about
  35 CPU-minutes a corner), the eight tuning sessions (about 16) and the divider's tank run set it.
- The loop's settling run sets the loop bench. It ran 140 reference cycles here; it now runs 180, which
  adds about 30 % to that part.
- The pump-trim fault reruns the blocks bench at all three corners after the main runs.
- The whole .ci/run took 89 minutes (pytest and installs about 1, the main benches about 49, the pump-trim
  fault's rerun of the blocks bench at three corners 39), against an aim of 30 (bench_time on
  signoff/pending).
- The benches now run half the cores' worth of ngspice processes each (NESKO_JOBS), not a third, so the
  fault's rerun of one bench keeps every core busy; run C used a third.
