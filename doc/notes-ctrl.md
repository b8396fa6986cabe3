# Controller notes

nesko_ctrl is the PLL's digital controller, written in synthesisable SystemVerilog under rtl/, one module
a file. It starts the bias, searches the oscillator's band with the chain at N = 16, trims the pump
current to the measured oscillator gain, closes the loop at vmid and watches for lock. Its bench closes
the RTL around a behavioural PLL (model/plant.py) in cocotb on Icarus.

## Budget

The calibration and lock-time budget, with the trim's windows at 288 clk cycles:

| step | budget |
|---|---|
| bias and oscillator start (BIAS_CYCLES) | 4.0 us |
| band search: 3 x (flush 0.04 us + window 0.64 us + decision 0.02 us) | 2.1 us |
| neighbouring band, the same | 0.7 us |
| trim and range check: 2 x (settle 0.2 us + window 2.88 us) | 6.16 us |
| code, and vmid forced 0.2 us from the last window | 0.2 us |
| loop closes from vmid and settles to 70 ps, lock confirmed | 1.84 us |
| total (row: at most 15 us) | 15.0 us |

The plan's aim of 8 us can't be met with this wait and this trim: the two alone take 10.2 us. The lock
time is set by the sequence, not by the loop (Results).

## Ports

| port | direction | meaning |
|---|---|---|
| clk | in | 100 MHz, ref / 2 |
| rst_n | in | asynchronous assert; released on clk inside |
| fb4, fbq[1:0] | in | fb / 4 and the divide-by-4's Johnson state q1 q0 (00, 01, 11, 10) |
| pherr | in | lock_det's phase-error flag, asynchronous |
| psel penable pwrite paddr[3:0] pwdata[7:0] | in | register port, APB-style, no wait states |
| prdata[7:0], pready | out | read data (0 when not selected), always ready |
| band[2:0] | out | oscillator band, 0 is the highest |
| icp[4:0] | out | pump trim code |
| p[3:0] | out | chain ratio from mode_decode: 0000 (16) while calibrating, 1110 (30) or 1111 (31) |
| force_loop | out | the pump's force: up and dn gated, the filter driven to vset |
| vsel[1:0] | out | vset: 00 and 11 vmid (0.575 V), 01 vlo (0.45 V), 10 vhi (0.70 V) |
| en | out | bias enable |
| lock, lol, cal_fail | out | lock, sticky loss of lock, calibration failure |

The port named force in the plan is force_loop here, because force is a SystemVerilog keyword.

## Registers

| address | name | bits |
|---|---|---|
| 0 | CTRL | 0 en (reset 1), 1 start (write 1, reads 0), 2 mode (0: N = 30, 1: N = 31), 3 manual |
| 1 | STATUS | 0 lock, 1 lol, 2 cal_fail, 3 clamp, 7:4 state |
| 2 | BAND | 2:0 written: the manual band; read: the band in use |
| 3 | ICP | 4:0 written: the manual code; read: the code in use |
| 4, 5 | KCOUNT | the trim's vlo-to-vhi count difference, low then high byte |
| 6, 7 | FCOUNT | the last window's count, low then high byte |

Reading a low byte holds the high byte until it is read. A write of CTRL that sets start, or changes
mode or manual, calibrates again; start also clears lol and cal_fail. With en at 1 after reset, the
controller starts by itself at N = 30.

| state | code | what happens |
|---|---|---|
| IDLE | 0 | en low |
| BIAS | 1 | en high, BIAS_CYCLES clk cycles (400, 4.0 us) |
| SEARCH | 2 | band windows at vmid, the chain at 16; no band within 8 counts of the target goes back to BIAS twice, then to FAIL |
| NEIGHBOUR | 3 | the window on band 0, when every binary step lands below the target |
| TRIM | 4 | windows at vlo and vhi in the kept band, range check and code; a failed check goes back to BIAS twice, then to FAIL |
| CLOSE | 5 | vmid forced for 0.2 us, then the loop is closed |
| WAIT | 6 | closed, lock windows running |
| LOCKED | 7 | lock asserted |
| FAIL | 8 | cal_fail after three failed calibrations, the loop left open at vmid |

## Design

### Frequency counter (DR-4)
A 12-bit Gray counter steps on each rising fb4 edge, as the Johnson state enters 11. A second 12-bit
register copies it on each falling edge, as the state enters 00. The copy keeps the two consistent from
the first fb4 cycle, whatever state the divider leaves reset in; two free-running counters would differ
by one step whenever the divider came out of reset in 11 or 10. Both counters and the Johnson state pass
the same two synchroniser flops, so they are read at one clk edge. The counter read is the one that
steps neither on entering nor on leaving the sampled state: the rising counter in 00 and 10, the copy in
01 and 11 (less one in 10, where the rising counter has already stepped for the coming 00). It is still
for at least one fb period on either side of the sample, whichever way a changing state bit resolves, so
fb4 may lead or lag the Johnson state at the pins by up to one fb period (2.46 ns at 6.5 GHz / 16). The
first pick (00 and 01 from the rising counter) held only while fb4 lagged the state: with fb4 0.6 ns
ahead it read a search window 4 counts high (DR-27). The count is {counter, phase} with phase
{q1, q1 ^ q0}, fb edges modulo 2^14, and a window is the difference of two such snapshots.

The fb4 flops are reset by a two-flop synchroniser clocked by fb4, asserted at once by rst_n. en is low
in reset, so fb4 is normally still then; the fb4 domain stays cleared until the oscillator runs and its
second edge releases it, which is long before the first window. The flow times that release
(recovery and removal on fb4).

### Band search (DR-2)
Binary over the three bits at vmid, 64 clk cycles a window, target N x 8 (240 or 248). vtune is forced to
vmid from reset on, so no window waits for a forced step: each starts 4 clk cycles (FLUSH_CYCLES) after
the band changes, once the count's two synchroniser flops and register hold no edge of the last band.

The measured tables put band 0 highest at every corner (a set bank bit adds capacitance), so a band
counting at or above the target sends the search to higher codes. Every window's distance from the
target is kept and the nearest band wins. After three steps the band left and the one above it in code have both been
measured, except when every step landed below the target (band 0 unmeasured): only then is a fourth
window run, on band 0. The budget's 0.7 us for the neighbour is therefore spent on band 0 alone.

When the band kept is more than 8 counts (200 MHz, two of the largest band steps) from the target, the
calibration has failed: the oscillator did not run at its frequency during the search (DR-18's case read
0, 0, 0 and 188 against 240), or no band reaches the target.

### Trim
The trim counts the kept band at the bias block's vlo and vhi taps, 0.45 V and 0.70 V (vmid -/+
0.125 V), each after 0.2 us of forced settling, over windows of TRIM_CYCLES = 288 clk cycles (2.88 us)
with the chain at 16. The target is N x TRIM_CYCLES / 8 (1080 or 1116). Counting this near vmid keeps the
local slope at lock within 8 % of the counted one over the three corners (doc/notes-model.md).

The code follows model/trim.py. The pump makes Icp = (TRIM_OFFSET + code) x 6.25 uA with TRIM_OFFSET =
24, and

    code = round(K / d) - 24,   d = |count_high - count_low|,   K = trim.trim_constant() = 942.06

held to 0-31 with the clamp flag set. The gain is negative, so count_high is the lower count and only
the difference's size enters the rule. In the RTL the code is n - TRIM_OFFSET for the smallest n with
(2n + 1) x d >= TRIM_NUMERATOR, found by one add a cycle (32 cycles at most). TRIM_NUMERATOR is
floor(2K) + 1 = 1885, so that the comparison is exactly n > K / d - 1/2 and no count difference rounds
differently from the model.

The range check fails the calibration when the target lies outside [lower - d/2, upper + d/2] of the two
counts, or the counts are equal. This puts the lock point within about 0.325-0.825 V. The check is made on
doubled values, so it stays in integers. After cal_fail the loop is left open at vmid until reset or a
start.

TRIM_NUMERATOR, TRIM_OFFSET and TRIM_CYCLES are parameters of nesko_ctrl and are passed down from there
(TRIM_CYCLES to the sequencer, the other two to icp_trim). benches/controller.trim_parameters() derives
all three from model/trim.py (trim_constant(), ICP_OFFSET, TRIM_WINDOW over the 10 ns clk), and a test
holds the RTL's defaults equal to them. On the measured tables the code lands at 8-17 (Results).

One count of the difference is 1.1 to 1.8 codes over the tt table's bands. Each window lies between two clk edges,
so it holds floor(f x 2.88 us / 16) fb edges or one more, and the difference can be off the exact chord
by up to two counts. On tt band 4 it reads 25, 26 or 27 (25.66 exact), which gives code 14, 12 or 11.

The model's loop-gain budget carries one count (3.7 %, model/trim.py), so the trim is not yet inside it.
Neither way out fits:
- Two counts in the budget are 8.0 % on the 25-count difference of ss band 3 (N = 30's band), and the
  budget's stacked ends then give 3.10 to 5.18 MHz against the 3-5 MHz rows (4.5 % is the most that
  closes). tests/test_model.py::test_budget_ends would fail.
- Twice the resolution needs twice the windows: the count already resolves every fb edge (the Johnson
  phase), and no faster signal reaches the controller. Two 5.76 us windows add 5.76 us to a lock time of
  14.49 us.

Once the bias taps settle within 0.5 us, the 3.4 us freed would make each window about 4.6 us, and two
counts about 5.0 % of ss band 3's difference: still above 4.5 %. This stays open (trim_count_term).

A calibration fails when the search keeps no band near the target or the range check fails. It is then
run again from BIAS, with en held high, so a bias or oscillator that was late gets the whole wait again;
the third failure raises cal_fail. The range check alone would not see a late oscillator: a vlo count of
0 and a vhi count of 1063 hold every target within [0 - d/2, 1063 + d/2] (failures, controller 10). The
search's check sees it first, since a search that finds its band has seen the oscillator run.

### Lock detector (DR-5)
pherr sets a flop asynchronously; the flop is cleared on clk once its synchronised copy has been counted,
and the two samples already in the synchroniser are then skipped, so one pherr counts once and a pherr
held high counts every third cycle. lock needs 64 cycles without pherr and an exact last lock window
(128 fb edges in 64 clk cycles); once locked, 4 pherr in 16 cycles or a window off by more than one drop
lock, set lol and start calibration again. The watchdog runs on fb4: a clk-domain bit that toggles every
4 cycles is synchronised to fb4, and 16 fb4 cycles without a change set ref_lost, which drops lock and
raises lol at the pins at once (clk is stopped) and is acknowledged by the clk domain when clk returns.
ref_lost reaches the clk domain only through its two-flop synchroniser: the sequencer's lock input and
STATUS (lock and lol bits) take lock_held and the synchronised copy, and only the lock and lol pins take
ref_lost itself. Before, the pins' lock (lock_held and not ref_lost) also drove the state machine, so a clk
that came back within one fb4 cycle of ref_lost could see it change between its flops (DR-27).
The pherr flop's reset is synchronous, because the kit's flops take one asynchronous load and pherr
has it.

### Bias wait (DR-18)
The wait is one product value, nesko_ctrl's BIAS_CYCLES default: 400 clk cycles, 4.0 us. The flow
synthesises that default and no bench sets it. The Python that needs it reads it from rtl/nesko_ctrl.sv
(benches/controller.bias_cycles, with a test on a garbled or missing file), so it is changed in that one
line. The bias levels settle in 2.04-3.39 us at the corners (3.393 us at ss, run F) and 2.32-3.17 us at
the four crossings, so the wait leaves 607 ns (18 %) at ss and 830 ns at the slowest crossing (ss_cold).

The plant still starts its oscillator at the corner's measured settling (bias_start_s in the blocks
bench), and the blocks bench prints bias_wait_margin_ns, the wait less that settling, for the row
bias_wait_margin (at least 0). Once the bias taps settle within 0.5 us, the wait can come down to about
60 cycles, which takes 3.4 us off every lock time.

## Bench

model/plant.py is the PLL around the controller. The oscillator's frequency is the corner's band table
(cubic spline, model/trim.Curve) at the band and vtune. vset follows vsel: vmid (0.575 V) for 00 and 11,
trim.TRIM_LOW (0.45 V) for 01 and trim.TRIM_HIGH (0.70 V) for 10. While forced, vtune moves to vset with
a 30 ns time constant (within 2 mV 0.2 us after a 0.45 V step, the force_settle row). When the loop is
closed, the fb edges are those of model/step.settle, the event-driven loop model with the filter and the
pump current of the trimmed code ((24 + code) x 6.25 uA unless a measured table is given), from vmid and
the fb phase at the close; the frequency stops at the table's ends while vtune swings past them. pherr is
1 in a reference cycle whose error exceeds 70 ps (lock_det gives 0 at 40 ps and 1 at 100 ps) and while
the loop is open. The fb edges are given from Python at each edge. The counters' race is an adjustable
delay: a positive race delays fb4 behind q1, a negative one delays the Johnson state at the pins behind
fb4.

The bench takes the oscillator's measured table for a corner where tests/cases/bands_C.json exists
(written by `python3 -m benches.vco --corner C --cases`), and a stand-in elsewhere. All three measured
tables are in, copied from the oscillator's commit b2b4f73. The stand-ins
(tests/cases/ctrl_bands_*.json, `python3 -m benches.controller --write-stand-ins`), kept for the
pytest, are shaped from the first cut: tt 5.69-6.42 GHz, -650 MHz/V at vmid falling to 60 % at the
window's ends, steps 68 to 52 MHz; ss 5.62-6.40 GHz, -560 MHz/V, 83 to 63 MHz; ff 5.73-6.41 GHz,
-680 MHz/V, 58 to 44 MHz.

The plant's bias settling is 3.393 us (ss, run F) in every case unless a case says otherwise, and the
RTL's wait is its own 4.0 us.

Cases (tb/test_ctrl.py, 62 in all, tb/ctrl_cases.py holds their count):

| case | what must hold |
|---|---|
| modes, each corner and mode | lock; the band nearest the target at vmid, or one within one search count (25 MHz) of it; lock point inside 0.30-0.85 V; icp equal to the rule from the two counts, and among the codes that the model's rule gives for the exact chord moved by the budget's count term either way; every window's count within one of the table's |
| target_sweep, 6 points across a band step, each corner (N = 30) | as modes |
| outside_bands, table 1.2 GHz up and down | cal_fail after the bias step was entered three times, force at vmid, no lock, state FAIL 5 us later; a start clears it and fails again |
| counter_race, both modes, fb4 0.6 ns behind and 0.6 ns ahead of the Johnson state | as modes, then 5 us of lock windows within one count |
| coherent_lock, fb 0 and +-20 ps from the reference, race 0, +0.6 and -0.6 ns | 10 us of lock with every window within one count and no lol |
| loss_of_lock, vtune kicked +-0.25 V | lock drops within 2 us with lol; lock again with lol held |
| drift_out_of_band, every band +-150 MHz after lock | the loop slips: lock drops within 5 us with lol; lock again in another band |
| pherr_pulses, ten 4 ns pulses 200 ns apart | each counted once, lock held, no lol |
| pherr_pulses, four pulses 30 ns apart | lock drops, lol |
| lost_reference | lock drops within 600 ns of clk stopping, lol high; lock again after clk returns |
| reference_blip, clk back 2 and 12 ns after ref_lost rises | LOCKED never decoded with force or the chain at 16; lock low, lol high; lock again, STATUS reads lock, lol and state 7 |
| mode_change | lock drops, p = 1111, lock at N = 31 with its band, lol low |
| reset_in_state, all 9 states | every output at its reset value 3 ns into reset; lock again after release |
| reset_in_bias_settling, ss table | a second reset 2 us into the bias wait starts the plant's settling again; lock within 15 us of the second release, band and code as modes |
| retry_after_failure, oscillator 7 us after en | the first search reads nothing and fails, the bias step is entered twice, the retry locks as modes, no cal_fail |
| manual_codes, registers | manual band and code close the loop and lock; STATUS, FCOUNT, BAND, ICP, CTRL read right |

With fb edges exactly on clk edges a lock window can read 127 or 129, because its two snapshots can
resolve the same edge differently; the lol rule allows one count, and the coherent cases check that
rule, not an exact count.

The band check wants the table's nearest band, so a search that loses its neighbour window fails: the
earlier check (half the largest step and a count, about 68 MHz) passed every N = 31 case with band 1 kept
58 MHz off. The code check takes the exact chord from the table, not the RTL's own windows, and allows
what the model's count term allows (trim_count_term above).

The window checks expect no fb edge before the plant's oscillator starts, so a window read while the bias
still settles fails. RTL simulation has no metastability and no skew between flops, so reference_blip
shows the sequence after a fast return of clk but not the hazard of the old unsynchronised path; that
path is gone from the RTL (the lock and lol pins are the only loads of ref_lost besides its synchroniser).

tb/ctrl_reset_tb.sv (plain SystemVerilog) asserts reset before any clk edge and again between edges
mid-sequence, and checks every output for unknown bits at each clk cycle and at each register read, and
the reset values.

## Commands

| command | what it prints |
|---|---|
| `python3 -m benches.logic` | synth_cells, failures, unknown_outputs, logic_wall_s, and a line for each miss; exits 2 when a tool, a simulation or a result is missing |
| `python3 -m benches.controller --corner C` | lock_time_us and modes_locked on tests/cases/bands_C.json (the stand-in where it is missing), and each mode's states with their times from reset release |
| `python3 -m pytest -q tests/test_controller.py` | the plant, the trim rule and icp_trim (in Icarus) against the model, the parsers |
| `TMPDIR=/tmp yosys -p "read_slang rtl/*.sv --top nesko_ctrl; synth -top nesko_ctrl"` | the synthesis check |

Each simulation runs in its own folder: build/logic (synthesis and reset test), build/logic/cocotb, and
build/controller/CORNER or the folder given to lock_figures.

## Results

`make controller CORNER=C` (tt, ss and ff) on commit 2c15e3d, 2026-12-21 (80ec0e2 gave the same): measured band tables, nominal pump
table (24 + code) x 6.25 uA, the design filter, the plant's bias settling 3.393 us, the RTL's 4.0 us wait.
Times are from reset release, in us, for N = 30 / N = 31.

| step | tt | ss | ff |
|---|---|---|---|
| reset synchroniser and IDLE | 0.02 / 0.03 | 0.02 / 0.03 | 0.02 / 0.03 |
| bias wait, 400 cycles | 4.00 / 4.00 | 4.00 / 4.00 | 4.00 / 4.00 |
| band search, three windows of 0.70 | 2.10 / 2.10 | 2.10 / 2.10 | 2.10 / 2.10 |
| neighbour window, band 0 | - / 0.70 | - / 0.70 | - / 0.70 |
| trim: settle 0.2, vlo window 2.88, settle 0.2, vhi window 2.88 | 6.16 / 6.16 | 6.16 / 6.16 | 6.16 / 6.16 |
| code and vmid, 0.2 from the vhi window's end | 0.20 / 0.20 | 0.20 / 0.20 | 0.20 / 0.20 |
| loop closed to lock: settling and two lock windows | 1.30 / 1.30 | 1.30 / 1.30 | 1.30 / 1.30 |
| lock time | 13.78 / 14.49 | 13.78 / 14.49 | 13.78 / 14.49 |
| band kept | 4 / 1 | 3 / 0 | 4 / 0 |
| icp code | 11 / 7 | 15 / 8 | 8 / 5 |

lock_time_us is 14.488 and modes_locked 2 at each corner, 0.51 us inside the 15 us row. The figures do not
move with the corner because every step is a fixed count of clk cycles and the loop is quicker than the
lock windows: pherr was last seen 0.2 us after the close (tt, N = 31, traced by hand on the same commit),
but the first lock window read 134, because its start snapshot still held three cycles of the chain at
16, so lock waited for the second window. Started four cycles later, the first window read 129, because
fb4's edges fall on clk edges in lock (failures, controller 11). N = 31 needs band 0's window at every corner. Against the old 0.5 us wait and
its per-corner rebuilds (11.76 us at tt, commit e0419dd), the 3.5 us longer wait is paid for in part by the
search's flushes (0.64 us saved against four forced settles) and by closing 0.2 us after the return to vmid
rather than 0.2 us after the code.

The blocks bench closes the same RTL around each corner's own measurements (band tables of the extracted
core, pump table and filter, the bias block's settling): `signoff sim signoff/nesko.toml blocks --corner C
--samples 0 -j 1` on 2c15e3d, 2026-12-21, one corner at a time with NESKO_JOBS=2.

| figure | tt | ss | ff |
|---|---|---|---|
| lock_time_us, worst mode | 13.788 | 13.813 | 13.788 |
| modes_locked | 2 | 2 | 2 |
| bias_wait_margin_ns | 1403.83 | 606.84 | 1961.13 |
| band kept, N = 30 / 31 | 6 / 2 | 4 / 1 | 7 / 2 |
| icp code, N = 30 / 31 | 14 / 10 | 19 / 14 | 12 / 8 |
| blocks_wall_s | 1204 | 908 | 1135 |

No neighbour window is needed there, because the extracted core's bands sit higher than the stored
tables', so both modes lock near 13.8 us. Every other blocks row gave what it gave before or stays on
signoff/pending.

`make logic` on commit 2c15e3d, 2026-12-21: synth_cells = 2482, logic_cases = 62, failures = 1,
unknown_outputs = 0, reset_wrong_values = 0, logic_wall_s = 51.4 (80ec0e2, before the search's check:
2431 cells, the same miss). The one miss is target_sweep at ff,
point 4 (N = 30, band 4): counts 1098 and 1071 against 1098.79 and 1070.28 exact, so the difference read
27 against 28.51 and the code is 11, where the model's one-count budget allows 8 to 10. That is the open
trim_count_term, and it keeps the logic_bench row unmet.

`python3 -m pytest -q tests/test_controller.py tests/test_model.py` on commit 2c15e3d: 75 passed.
test_icp_trim_rtl_against_the_model runs icp_trim alone in Icarus (tb/icp_trim_tb.sv) on count pairs
around every edge of the range check and of the clamp, and wants the model's range check, code and clamp.
`make decode` on the same commit: 5 passed, 0 failed.

## Fault

tests/faults/band_search_compare.patch inverts band_search's compare; it was written again on 2c15e3d,
where band_search gained its far flag. On a copy of commit 2c15e3d, `python3 -m benches.logic` reported
failures = 27 of 62 cases (logic_wall_s = 65.8); on 80ec0e2 it gave 26.

The new race and reference cases were also run on a copy of commit 80ec0e2 with freq_counter, lock_detect,
nesko_ctrl and sequencer taken back to 40a5525 and BIAS_CYCLES set to 400 there (not kept as a fault):
`python3 -m benches.logic --filter "counter_race|reference_blip" --expect 6` gave failures = 2, both with
fb4 0.6 ns ahead of the state: a search window read 248 against 244.19 at N = 30, and at N = 31 band 2 was
kept 95 MHz off. Both reference_blip cases passed there too (see Bench).

The band check was run once against a lost neighbour window, on a copy of commit 2c15e3d whose
band_search ends after its third window (not kept as a fault): `python3 -m benches.logic --filter modes
--expect 6` gave failures = 2, N = 31 at ss (band 1 kept 58.5 MHz off, band 0 12.4 MHz) and at ff (42.9
against 8.5 MHz). At tt band 1 is the nearest (28.6 against 32.4 MHz), so that case passed.
