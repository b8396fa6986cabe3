Design review
=============

The plan was reviewed three times, each time by reading the specification and the plan against each
other and working concrete cases through them: before any circuit existed (DR-1 to DR-8, and the cases
R2-1 to R2-3), on the first whole loop (DR-9 to DR-17), and on the revised plan (P2-1 to P2-6). This is
the project's one review table. Each row gives the failing case, its severity, the fix or the reason for
none, the test or run that covers it, and its result with the run that made it.

Run C is ``signoff run signoff/nesko.toml`` in .ci/run on a clean clone of fac8ee1 (2026-12-20, schematic
netlists). Run E is the same on d70a10c (2026-12-21, schematic netlists, 8 cores), with run C's circuits.
Run F is the same on d0d2cbf (2026-12-21, 8 cores), with the drawn core's extracted netlist; README.md
shows its table. Run G is ``signoff run signoff/vco_core.toml`` on a clean clone of d82bde0, and run H
``signoff sim signoff/nesko.toml startup --corner ss`` on d82bde0 (both 2026-12-21). Other runs are named
where they are used.

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 24 18 19

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
     - result
   * - DR-1
     - The first filter (R1 5.5 k, C1 26 pF, C2 2 pF, R3 2 k, C3 1 pF) gives 6.3 MHz and 48.7 deg at its
       own design centre.
     - high
     - Crossover 2.5 MHz, zero at fc/4.5: R1 3.6 k, C1 80 pF, C2 4 pF, R3 2.5 k, C3 0.6 pF in all.
     - tests/test_model.py known answers; blocks bandwidth_low, bandwidth_high and phase_margin at every
       corner, on the measured transfer
     - Run C: 3.59-4.05 MHz and at least 59.6 deg over both modes and the three corners, on the measured
       transfer: met.
   * - DR-2
     - A binary band search can leave the lock point past the 0.85 V compliance at ss.
     - high
     - One more window on the neighbouring band, the nearest band kept; band step at most 85 MHz, span at
       least 215 MHz, local gain at least 390 MHz/V.
     - blocks band_step, band_span, kvco_local; logic bench cases target_sweep and drift_out_of_band at
       each corner's band table
     - Run C: band step at most 84.4 MHz, span at least 292 MHz, local gain at least 426.5 MHz/V: met.
       Logic bench 0 failures of 53 cases on the three measured band tables (run C).
   * - DR-3
     - While forced, the pump sinks Icp through the forcing switch, and an NMOS switch can't pass vhi.
     - high
     - force gates up and dn at the pump; its buffer drives the filter through transmission gates, R1
       bypassed.
     - blocks force_settle at every corner
     - Run C: 0.30 / 0.67 / 0.40 mV at tt / ss / ff: met.
   * - DR-4
     - The Gray count extended by the Johnson state races by four counts; 8 bits wrap.
     - high
     - Two 12-bit Gray counters on opposite fb4 edges, the synchronised Johnson state picking the still
       one; modulo 2^14 differences; windows start on a counted edge.
     - logic bench cases counter_race (counter outputs 0.6 ns behind the state) and coherent_lock
     - Run C: counter_race and coherent_lock pass (logic bench, 0 failures). A single-counter freq_counter,
       run once on a copy (e0419dd), failed all five race cases, 4 counts high.
   * - DR-5
     - The lock detector samples before the PFD outputs rise and misses one sign; a lost reference leaves
       lock high.
     - high
     - Each PFD output races the other's delayed copy in a NAND arbiter, held for the cycle in an SR latch
       (row PL-1); pherr held until read through a synchroniser; an fb4 watchdog.
     - blocks lockdet_wrong at every corner; logic bench cases loss_of_lock, lost_reference, pherr_pulses
     - Run C: no wrong decision at tt, ss, ff; loss_of_lock, lost_reference and pherr_pulses pass: met.
       Runs D1, D2 (the arbiters): none at tt, ss, ff and the four crossings.
   * - DR-6
     - One 2/3 file with a CMOS mod input can't take stage 2's CML mod output: the chain divides by 30.
     - high
     - The stage 1/2 mod line stays CML; cmos2cml carries stage 3's mod output into stage 2.
     - drive div_counts and div_mod_margin at every corner, on the tank's drive
     - Run C: every count right at every corner on the tank's drive; mod-loop slack -25.2 ps at ss: open
       (pending).
   * - DR-7
     - The trim holds the chord gain, but the loop locks on the local slope, 0.71 to 1.29 of it.
     - medium
     - Three staggered varactor slices; the trim now counts at 0.45 and 0.70 V, nearer vmid, where the
       local slope at lock stays within 0.92-1.07 of the counted one.
     - blocks kvco_chord; the model's budget term 'local slope against chord' at every corner
     - Run C: chord deviation 18.3-26.8 %: open. The local slope at lock over the counted slope is
       0.92-1.07 at every corner and mode (doc/notes-model.md), and the budget sum stays inside 19.8 %.
   * - DR-8
     - The whole transistor loop at 6.2 GHz needs an estimated 30 to 60 minutes a corner.
     - medium
     - make loop-full measures it; CI runs the settling run and ten whole-loop cycles.
     - loop bench at every corner; doc/loop-full.md
     - doc/loop-full.md; the loop bench's settling run is its long part (2100 s of run C at tt).
   * - R2-1
     - Once the core is drawn, pushing, gain and the loop would still be judged on a bare schematic core.
     - medium
     - Once drawn, the extracted core serves the tuning, overlap, pushing, gain and loop benches; the
       schematic keeps its wire loads until then. vco_core is drawn (layout/vco_core.py); Magic's
       netlist with its parallel fingers merged stands in every bench of signoff/nesko.toml, and the
       schematic lost its wire loads.
     - signoff/vco_core.toml (DRC, LVS, range row, two faults); every row of signoff/nesko.toml
     - Run G: SIGNOFF PASS, range margin 98.3-194.9 MHz. Run F: range 5.689-5.852 to 6.445-6.498 GHz,
       overlap at least 226.8 MHz, smallest local gain 398.6 MHz/V, pushing at most 30.2 MHz/V, loop
       locked at tt; the whole loop finds no operating point at ss and ff (loop_lock open).
   * - R2-2
     - No run starts the bias and the oscillator from off; a self-biased reference can rest at zero
       current.
     - high
     - The start-up bench ramps the bias block from zero at a coarse step, and releases the oscillator's
       tail with the bias running.
     - startup bias_start, vco_start at every corner, vco_start_cold at ss and -40 C, bias_settle
     - Run C: vco_start met at tt, ss, ff (85 / 140 / 71 ns); bias_settle 2.0-3.4 us against 0.5 us:
       open. Run E: vco_start_cold met (96 ns at ss and -40 C, after the bench's
       tail switch went from 1 to 10 ohm). Run F, extracted core: 97 / 80 ns at tt / ff, 107 ns at ss
       and -40 C; at ss the deck's 200 ns ended before the tank settled (vco_start 0); with 300 ns, run H
       starts at ss in 180 ns.
   * - R2-3
     - Nothing checks that clk_out is a CMOS clock at 6.2 GHz into 100 fF.
     - high
     - clk_out rows: high at least 90 % of vdd, low at most 10 %, duty 45 to 55 %, at every corner.
     - drive clk_out_high, clk_out_low, clk_out_duty_low, clk_out_duty_high at every corner
     - Run C: met at tt and ff on the tank's drive; out_buf stops at ss: open (pending, three more attempts
       recorded). With the tuned out_buf of DR-21 (4a43918), met at tt, ss, ff and the four crossings by
       hand (doc/notes-outbuf.md).
   * - DR-9
     - tt, code 3, fb 50 ps late: the PFD and pump deliver 1.43 times Icp x error; the trim sits at codes
       0-2; the real bandwidth is 5.1-7.6 MHz.
     - high
     - A private inverter on each PFD output and a sharp reset; two-stage make-before-break switch drive;
       Icp = (24 + code) x 6.25 uA; the model takes the measured transfer.
     - blocks transfer_ratio_static_low/high, transfer_ratio_low/high, transfer_spread, icp_code_margin,
       icp_code_margin_bands; tests/test_model.py transfer cases
     - Run U: transfer at the static error 1.024-1.071: met; over +-200 ps 0.962-1.084 with the deck at
       2.5 ps: met (failures, transfer 6); spread over codes 4.1-4.3 %: open; trimmed code at least 10
       steps from either end: met.
   * - DR-10
     - ss: the divider and out_buf were judged on ideal 0.35 V sines and 50 uA ideal bias currents.
     - high
     - The chain and out_buf are driven by vco_core and the coil through vco_buf at the corner's weakest
       band (band 7), every current from the bias block; sines only past the tank's range, at its
       amplitude.
     - drive div_counts, div_mod_margin, div_first_edge and the clk_out rows at every corner
     - As DR-6 and R2-3, on the tank's drive at band 7 (run C).
   * - DR-11
     - ss: the whole loop's start fails (no fb edge in 8 ns); a loss of lock at typical could not fail CI.
     - high
     - Filter nodes held by bench switches and let go at the start; clearing reference edges; a 12 ns
       first-edge window; loop.locked from both runs; loop_lock_tt and tt-only whole-loop rows. The whole
       loop no longer asks for an operating point: it starts (uic) from the fit's oscillator run's and the
       pump's own operating points, held for 1 ns (loop, second loop, note 11).
     - loop bench at tt, ss and ff: loop_lock_tt, loop_lock, whole_count_low_tt, whole_count_high_tt,
       whole_correction_tt
     - Run E: at tt the settling run held lock (settled in 0.555 us, static error
       -10.1 ps) and the ten whole-loop cycles counted 31 with the right correction:
       loop_lock_tt met; ff locked; ss found no operating point (loop notes 7-9): open. Run F,
       extracted core: tt locked (0.535 us, -13.3 ps, 31 with the right correction); ss and ff find no
       operating point (second loop, notes 9 and 10). With the held start (`signoff sim` loop at each
       corner on bdd6b82, 2026-12-21): locked at tt, ss and ff (0.535, 0.575, 0.435 us; 31 with the right
       correction); with the pump held too, the ss runs by hand corrected by 2.64 mV. Run J (.ci/run on
       ecd1265): locked at tt, ss and ff, settled in 0.535 / 0.575 / 0.435 us, 31 in every cycle, C1
       moved -1.33 / +1.75, -1.18 / +1.46 and -1.44 / +2.59 mV leading / lagging: met.
   * - DR-12
     - A clean-clone CI run took 94 minutes and failed on the start-up deck's 40-minute time-out.
     - high
     - Plain decks run in parallel in each bench; the start-up split into a coarse bias ramp and a short
       oscillator start; the loop fits only the band it needs.
     - each bench's wall-time figures; doc/bench-times.md
     - Run E took 71 minutes on 8 cores, against the 30-minute aim: open (bench_time). One ngspice
       pool for the whole run, and the divider and out_buf in a drive bench, so that the fault reruns
       only blocks. Run F, with the extracted core, the spur bench and its samples: 104 minutes for the
       nesko configuration (doc/bench-times.md, failures CI runs 2). Run J, with the whole loop at every
       corner, the flow and the supply model, and the pump-trim fault on the calibration bench: 86 minutes
       for the whole .ci/run (the blocks bench stopped at its end, CI runs 3): open.
   * - DR-13
     - ss: out_buf's DC-coupled inverters rest on mV offsets and have unity gain at 6.25 GHz.
     - high
     - Two current-tailed CML stages into self-biased inverter pairs.
     - drive clk_out rows at every corner, on the tank's drive; crossings in doc/notes-outbuf.md
     - As R2-3: met at tt and ff, open at ss after three more attempts (out_buf 4-6). Superseded by DR-21.
   * - DR-14
     - tt: the model-against-transistors figure compared a cubic fit with a spline and counted static
       offsets.
     - medium
     - One oscillator table (straight lines between the same points) in both runs, the fitted divider
       latency, the measured transfer, each trajectory as its departure from its own final value.
     - loop model_agreement at every corner; tests/test_step.py
     - Run E: 7.0 % at tt and 5.0 % at ff against 20 %: met there; not measured at
       ss (loop bench stopped). Run F: 6.5 % at tt; not measured at ss and ff. Run J: 6.5 / 6.6 / 4.1 %
       at tt / ss / ff: met.
   * - DR-15
     - tt whole loop: vtune carries about 27 mV of the tank's ripple through the varactor gates.
     - medium
     - No local capacitance: a tenfold cut of the 2 f0 ripple would need about 5 pF at the gates and
       move the R3-C3 pole from about 106 MHz to 12 MHz; the 2 f0 ripple is locked to the tank's phase
       and shifts the varactors' mean capacitance, which the loop takes out (doc/notes-spur.md).
     - blocks ref_spur at every corner and ref_spur_mismatch (10 samples); loop.vtune_ripple_2f0_mv and
       loop.vtune_ripple_ref_mv from the whole-loop runs
     - Run F: spur -94.2 / -91.7 / -86.8 dBc at tt / ss / ff against -42; nine samples -88.4 to
       -104.6 dBc, the tenth mended and run by hand (-81.3 dBc, seed 9, 91a1daa); vtune ripple 26 mV at
       2 f0 and 0.57 mV at 200 MHz at tt: met.
   * - DR-16
     - The bias levels pass supply ripple at 8-11 dB over 0.1-100 MHz; only static pushing is measured.
     - medium
     - The varactor taps vvar2 and vvar3 are now filtered near 300 kHz (for jitter), which lifts their
       rejection to 30-37 dB; the dynamic supply path is for the supply model.
     - blocks bias_rejection_band; blocks supply_jitter (model/supply.py, benches/supply.py)
     - Run C: worst band rejection 11.4-15.1 dB at the vhi tap; vvar2 and vvar3 37 and 30 dB at tt
       (pump.bias_dc, 0b944da): open. Supply model on run F's netlists (c5f13d6): 15.85 / 15.11 ps at tt /
       ff against 20; no figure at ss, where clk_out does not toggle (22.1 ps without out_buf's path); the
       pushing the loop sees is 80-230 MHz/V against 23 static, which confirms the finding: open at ss.
   * - DR-17
     - Project code judged rows; the README mixed two runs; the PFD reset was a mean judged against both
       ends; some measurement code untested.
     - medium
     - The README shows signoff's own table of one run; shortest and longest reset pulse as two figures;
       tests for judge, errors, merge, the charge integral and the Pade delay's sign.
     - blocks pfd_reset_short, pfd_reset_long; tests/test_loop.py, tests/test_step.py, tests/test_model.py,
       tests/test_results.py
     - Run C: shortest and longest reset pulse 160.3-223.7 ps: met; pytest 298 passed.
   * - P2-1
     - lock_det's flip-flops need 112-188 ps of setup, so a 60 ps sampling delay would read 0 in lock.
     - medium
     - Held, and worse with the kit's cells as drawn (about 180 ps at ss): the lock detector now decides
       with NAND arbiters and samples against no setup (row PL-1).
     - blocks lockdet_wrong at every corner
     - Runs D1, D2: no wrong decision at tt, ss, ff and the four crossings: met.
   * - P2-2
     - ff, N = 30: the fixed terms add to 1.32 times the gain, 5.41 MHz.
     - high
     - A worst-case budget; the transfer's typical ratio (1.07) in the trim's target; the trim counts
       nearer vmid.
     - blocks budget_* figures, bandwidth rows, transfer_spread
     - Run C: worst-case sums 6.9-18.2 % against 19.8 % at every corner and mode: met; run U: the
       transfer's spread (up to 4.3 %) is over its 3 % term: open.
   * - P2-3
     - A trim table built for 450 MHz/V sets 1.44 times the product.
     - high
     - Counts and gain restated from the measured tables; the trim re-centred.
     - blocks icp_code_n30, icp_code_n31, icp_code_margin, lock_time
     - Run C: trimmed codes 10/6, 14/8, 8/5 (N = 30/31) at tt/ss/ff; lock time 13.2-14.7 us: met.
   * - P2-4
     - The ten whole-loop cycles started from an operating point show pull-in, not lock.
     - medium
     - A first pass finds the first fb edges; the reference is placed at the second less the static error,
       leading and lagging by 100 ps.
     - loop whole_count and whole_correction rows
     - Run E: at tt the settling run held lock (settled in 0.555 us, static error
       -10.1 ps) and the ten whole-loop cycles counted 31 with the right correction:
       loop_lock_tt met; ff locked; ss found no operating point (loop notes 7-9): open.
   * - P2-5
     - The pump-trim fault reruns every block deck at three corners.
     - medium
     - Decks run in a pool inside the bench; the loop's runs side by side.
     - doc/bench-times.md
     - Run E took 71 minutes on 8 cores, against the 30-minute aim: open (bench_time). One ngspice
       pool for the whole run, and the divider and out_buf in a drive bench, so that the fault reruns
       only blocks. Since run F the fault's row is a typical twin of bandwidth_high (bandwidth_high_tt),
       so it reruns the blocks bench at tt alone: caught, 16 minutes for the fault phase.
   * - P2-6
     - The R3-C3 pole sits at 124 MHz, not 20 fc; the 6.5 GHz count can't come from the weakest band.
     - low
     - Pole positions corrected in the plan; the 6.5 GHz count takes a sine through vco_buf at the tank's
       amplitude.
     - drive div_counts
     - Run C: every count right at every corner on the tank's drive; mod-loop slack -25.2 ps at ss: open
       (pending).
   * - DR-23
     - The tank's common mode (vdd at the coil's centre tap) reaches the varactor taps through the
       coupling capacitors: at the core's ports vvar1-3 followed vdd by 0.275 (tt) to 0.300 (ss) over
       0.1-20 MHz on the loaded deck, vvar3 at 0.23 above 300 kHz.
     - high
     - vvar1 on vss; vvar2 and vvar3 filtered string taps on 14.7 and 36.8 pF (150 and 120 kHz), precharged
       at start-up by replica followers until a timer on the core's current ends. Each slice's channel,
       behind the core's 5 k, is beyond the bias block: even ideal taps leave 0.37 at 20 MHz (tt), and 0.05
       is reached near 2 MHz. The supply model now takes the levels' ripple at the channels.
     - blocks bias_tap_hold and bias_slice_hold at every corner (supply_bias_ac.sp); supply_jitter
     - By hand on fd28f78 (doc/notes-bias.md): taps 0.042 / 0.046 / 0.041 at tt / ss / ff, met; channels
       0.375 / 0.438 / 0.315 against 0.05, open (pending bias_slice_hold). Two more attempts on the core's
       feeds (500 ohm, then slices with a coupling ratio of one) reach 0.046-0.066 but stop the tank at ss
       (failures levels 6, 9, 10): out of reach without the later oscillator regulator. The blocks
       bench at tt (signoff sim on 95ba826) gives the same tt figures and supply_jitter 14.45 ps
       (oscillator share 9.02 ps, 16.50 in run K).
   * - DR-24
     - The bias rejection rows were measured with the taps unloaded and the currents into stand-in diodes.
     - medium
     - Both rows take the supply bench's loaded deck (the real core and coil, vco_buf, the divider's and
       out_buf's inputs, the idle pump on the filter), its ac run now from 1 kHz; the unloaded figures
       stay printed as bias_psrr_unloaded_db and bias_psrr_band_unloaded_db.
     - bias_rejection and bias_rejection_band at every corner (blocks)
     - By hand on fd28f78: 42.8 / 33.3 / 44.8 dB at 1 kHz and 14.9 / 12.0 / 16.8 dB over 0.1-100 MHz
       (vhi near 1 MHz, the string regulator's peak), and the same at tt in the blocks bench (signoff sim
       on 95ba826): open at ss and in the band (pending).
   * - DR-18
     - The controller as built waits 0.5 us for a bias that settles in 2.0-3.4 us, so at ss N = 30 reads
       empty search windows and latches FAIL; the lock-time row was judged on a per-corner rebuild.
     - critical
     - One product wait, nesko_ctrl's BIAS_CYCLES default, which every bench reads from the RTL: first
       400 (4.0 us) against the filtered taps' 3.39 us, then 250 (2.5 us) once the precharged taps settle
       in 0.85-1.44 us (1.67 us at ss and -40 C). No forced settle after a band change at the same vsel,
       and the close 0.2 us after the return to vmid. Two retries from the bias step before cal_fail,
       after a failed range check or a search that keeps no band within 8 counts of the target (the
       failing case's 188 against 240).
     - blocks bias_wait_margin, lock_time, modes_locked; logic reset_in_bias_settling,
       retry_after_failure, outside_bands; tests/test_controller.py (the wait read from the RTL, its
       margin, its cover of the worst settling)
     - make controller on 07e00a3: 12.99-13.06 us and both modes at tt, ss and ff: met (14.49 us with the
       4.0 us wait on 2c15e3d); the lock-time cases and the retry pass (make logic on 07e00a3).
       bias_wait_margin in the blocks bench at every corner (CI run below).
   * - DR-27
     - ref_lost reaches the state machine and STATUS unsynchronised; the Gray pick assumes fbq leads the
       Gray bits; the trim's difference is two counts wide against the model's one; the band check passes
       a lost neighbour window.
     - medium
     - The state machine and STATUS take lock_held and the synchronised ref_lost; a pick that tolerates
       fb4 one fb period early or late; fbq and Gray crossings under a 1.0 ns maximum delay; the fb4 reset
       released by a synchroniser on fb4; the band checked against the table's nearest; the code checked
       against the exact chord within the model's count term, which carries two counts; the model's
       bandwidth and margin rows take the worst code that the controller can set. Longer windows would
       break the lock time; two counts open the budget's stacked ends to 3.10-5.18 MHz (pending).
     - logic counter_race and coherent_lock at +-0.6 ns, reference_blip, modes and target_sweep; flow
       rows
     - make logic on 07e00a3: 62 of 62 pass (on 2c15e3d, with one count, ff's icp 11 against 8-10 failed).
       The -0.6 ns race fails on the old pick (40a5525) and passes on the new. make flow on 2c15e3d: 0
       violations, setup 0.518 / 0.805 ns and hold 0.371 / 0.084 ns at slow / fast: met.
   * - DR-28
     - CI took 86 minutes (run J) against the 30-minute aim and the 120-minute limit, with every blocks
       corner and sample started before the loop bench and the flow on every core beside eight ngspice
       slots.
     - high
     - signoff starts every bench process at once and build/slots orders their ngspice runs: the loop's
       first, the samples last; the flow holds two slots for its two cores; the start-up run stops once
       the tank holds its swing; the settling run's largest step 15 ps (10 before); the middle bands'
       tuning runs at eight points; the divider and out_buf join the blocks bench on its own oscillator
       scan. Each change was checked once against the old setting (doc/bench-times.md); no row, corner,
       mode or sample was dropped.
     - doc/bench-times.md; run L (.ci/run on a clean clone of acf8319, 2026-12-21, 8 cores)
     - Run L: 46 minutes in all, the benches 2530 s with the cores 97 % busy, the loop bench done 21
       minutes in: one minute over the 45-minute mark, and the 30-minute aim open (bench_time). Run O
       (.ci/run on a clean clone of bfa6e38, 2026-12-22) on the RF drawing: 52 minutes, 20,929 s of ngspice
       against run L's 18,750 s; still over the mark. Run Q (.ci/run on a clean clone of d60520b, 2026-12-22, 8 cores): 42 minutes (2497 s), 16,436 s of ngspice: inside the 45-minute mark, the 30-minute aim open (bench_time).
   * - DR-29
     - On a fresh clone `make` failed, because the blocks bench wants the extracted core and only `make
       layout` wrote it; the table said "on the schematic" for every row.
     - medium
     - Every bench target depends on build/extracted/vco_core_merged.spice, whose rule draws and extracts
       the core; `make blocks` prints signoff's table before it passes on signoff's status. README's table
       has a Source column (model, schematic, extracted layout or logic) from benches/results.py, which
       fails on a row that it can't place.
     - `git clone` then `make` (HOME empty, 2026-12-21, on 3c4e10c); tests/test_results.py
     - The fresh clone drew and extracted the core, then ran the blocks bench at tt and printed its
       figures; signoff's exit status is non-zero while a pending row misses at tt.
   * - DR-19
     - The drawn core carried every net on one 0.3 um Metal3 channel track with single vias: about
       23.5 ohm a tank rail, 80 ohm a bank path and 84 ohm on the tail, 210-285 um from the pair. Added to
       the schematic, the rails alone stop the oscillator; a capacitance-only extraction sees none of it.
     - critical
     - layout/vco_core.py redrawn as an RF layout (63.6 x 230.1 um against 503 x 122): coil pads on
       TopMetal2 over the pair's drain stacks, rails on TopMetal2 and TopMetal1, the tail under the pair on
       the centre line with a 4 um trunk into the pair's source bar, each bank switch under its plates,
       each varactor under its coupling plate, guard rings round the pair and the varactors, via arrays
       at every level. The fixed capacitor's channels and the varactors' gates cross the centre line at
       their width, and the pair's gates rise on via columns (layout failure 6). The script sums each
       budgeted path from its own shapes with the kit's typical sheet and via figures, prints the table
       and stops when a path is over budget, the halves differ by more than 5 % or a stage passes its
       current limit.
     - `make layout`; tests/test_layout.py with two test bugs (a narrowed source bar, a single TopVia1);
       `make layout-rc` (Magic with resistance, outside CI); vco_core's amplitude_weak and start_time rows
     - `make layout` on 4a2ca0d: tank rails 0.571 ohm a side (budget 1), bank paths 0.75-1.20 ohm
       (budget 5), tail 1.09 ohm a half (budget 2), fixed capacitor 0.245 ohm a half (1.02), varactor
       gates 1.20-2.36 ohm a half (2.16-4.86), halves within 2.4 %; both test bugs stop the script.
       `make layout-rc` on 4a2ca0d (2026-12-22): pad to the pair's drains 0.871 ohm, tail halves 1.233 ohm,
       fixed capacitor 0.47 ohm and varactor gates 3.4-6.9 ohm from half to half; the core oscillates at tt
       and ss, its range within 0.5 % of the capacitance-only netlist's (the first RF drawing, with 150 ohm
       on the fixed capacitor's channels, did not), but its weakest point settles 24 % low at tt and does
       not sustain at ss: open (pending vco_core_rc_amplitude, layout failure 8). ``signoff run signoff/vco_core.toml -j 4`` on 4a2ca0d (run M, 2026-12-22): SIGNOFF PASS,
       amplitude at the weakest point (bottom band, 0.85 V) 0.571 / 0.285 / 0.708 V at tt / ss / ff
       against the chain's 0.15 V, start-up 97 / 144 / 78 ns against 250 ns.
       On 31f0f4a's drawing (rail 17.5 um wide to the bands, budget 0.10 ohm; fixed capacitor gate feed,
       budget 1.02 ohm; 2026-12-22) `signoff run signoff/vco_core.toml -j 1` gives SIGNOFF PASS
       (tank_weak_v 0.558 / 0.263 / 0.695 V, range_margin 129.8 / 122.9 / 88.5 MHz, start-up 98 / 160 /
       79 ns), and with resistance the weakest point sustains at ss: 0.189 V against 0.263 V, 0.520 V
       against 0.558 V at tt, range within 0.15 %. Still open (layout failure 11). The wide rail's
       20.7 fF took the local gain at ss to 376.8 MHz/V (runs P and Q); slice 2 at 20 cells and XC4 at
       3.3 um give 430 MHz/V there (doc/notes-vco.md, layout failure 12) and run V1 (``signoff run
       signoff/vco_core.toml -j 3`` on ef03ee1, 2026-12-22) SIGNOFF PASS: range_margin 152.6 / 150.0 /
       105.9 MHz, tank_weak_v 0.552 / 0.249 / 0.690 V, start-up 98 / 158 / 79 ns.
   * - DR-20
     - The extracted tank held less capacitance than the bare schematic (581 against 586.5 fF at the top
       band, 738 against 765 fF at the bottom): pre_layout=0 takes out the gate's fringe to the contacts
       inside the fingers, which Magic does not draw, so the ff range margin rested on an unmodelled term.
     - high
     - The merge (benches/vco_range.py) adds back each device's overlap and outer-fringe terms that
       pre_layout=0 shortens, as fixed gate-to-drain and gate-to-source capacitors (439.1 fF in all); the
       charge-length term is left out and bounded by a netlist with pre_layout=1 on every device. `make
       layout` stops when the tank at tt holds less than the schematic plus Magic's wiring on p and n.
       XC4 falls from 9.1 to 4.1 um and the fixed MOS capacitor from 172 to 164 cells, so that the range
       margin holds on the corrected and on the bound netlist.
     - `make layout` tank check; tests/test_vco_range.py; range_margin on the corrected netlist; the bound
       netlist through the range deck by hand
     - `make layout` on 4a2ca0d: 582.5 / 726.5 fF against floors of 529.1 / 707.9 fF at the top / bottom
       band. range_margin 107.0 / 180.9 / 85.5 MHz at tt / ss / ff (run M); the bound netlist gives
       88.0 / 99.8 / 27.2 MHz (scratch copies of 2455931's sources, 2026-12-22). The bank_switch_size
       fault is still caught, at ss by 17.2 MHz and at ff by 1.7 MHz.
   * - DR-21
     - ss, vco_buf giving 0.30-0.34 V pp a side: out_buf's resistor-loaded CML stages have their poles
       near 4 and 6 GHz, the inverters past the first have a gain under 1 at 6.25 GHz, and clk_out stays
       between 0.05 and 0.48 V.
     - high
     - Two stagger-tuned CML stages on 8 nH centre-tapped coils (hand model, Q 8), so the outputs swing
       about vdd; tails from a local VGS-over-R reference, flat over the corners and highest where the
       inverters are weakest (ss, -40 C); AC coupling into a self-biased 8/16 um inverter, a predriver,
       and a self-biased 17/34 um driver. Attempts out_buf 7-9 in doc/failures.md.
     - clk_out rows and out_buf_supply_delay (benches.outbuf at tt, ss, ff, and at ss -40 C); the four
       crossings (benches.crossings, drive and out_buf stages); divider counts at ss beside it
     - By hand on 4a43918 (2026-12-22): high at least 98.1 %, low at most 2.8 %, duty 50.0-51.4 % at
       every corner and crossing, on the schematic and on the extracted core; 0.078 ps/mV at tt: met.
       Power 9.03 mW at tt against 4.8: open (pending out_buf_power). On the supply bench's deck at ss
       out_buf's delay moves -0.092 ps/mV (supply.delays alone, e469715); the supply bench itself and
       supply_jitter were not rerun. jitter_out_buf 0.012 ps at tt (benches.noise, e469715).
   * - DR-26
     - Open items gave other than the best figure or overstated attempts (out_buf_supply_delay,
       kvco_chord); the whole loop (21.67 mW against 19.5) and the core (3.65 against 3.6 mW) had no row;
       the supply model picked its mode by the larger Kvco, untested in either order.
     - medium
     - signoff/pending gives each item's attempts and best figure; vco_power and loop_power_budget added
       beside out_buf_power and div_power. The supply model runs both modes at every corner and takes the
       one whose figure is larger, a mode without a figure counting as the worse; the bias rows take the
       worse of the two modes' loaded decks.
     - tests/test_supply.py (the pick with unequal figures in both orders, a mode without its figure, the
       bias rows); signoff/pending, which CI prints
     - `signoff sim signoff/nesko.toml blocks --corner tt` on d6ccef3 (2026-12-22): 13.66 ps at N = 30 and
       14.03 ps at N = 31, the row takes 14.03 ps; the other corners in the final CI run.
   * - DR-30
     - The model carried code 16's transfer ratio to the trimmed code (at ff 1.135 at code 4 against 1.014
       at code 16) and left out the divider's latency; the oscillator's noise is set by the tail's bias
       noise, and the pair's own flicker was not counted.
     - low
     - The loop rows take the ratio at the trimmed code on straight lines over codes 4, 16 and 28
       (trim.ratio_at) and the blocks bench's measured divider latency in the loop gain, the lock points
       taken first and the rows once the divider has run. The pair's flicker enters through the ISF
       coherently, each device's share from a held-tank deck of the core (benches/decks/noise_pair.sp).
       The tail's noise is not filtered further: a filter low enough to matter holds the tail back past
       the start-up row, so it stays open (pending vco_tail_noise).
     - tests/test_model.py (the ratio between and beyond the codes, garbled ratios, the latency's phase at
       the crossover); tests/test_noise.py (the coherent sum's known answer, a cycle-flat density giving
       nothing, garbled inputs, the raw-file reader); the bandwidth rows and the jitter rows by source
     - `signoff sim signoff/nesko.toml blocks --corner tt --samples 0` on db629e3 and d6ccef3
       (2026-12-22): trimmed codes 17 and 14 at ratios 1.065 and 1.073 (code 16: 1.066), 332 ps of
       latency, 3.92-4.31 MHz and 59.18 deg (run O: 3.87-4.29 MHz, 59.48 deg). At 1 MHz free-running:
       tail -95.1 dBc/Hz, tank white -113.4, pair flicker -146.7: the pair is counted and 52 dB below the
       tail, which stays open. The tail's noise was then traced to the bias block's shared mirror gate
       (its core loop, 94 % or more up to 3 MHz), and ib_vco's mirror now sits behind a 330 k / 1 pF
       filter from it, bypassed while the bias block's precharge timer runs, so the core's own tail filter
       and the start-up row are unchanged (bias failures 15-17). Run B6 (``signoff sim signoff/nesko.toml
       blocks --corner tt,ss --samples 0`` on c1e347e, 2026-12-22): jitter_oscillator 0.275 ps against
       0.35 (0.436 before), jitter 0.402 ps; supply_jitter 13.4 / 18.8 ps at tt / ss. Its costs, slower
       bias settling and more of vdd on ib_vco between 0.1 and 3 MHz, stay listed.
   * - DR-25
     - The pump bench wrote five decks as Python strings (bias_dc, bias_start, pump_dc, force_settle,
       lock_ramp), which set icp_mismatch, force_settle, pfd_reset, lockdet_wrong and bias_start. The PFD
       drove kit gates that stood in for the pump (about a third of its 22 um of gate on up and on dn), and
       vtune carried one MOS array for the oscillator.
     - medium
     - Plain decks under benches/decks/, run through nglib.simulate; the pump at code 16 on the PFD's
       outputs into the loop filter, and the extracted vco_core with its coil on vtune, held at its
       operating point by 50 ohm across the tank (failures, pump bench 1); nglib.run removed.
     - the same rows at tt, ss and ff; tests/test_pump.py for the figures read from the decks; the
       crossings bench's pump and pfd stages at ff_hot_low
     - The five decks by hand on 8cf8160 and 1b07ddb (2026-12-22, doc/notes-pump.md): every row holds at
       the three corners, the reset pulse 2.5-3.2 ps wider (162.8 ps at ff) and the forced error at most
       0.05 mV larger (0.752 mV at ss). ``signoff sim signoff/nesko.toml blocks --corner tt`` on 7089e0c
       gives the same tt figures. At ff_hot_low the lock detector then gave 10 wrong decisions against 0
       on the stand-ins (failures lock_det 7); the present one gives none (row PL-1).
   * - PL-1
     - Kit cells as drawn: pulses in lock 99-134 ps, runts at ss; pherr stuck at 1 at tt and ss.
     - high
     - Output delay copies the reset path; arbiter detector.
     - pfd_height, pfd_reset, lockdet_wrong; crossings pfd stage
     - Runs D1, D2: 155.5-245.7 ps, heights at least 101.7 %, no wrong decision.
   * - DR-38
     - Supply jitter 26.1 ps at ss, -40 C (run X1): fb's path moves -1.28 ps/mV.
     - high
     - fb retimed by a CML flop on stage 2's output (fb_retime).
     - supply_jitter_cold
     - Runs X2, Y: 19.96 ps, divider -0.095 ps/mV; oscillator's share 18.2 ps.
   * - DR-39
     - Datasheet said out_buf stops at ss, and implied DR-20's pre_layout=1 bound holds on today's drawing.
     - low
     - Both sentences corrected.
     - clk_out rows at ss; doc/notes-outbuf.md, Crossings
     - Run Y: clk_out met at ss. The bound was not rerun here.
   * - DR-40
     - Issue 36: M1.e, the pair's guard ring 0.18 um from the 0.51 um gate straps; the deck's shielded
       rule does not report it.
     - medium
     - Ring's upper bar set from the straps' top plus 0.22 um.
     - vco_core drc, lvs and rows; M1.e by a KLayout script run by hand, not in CI
     - Run K1 on c5df2ad: SIGNOFF PASS, no M1.e pair.
   * - DR-41
     - Issue 39: supply bench read fb's delay before the chain settled.
     - medium
     - Step at 60 ns, settled windows; fb's drift held to 0.5 ps.
     - supply_fb_settled, supply_fb_settled_cold
     - Run M5: drift at most 0.31 ps; supply_jitter_cold 18.03 ps, met.
