# Controller notes

nesko_ctrl is the PLL's digital controller, written in synthesisable SystemVerilog under rtl/, one module
a file. It starts the bias, searches the oscillator's band with the chain at N = 16, trims the pump
current to the measured oscillator gain, closes the loop at vmid and watches for lock. Its bench closes
the RTL around a behavioural PLL (model/plant.py) in cocotb on Icarus.

## Budget

The calibration and lock-time budget, with the trim's windows at 288 clk cycles:

| step | budget |
|---|---|
| bias and oscillator start | 0.5 us |
| band search: 3 x (forced settle 0.2 us + window 0.64 us) | 2.52 us |
| neighbouring band: 0.2 + 0.64 us | 0.84 us |
| trim and range check: 2 x (settle 0.2 us + window 2.88 us) | 6.16 us |
| loop closes from vmid and settles to 10 ps | 3.0 us |
| lock confirmed (64 clk cycles) | 0.64 us |
| total, design target (row: at most 15 us) | 13.6 us |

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
| BIAS | 1 | en high, BIAS_CYCLES clk cycles (50, 0.5 us) |
| SEARCH | 2 | band windows at vmid, the chain at 16 |
| NEIGHBOUR | 3 | the window on band 0, when every binary step lands below the target |
| TRIM | 4 | windows at vlo and vhi in the kept band, range check and code |
| CLOSE | 5 | vmid forced for 0.2 us, then the loop is closed |
| WAIT | 6 | closed, lock windows running |
| LOCKED | 7 | lock asserted |
| FAIL | 8 | cal_fail, the loop left open at vmid |

## Design

### Frequency counter (DR-4)
A 12-bit Gray counter steps on each rising fb4 edge, as the Johnson state enters 11. A second 12-bit
register copies it on each falling edge, as the state enters 00. The copy keeps the two consistent from
the first fb4 cycle, whatever state the divider leaves reset in; two free-running counters would differ
by one step whenever the divider came out of reset in 11 or 10. Both counters and the Johnson state pass
the same two synchroniser flops, so they are read at one clk edge. With the state in 00 or 01 the rising
counter is read, otherwise the copy: the one read has been still for at least two fb periods whichever
way a changing state bit resolves, because each counter steps a few hundred ps after the state that
clocks it. The count is {counter, phase} with phase {q1, q1 ^ q0}, fb edges modulo 2^14, and a window is
the difference of two such snapshots, so it starts on a counted edge.

### Band search (DR-2)
Binary over the three bits at vmid, 64 clk cycles a window, target N x 8 (240 or 248). The measured
tables put band 0 highest at every corner (a set bank bit adds capacitance), so a band counting at or
above the target sends the search to higher codes. Every window's distance from the target is kept and
the nearest band wins. After three steps the band left and the one above it in code have both been
measured, except when every step landed below the target (band 0 unmeasured): only then is a fourth
window run, on band 0. The budget's 0.84 us for the neighbour is therefore spent on band 0 alone.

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

cal_fail is raised when the target lies outside [lower - d/2, upper + d/2] of the two counts, or the
counts are equal. This puts the lock point within about 0.325-0.825 V. The check is made on doubled
values, so it stays in integers. The loop is then left open at vmid until reset or a start.

TRIM_NUMERATOR, TRIM_OFFSET and TRIM_CYCLES are parameters of nesko_ctrl and are passed down from there
(TRIM_CYCLES to the sequencer, the other two to icp_trim). benches/controller.trim_parameters() derives
all three from model/trim.py (trim_constant(), ICP_OFFSET, TRIM_WINDOW over the 10 ns clk), and a test
holds the RTL's defaults equal to them. On the measured tables the code lands at 8-17 (Results).

One count of the difference is 1.1 to 1.8 codes over the tt table's bands. Each window lies between two clk edges,
so it holds floor(f x 2.88 us / 16) fb edges or one more, and the difference can be off the exact chord
by up to two counts. On tt band 4 it reads 25, 26 or 27 (25.66 exact), which gives code 14, 12 or 11.

### Lock detector (DR-5)
pherr sets a flop asynchronously; the flop is cleared on clk once its synchronised copy has been counted,
and the two samples already in the synchroniser are then skipped, so one pherr counts once and a pherr
held high counts every third cycle. lock needs 64 cycles without pherr and an exact last lock window
(128 fb edges in 64 clk cycles); once locked, 4 pherr in 16 cycles or a window off by more than one drop
lock, set lol and start calibration again. The watchdog runs on fb4: a clk-domain bit that toggles every
4 cycles is synchronised to fb4, and 16 fb4 cycles without a change set ref_lost, which drops lock and
raises lol at the pins at once (clk is stopped) and is acknowledged by the clk domain when clk returns.
The pherr flop's reset is synchronous, because the kit's flops take one asynchronous load and pherr
has it.

### Bias wait
BIAS_CYCLES is a parameter (50 clk cycles, 0.5 us). The bias block's measured start is 1.9 us at tt
(bias_settle, pending), and the lock-time figure then uses the measured start: lock_figures sets
BIAS_CYCLES from it and holds the model's oscillator off until then.

## Bench

model/plant.py is the PLL around the controller. The oscillator's frequency is the corner's band table
(cubic spline, model/trim.Curve) at the band and vtune. vset follows vsel: vmid (0.575 V) for 00 and 11,
trim.TRIM_LOW (0.45 V) for 01 and trim.TRIM_HIGH (0.70 V) for 10. While forced, vtune moves to vset with
a 30 ns time constant (within 2 mV 0.2 us after a 0.45 V step, the force_settle row). When the loop is
closed, the fb edges are those of model/step.settle, the event-driven loop model with the filter and the
pump current of the trimmed code ((24 + code) x 6.25 uA unless a measured table is given), from vmid and
the fb phase at the close; the frequency stops at the table's ends while vtune swings past them. pherr is
1 in a reference cycle whose error exceeds 70 ps (lock_det gives 0 at 40 ps and 1 at 100 ps) and while
the loop is open. The fb edges are given from Python at each edge; fb4 follows q1 through an adjustable
delay, the counters' race.

The bench takes the oscillator's measured table for a corner where tests/cases/bands_C.json exists
(written by `python3 -m benches.vco --corner C --cases`), and a stand-in elsewhere. All three measured
tables are in, copied from the oscillator's commit b2b4f73. The stand-ins
(tests/cases/ctrl_bands_*.json, `python3 -m benches.controller --write-stand-ins`), kept for the
pytest, are shaped from the first cut: tt 5.69-6.42 GHz, -650 MHz/V at vmid falling to 60 % at the
window's ends, steps 68 to 52 MHz; ss 5.62-6.40 GHz, -560 MHz/V, 83 to 63 MHz; ff 5.73-6.41 GHz,
-680 MHz/V, 58 to 44 MHz.

Cases (tb/test_ctrl.py, 53 in all, tb/ctrl_cases.py holds their count):

| case | what must hold |
|---|---|
| modes, each corner and mode | lock; band within half the largest step and one count of the target at vmid; lock point inside 0.30-0.85 V; icp equal to the rule from the two counts and among the model's codes for the differences that the two windows can read; every window's count within one of the table's |
| target_sweep, 6 points across a band step, each corner (N = 30) | as modes |
| outside_bands, table 1.2 GHz up and down | cal_fail, force at vmid, no lock, state FAIL 5 us later; a start clears it and fails again |
| counter_race, both modes | as modes with fb4 0.6 ns behind the Johnson state, then 5 us of lock windows within one count |
| coherent_lock, fb 0 and +-20 ps from the reference, race 0 and 0.6 ns | 10 us of lock with every window within one count and no lol |
| loss_of_lock, vtune kicked +-0.25 V | lock drops within 2 us with lol; lock again with lol held |
| drift_out_of_band, every band +-150 MHz after lock | the loop slips: lock drops within 5 us with lol; lock again in another band |
| pherr_pulses, ten 4 ns pulses 200 ns apart | each counted once, lock held, no lol |
| pherr_pulses, four pulses 30 ns apart | lock drops, lol |
| lost_reference | lock drops within 600 ns of clk stopping, lol high; lock again after clk returns |
| mode_change | lock drops, p = 1111, lock at N = 31 with its band, lol low |
| reset_in_state, all 9 states | every output at its reset value 3 ns into reset; lock again after release |
| manual_codes, registers | manual band and code close the loop and lock; STATUS, FCOUNT, BAND, ICP, CTRL read right |

With fb edges exactly on clk edges a lock window can read 127 or 129, because its two snapshots can
resolve the same edge differently; the lol rule allows one count, and the coherent cases check that
rule, not an exact count.

tb/ctrl_reset_tb.sv (plain SystemVerilog) asserts reset before any clk edge and again between edges
mid-sequence, and checks every output for unknown bits at each clk cycle and at each register read, and
the reset values.

## Commands

| command | what it prints |
|---|---|
| `python3 -m benches.logic` | synth_cells, failures, unknown_outputs, logic_wall_s, and a line for each miss; exits 2 when a tool, a simulation or a result is missing |
| `python3 -m benches.controller --corner C` | lock_time_us and modes_locked on tests/cases/bands_C.json (the stand-in where it is missing) |
| `python3 -m pytest -q tests/test_controller.py` | the plant, the trim rule and icp_trim (in Icarus) against the model, the parsers |
| `TMPDIR=/tmp yosys -p "read_slang rtl/*.sv --top nesko_ctrl; synth -top nesko_ctrl"` | the synthesis check |

Each simulation runs in its own folder: build/logic (synthesis and reset test), build/logic/cocotb, and
build/controller/CORNER or the folder given to lock_figures.

## Results

Measured band tables, nominal pump table (24 + code) x 6.25 uA, the design filter, bias start 0.5 us,
`python3 -m benches.controller --corner C` on commit e0419dd:

| figure | tt | ss | ff |
|---|---|---|---|
| lock_time_us, worst mode | 11.76 | 11.74 | 11.78 |
| lock time N = 30 / 31 (us) | 10.93 / 11.76 | 10.95 / 11.74 | 10.91 / 11.78 |
| modes_locked | 2 | 2 | 2 |
| band kept, N = 30 / 31 | 4 / 1 | 3 / 0 | 4 / 1 |
| icp code, N = 30 / 31 | 14 / 10 | 15 / 8 | 12 / 8 |

The trim's two longer windows add 1.92 us to the first trim's 9.76-9.77 us (commit d12363a), and every
figure stays inside the budget's 13.6 us. For N = 31 every binary step lands below the target at each
corner, so band 0's window is added (0.84 us). The lock time less the sequence's fixed steps leaves about
1.3 us for the loop to settle from vmid and confirm lock, inside the budget's 3.64 us. With the bias
block's measured 1.925 us start at tt, lock_figures gave 12.36 us at N = 30 and 12.31 us at N = 31 (band
1, code 7), called from Python on commit e154de7 with the tt table, the nominal pump table and the design
filter. N = 31 came out 0.88 us shorter than the 0.5 us run plus the longer start. Band 1 counts 247.9 at
vmid on the tt table, so its search window reads 247 or 248 with the window's phase, and at 248 no
neighbour window is run; that would account for 0.84 us, but the run was not traced. The figures with the
stand-in tables were taken with the first trim and have not been run again.

`python3 -m benches.logic` on commit e0419dd (band_tables_measured = 3): failures = 0,
unknown_outputs = 0, synth_cells = 2378, 53 cases, logic_wall_s = 113 with a second run beside it. The
trimmed codes over those cases were 8 to 17, at least 8 steps from either end. The new trim takes 228 cells
more than the first trim's 2150. The Yosys check on its own (the command above with stat, commit e0419dd)
gave 0 errors and 0 warnings from read_slang and 2378 cells.

`python3 -m pytest -q tests` on commit 2f265ce: 295 passed, 1 failed. The failure is
tests/test_loop.py::test_transfer_charges_per_error, where benches/loop.py calls pump.cycle_charges,
which benches/pump.py does not define. It fails the same way on commit ae57a36, before the trim's change.
test_icp_trim_rtl_against_the_model runs icp_trim alone in Icarus (tb/icp_trim_tb.sv) on count pairs
around every edge of the range check and of the clamp, and wants the model's range check, code and clamp.

## Fault

tests/faults/band_search_compare.patch inverts band_search's compare. It applies with `patch -p1`
unchanged, because band_search did not move. On a copy of commit e0419dd, `python3 -m benches.logic`
reported failures = 20 of 53 cases (logic_wall_s = 138, with a second run beside it). Every N = 31 case
ends in cal_fail (state 8), the drift cases never lock again, and the reset cases for the later states
never reach them. At ss, N = 30, the search keeps band 4, 80 MHz from the target, where band 3 is
1.3 MHz from it. With the first trim the same fault gave 17 (commit d12363a).

The race cases were also run once against DR-4's failing form, on a copy of commit 8cde7df whose
freq_counter reads the falling-edge counter alone, extended by the Johnson phase (not kept as a fault):
`python3 -m benches.logic --filter "counter_race|coherent_lock|modes/corner=tt" --expect 10` gave
failures = 5, every case with the counters 0.6 ns behind the state, each on a search window 4 counts
high (244 against 240.4). The cases without the delay passed.
