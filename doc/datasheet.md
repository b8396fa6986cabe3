# NESKO datasheet

NESKO is an integer-N charge-pump PLL with an LC oscillator on IHP SG13G2. From a 200 MHz reference it
makes 6.0 GHz (N = 30) or 6.2 GHz (N = 31) at 1.2 V ± 5 % and -40 to 125 °C, as a differential CMOS
clock into 100 fF a side. This sheet describes the second cut: every analog block is a schematic in
transistors, nesko_ctrl calibrates the loop unattended, and the model takes the measured pump transfer
and estimates the jitter by source. The drawn oscillator core, the reference spur and the supply model
are not built yet. All figures are schematic figures, and each names the run that made it. Run C is
`signoff run signoff/nesko.toml` inside .ci/run on a clean clone of fac8ee1 (2026-12-20, 8 cores), and
run E the same on d70a10c (2026-12-21), with run C's circuits. README.md shows run E's table, which repeats
run C's figures except loop_lock_tt and vco_start_cold, which run E meets. The tables below are run C's
figures unless they name another run.

## Changes from the published design

NESKO carries the synthesizer of "A wideband frequency synthesizer for a receiver application at
multiple frequencies" to SG13G2. What changed, and why:

| published design (section) | NESKO | reason |
|---|---|---|
| switched-capacitor array plus a switched inductor (3.1) | 3-bit binary cap_cmim bank only | a 5 % range needs no switched inductor |
| accumulation varactors | inversion-mode MOS varactors (sg13_lv_nmos rf cells, source and drain tied) in three AC-coupled slices on 0, 0.25 and 0.45 V, the upper two filtered near 300 kHz | the kit's accumulation varicap stops an ngspice transient above 50 °C; three staggered slices keep the local gain near the chord (DR-7) |
| varactor gate on the tank | gate on vtune, channel AC-coupled to the tank | the channel needs 1.0-1.2 V of gate bias in the upper half of the window, which no ground-referred source gives at 1.14 V; the gain is then negative, and nesko_pll exchanges up and dn at the pump |
| fixed tank capacitance | mostly MOS capacitance with a small MIM share | MIM moves 10 % with the capacitor corner, the same way as slow MOS; the MOS capacitor moves the other way |
| prescaler and 128-255 chain (3.2) | four 2/3 cells (N = 16 to 31), the first two CML, the last two TSPC | 6.2 GHz input; the mod line between the CML stages stays CML (DR-6) |
| control-logic truth table (3.2, table 1) | rtl/mode_decode.sv, {cal, mode} to p[3:0] | the same idea for N = 30, 31 and 16 |
| off-chip filter, tens of kHz | on-chip rppd and cap_cmim third-order filter, 4 MHz closed-loop bandwidth | the PHY's digital neighbours put supply noise into the band |
| 16.368 MHz reference | 200 MHz | the PHY's reference |
| pump with an idle branch held by a buffer (3.3) | the same, with a 5-bit current trim, Icp = (24 + code) x 6.25 uA, and a forcing path to vset for calibration | holds the bandwidth across the oscillator's gain; DR-3, DR-9 |
| band selection by hand | nesko_ctrl: binary band search with a neighbouring-band window, pump trim counted at 0.45 and 0.70 V, lock and loss-of-lock detection, registers | the clock must boot unattended |

## Ports of nesko_pll

| port | direction | level | function |
|---|---|---|---|
| ref | in | CMOS | 200 MHz reference |
| clk_out, clk_outb | out | CMOS into 100 fF | the output clock |
| fb, fb4, q0, q1 | out | CMOS | feedback clock, its quarter and the quarter's Johnson state (for the controller) |
| clk | out | CMOS | ref / 2, the controller's clock |
| pherr | out | CMOS | 1 when ref and fb are apart by more than the lock detector's threshold |
| vtune | inout | analog | tuning voltage (observation) |
| en | in | CMOS | bias enable |
| b0-b2 | in | CMOS | band code; a set bit adds capacitance, so the frequency falls with the code |
| icp0-icp4 | in | CMOS | pump current code, Icp = (24 + code) x 6.25 uA at the nominal bias |
| p0-p3 | in | CMOS | divider control, N = 16 + p0 + 2 p1 + 4 p2 + 8 p3, from rtl/mode_decode.sv |
| force, vsel0, vsel1 | in | CMOS | force the filter to vset: 00 and 11 vmid (0.575 V), 01 vlo (0.45 V), 10 vhi (0.70 V) |
| vdd, vss | supply | 1.2 V ± 5 % | |

vlo and vhi are the trim's two count levels. They sit at 0.45 and 0.70 V, not at the 0.35-0.80 V chord,
because the local gain at the lock point stays within 0.92-1.07 of the slope between them at every corner
and mode, against 0.85-1.15 for the chord (doc/notes-model.md). nesko_ctrl's ports and registers are in
doc/notes-ctrl.md; its force output is named force_loop, since force is a SystemVerilog keyword.

## Calibration and lock

After reset release nesko_ctrl enables the bias, waits for its levels, searches the band at vmid with the
chain at 16 (three binary windows of 0.64 us and, where needed, one on the neighbouring band), counts
the kept band at vlo and vhi over 2.88 us each, sets the pump code, closes the loop at vmid and asserts
lock after 64 clk cycles with no pherr and an exact count. A target outside every band raises cal_fail
and leaves the loop open at vmid. The controller's bench passes its 53 cases with no unknown output
after reset (run C), and the band-search fault makes 20 of them fail (`python3 -m benches.logic` on a
patched copy of e0419dd).

| corner | lock time, worst mode (us) | modes locked | band N = 30 / 31 | pump code N = 30 / 31 | vtune at lock N = 30 / 31 (V) |
|---|---|---|---|---|---|
| tt | 13.79 | 2 | 4 / 0 | 10 / 6 | 0.539 / 0.621 |
| ss | 14.69 | 2 | 3 / 0 | 14 / 8 | 0.574 / 0.597 |
| ff | 13.23 | 2 | 4 / 0 | 8 / 5 | 0.564 / 0.587 |

The lock time is the RTL closed around the model with the corner's band table, pump table, filter and
measured bias wait. The bias levels take 2.0-3.4 us to settle since the varactor taps are filtered for
jitter, which spends most of the row's margin at ss (14.69 us against 15 us).

## Oscillator

| figure | tt | ss | ff | limit or budget |
|---|---|---|---|---|
| lowest band bottom (GHz) | 5.660 | 5.589 | 5.697 | at most 5.95 |
| highest band top (GHz) | 6.406 | 6.390 | 6.383 | at least 6.25 |
| smallest local Kvco (MHz/V) | 490.8 | 426.5 | 486.9 | at least 390 |
| local Kvco at lock, N = 30 / 31 (MHz/V) | 629 / 695 | 507 / 605 | 682 / 751 | |
| supply pushing (MHz/V) | 23.5 | 12.0 | 26.1 | at most 60 (stretch 25) |
| varactor load on vtune (fF) | 538 | 514 | 579 | part of C3 |
| tank amplitude, weakest band (V) | 0.514 | 0.210 | 0.641 | |
| vco_buf swing, smallest, a side (V) | 0.228 | 0.188 | 0.251 | 0.25 |

Band overlap, step and span are in README.md. The oscillator starts 71-140 ns after the tail's release
at tt, ss and ff (startup bench, run C). At ss and -40 °C, where run C found no operating point, it
starts in 96 ns with 0.479 V on the tank (run E), since the bench's tail switch now
holds through 10 ohm, not 1. The varactor's middle slice grew from 12 to 16 cells a
side, which lifted the smallest local gain at ss from 381 to 426 MHz/V.

## Pump, PFD and loop model

| figure | tt | ss | ff | limit or budget |
|---|---|---|---|---|
| transfer at the static error, over Icp (code 16) | 1.066 | 1.097 | 1.014 | 0.9-1.1 |
| transfer over +-200 ps, least / greatest, over Icp | 0.965 / 1.088 | 0.965 / 1.103 | 0.960 / 1.082 | 0.9-1.1 |
| static phase error (ps) | -15.9 | -18.7 | -12.6 | |
| transfer at codes 4 / 16 / 28, over Icp | 1.112 / 1.066 / 1.058 | 1.125 / 1.097 / 1.085 | 1.135 / 1.014 / 1.064 | within 3 % of 1.07 |
| PFD reset pulse, shortest / longest (ps) | 192.5 / 192.6 | 223.5 / 223.7 | 160.3 / 160.4 | 150-250 |
| pump up/down mismatch, 0.30-0.85 V | 1.23 % | 1.22 % | 3.28 % | 2 % |
| forced node error 0.2 us after a step (mV) | 0.30 | 0.67 | 0.40 | 2 |
| Icp / Kpd at the trimmed code, N = 30 (uA) | 206 / 220 | 203 / 223 | 222 / 225 | |
| closed-loop bandwidth, N = 30 / 31 (MHz, model) | 4.05 / 3.81 | 3.70 / 3.59 | 4.03 / 3.89 | 3-5 |
| phase margin, N = 30 / 31 (deg, model) | 60.1 / 60.3 | 60.2 / 60.4 | 59.6 / 59.6 | at least 55 |
| loop-gain departure, worst-case sum, N = 30 / 31 | 11.9 % / 6.9 % | 18.2 % / 15.6 % | 17.4 % / 16.1 % | 19.8 % |

The PFD has a private inverter on each flip-flop output and a sharp reset, and the pump a two-stage,
make-before-break switch drive, so its charge per cycle is within 10 % of Icp x error at the static
error at every corner (the first cut gave 1.4-1.65 times). The model takes the measured charge-against-
error curve, its slope at the static error for the bandwidth and margin. The trim's target carries the
typical ratio 1.07, and the spread over codes (up to 6 % at ff) is still open.

## Output clock and divider

The chain and out_buf are driven by vco_core and the coil through vco_buf at the weakest band (band 7)
with every current from the bias block, and by sines at that band's amplitude only where the tank can't
reach (6.5 GHz). These runs are the drive bench's.

| figure | tt | ss | ff | limit or budget |
|---|---|---|---|---|
| clk_out high level (% of vdd) | 92.1 | -1.8 (stopped) | 103.0 | at least 90 |
| clk_out low level (% of vdd) | 3.4 | 102.0 | -2.2 | at most 10 |
| clk_out duty (%) | 48.9-49.9 | 0-100 | 50.9-51.1 | 45-55 |
| out_buf delay against supply (ps/mV) | 0.196 | | | 0.1 at tt |
| first fb edge from the chain's power-up (ns) | 3.47 | 5.58 | 2.03 | at most 12 |
| divider latency, tank to fb (ps) | 332 | 438 | 266 | |

out_buf is now two current-tailed CML stages into self-biased inverter pairs. It gives a CMOS clock at
tt, ff and ff at 125 °C and 1.14 V (`python3 -m benches.outbuf`, b43a6d7), but at ss, and at ss and
-40 °C, its inverters have a gain of about 1.04 at 6.25 GHz and the output stops: the clock is unusable
at the slow corner in this cut. Every divider count is right at every corner; the stage 2/3 mod loop
misses its period by 25 ps at ss.

## Jitter

The jitter is an estimate from .noise at the cycle's bias points and the oscillator's impulse
sensitivity function (charge kicks in one transient), each source shaped through the loop with the
measured pump transfer. It is not the jitter of a noiseless transient.

| source, 10 kHz-100 MHz at tt | budget (ps rms) | run C (ps rms) |
|---|---|---|
| oscillator | 0.35 | 0.353 |
| pump and bias, varactor levels included | 0.50 | 0.572 |
| filter resistors | 0.20 | 0.155 |
| divider, PFD and reference path | 0.30 | 0.038 |
| output buffer | 0.10 | 0.053 |
| total | 0.70 (row 1.5, stretch 1.2) | 0.693 |

With the stated 200 MHz reference profile the total is 0.695 ps. The oscillator's phase noise at 1 MHz
is -95.3 dBc/Hz free-running (FoM -165.6 dB at 3.63 mW), set mostly by the bias reference's noise
reaching the tail. The loop's jitter-power figure of merit, 10 log10[(jitter / 1 s)^2 (power / 1 mW)], is
-230.8 dB with the whole transistor loop's power (17.32 mW, loop bench) and the jitter estimate of run E. Run C
gave -229.8 dB with the blocks' summed power (21.9 mW). Before the bias block's 300 kHz varactor-tap filters the estimate was 1.889 ps
(c95b7e2). The plot below is `python3 -m benches.noise --corner tt --ratio 1.066` on the same circuits,
with its own operating point (0.59 ps).

## Power

| block at tt | budget (mW) | run C (mW) |
|---|---|---|
| vco_core | 3.6 | 3.63 |
| vco_buf | 2.4 | 2.33 |
| div_chain | 7.1 | 8.14 |
| out_buf | 4.8 | 6.88 |
| cp | 0.8 | 0.53 |
| bias | 0.4 | 0.35 |
| whole loop, transistors (loop bench) | 19.5 (row: 36) | 17.32 |

## Plots

![tuning curves, tt](plots/tuning_tt.png)
![phase noise by source, tt](plots/phase_noise_tt.png)
![lock transient, tt](plots/lock_tt.png)

Each names its generator and run in its title.

## Not built yet, and open

signoff/pending lists every open figure with its reason. Not built yet: the drawn oscillator core, the
reference-spur bench, the supply model and the controller's flow. The temperature change that the loop
holds without recalibration is not yet measured.
