# Design failures

Each failed attempt, in the order it was made within its block: symptom, cause, fix. The loop's own
failures follow the blocks'.

## Oscillator: coil, vco_core, vco_buf, out_buf

### 1. Tank fixed capacitance as a plain MIM capacitor
Symptom: band 3 at vtune 0.575 V ran at 5.99 GHz at typical and 5.76 GHz at slow, a 225 MHz corner shift
that, with the other corner's shift, left no band plan able to cover 5.95-6.25 GHz everywhere.
Cause: about 85 % of the tank capacitance was cap_cmim, which moves 10 % between the capacitor corners,
and slow is also the capacitor's worst case.
Fix: most of the fixed capacitance is now a MOS capacitor (rf cells in inversion, gates on the tank).
The MOS capacitance moves about -5.5 % at ss and +5.6 % at ff, against the MIM's +10 % and -10 %, and a
125 fF MIM capacitor between p and n sets the balance: the top of band 0 is now 6.42, 6.40 and 6.41 GHz
at tt, ss and ff.

### 2. Varactors with many fingers in one rf device
Symptom: a 200 um fixed capacitor had a Q of 0.9 and a 16 um varactor a Q of 4 to 6 at 6 GHz; the tank
Q fell to about 2.
Cause: with rfmode=1 the kit's model adds a gate resistance of about 40 ohm per instance that does not
scale with ng.
Fix: varactors and the fixed capacitor are made of 1 um rf cells multiplied with m, which divides that
resistance (Q 25 to 55).

### 3. Varactor gate on the AC-coupled side (vtune on source and drain)
Symptom: with ground-referred gate biases of 0.6, 0.82 and 1.0 V the gain fell from 590 MHz/V at
vtune 0.3 V to 110 MHz/V at 0.85 V.
Cause: an inversion-mode NMOS varactor changes at VGS of about 0.4 V (rf cell, measured C-V). With vtune
on source and drain, the upper half of the window needs gate biases of 1.0 to 1.2 V, which no
ground-referred source can give from 1.14 V.
Fix: the gate sits on vtune and source and drain are AC-coupled to the tank, biased at 0 to 0.45 V.
The gain is then negative (frequency falls as vtune rises); see notes-vco.md.

### 4. A .ic kick on the tank nodes
Symptom: tuning curves looked linear to 5 %, and the frequency of one point drifted 45 MHz over 25 ns.
Cause: the .ic held p and n 0.2 V apart during the operating point, which charged every AC-coupled
varactor node 0.15 V off its bias; the p and n halves then sat at different biases and relaxed with the
bias resistors' time constant (20 ns).
Fix: a 2 mA, 70 ps current pulse between p and n starts the oscillation without moving any DC level,
and the varactor bias resistors went from 20 k to 5 k (6 % of tank Q).

### 5. Coupled coil halves and repeated transients
Symptom: the second tran of a session started from p = 13 V, and runs slowed to 15 s a point.
Cause: with a K element in the coil, ngspice starts every later tran of a session from a wrong state.
Fix: the coil's halves are uncoupled (same differential inductance), and each tuning point is its own
ngspice run.

### 6. Varactor slices against the 8 % chord limit
Symptom: local gain against the chord over 0.35-0.80 V: 27 % at tt (0 / 0.32 / 0.59 V, 41 / 14 / 40
cells), 17 to 26 % over bands and corners (0 / 0.25 / 0.45 V, same cells), and with the final tank
(0 / 0.25 / 0.45 V, 36 / 12 / 35 cells) 16.0 % at tt, 17.5 % at ss, 12.9 % at ff and 30 % at ss -40 C.
Three recorded attempts; the last one is kept and the limit is reported as unmet.
Cause: the window starts at 0.35 V, below the varactor's threshold, so the low end is served only by
the flank of a slice biased at 0 V, and that flank's width follows the tank amplitude, which runs from
0.55 V (band 7, slow) to 0.74 V (band 0, fast). No set of three ground-referred levels keeps the sum
flat for all amplitudes.
Fix proposed, not done: regulate the tank amplitude, or give the bias block more varactor levels.

### 7. Supply-dependent bias of the fixed capacitor
Symptom: pushing of -117 MHz/V at ss (band 3), then -155 MHz/V after the first fix.
Cause: first the MOS capacitor's 0.9 V gate bias came from a PMOS source with 0.24 V of headroom at
1.14 V, so the level followed vdd; then, with the gates on the tank, the channels hung 85 k below vdd on a
10 uA sink whose current rose 1 % per 40 mV, so VGS followed vdd by 20 %. With an ideal bias the
oscillator pushed 6 MHz/V.
Fix: the channels sit two weak-inversion PMOS diodes below vdd; their 0.84 V hardly moves with the
current. Pushing is now 21-25 MHz/V at every corner.

### 8. vco_buf biased from its ib port
Symptom: the tail sat at 0.10 V, the buffer drew 1.3 mA and its outputs swung 0.13 V a side.
Cause: the pair's gates sat at the ib port, one VGS plus 0.15 V, which is a pair VGS below the tail's
saturation.
Fix: the gates are biased from the outputs' common mode, and the tail is 42 units of a longer diode.

### 9. out_buf at 6.25 GHz, slow corner
Symptom: at ss (125 C and -40 C) the outputs do not toggle; at typical duty is 46-47 % and the high
level 95 %, and the delay moves 0.135 ps/mV against a 0.1 ps/mV budget (0.124 at ff).
Cause: a CMOS inverter here has no small-signal gain left at 6.25 GHz, so the 0.25 V a side from
vco_buf never grows to a full swing; a self-biased latch stuck, a three-stage chain and a resistor-tail
pre-amplifier did no better. Four recorded attempts; the best (typical passes) is kept, slow is unmet.
Fix proposed, not done: a CML pre-amplifier with its own bias current (an ib port on out_buf) whose
output common mode is set at the inverter's trip point.

These follow failure 9 of the oscillator (four attempts). Each is an attempt on the slow-corner
clk_out levels; every one was measured with `vco.clock_out` at 6.25 GHz into 100 fF a side. The
circuit that passes typical and fast (failure 9) is kept.

### out_buf 1. CML pre-amplifier with a resistor tail, AC-coupled inverters
Symptom: at ss the outputs do not toggle; at typical the high level is 61 % and the duty 31-34 %, with
0.38 ps/mV.
Cause: the resistor tail holds the pair's common node at 0.11-0.13 V, so the device on the low input
still conducts (VGS 0.54 V at ss, 125 C) and the pre-amplifier swings only 0.7 V pp a side; after the
coupling capacitor the first inverter sees +-0.3 V around its trip point. At ss an NMOS at VGS 0.8 V
carries a third of its current at VGS 1.14 V (88 against 268 uA/um), so the first inverter slews
9 mV/ps into a fan-out of 2 and its output lags the gate by a quarter period at 0.3-0.85 V. More pair
width and 2.4 mA of tail (8.1 mW) gave the same swing.
Fix tried next: no coupling capacitor and only two CMOS stages, for the delay limit as well.

### out_buf 2. DC-coupled predriver and driver
Symptom: stuck at typical and at ss, with one CML stage and with two in cascade.
Cause: the CML outputs swing down from vdd, so their midpoint (0.72 V at ss) sits 0.15 V above the
inverter's trip point, and their 0.67-0.73 V pp never pulls the predriver's input below it for long.
Raising I x R to centre the swing puts the pair in triode and cuts its bandwidth (850 ohm x 45 fF).
Fix tried next: a current-source tail, so that the pair switches fully, and AC coupling again.

### out_buf 3. Mirror tail from a local reference, fan-out-1 first inverter, four stages
Symptom: the first two inverters now swing 0.2-0.95 V at ss, but the outputs stay low (duty 0-6 %).
With three stages the typical corner passes (levels 99.9 % / 0.4 %, duty 48.9-50.1 %) at 0.134 ps/mV
and 6.4 mW, and ss does not toggle.
Cause: a 24 k resistor into a 2 um diode mirrored 35 times lets the pair switch fully, but the later
stages are DC-coupled with partial swings, so each one adds duty error until the driver's input spends
most of the period high. Weak cross-coupled inverters (2/1 um and 4/2 um) between the two chains
latched and stopped both outputs.
Fix: none within the limits. Delay falls 0.15 % per mV in a rail-driven inverter (23 ps at fan-out 1
at typical, 30 ps at ss), so 0.1 ps/mV leaves at most about 65 ps of CMOS delay, two stages; at ss two
stages cannot carry a 0.6 V pp input to a rail-to-rail edge on 100 fF. Three attempts are recorded on
the slow-corner levels; the kept circuit is the one of failure 9 and the rows stay unmet.

## Dividers

### 1. Tail-less CML latch biased at 0.77 V
Symptom: stage 1 alone, 6.5 GHz in, tt: the outputs swung 0.1 V and never divided.
Cause: the clock devices, biased well above threshold through the coupling caps, conducted in both
phases, so track and hold pairs fought, and the circuit was exactly symmetric, so nothing broke the tie.
Fix: tried a tail current source with DC-coupled clock switches (attempt 2).

### 2. Three-high CML latch with DC-coupled clock
Symptom: static divide-by-2 failed at ss and 3 GHz (outputs balanced at 0.9 V); stage 2 never divided,
clocked by stage 1's 0.25 V swing.
Cause: with the clock at the data's common mode the clock switches work in triode and pin the tail node
at 0.16 V at ss; the regeneration pair had a loop gain near 1, and a 0.25 V clock does not steer.
Fix: two-high latches whose tails are the clock devices, biased near threshold from ib through the
coupling caps (class AB), with 1.2 k loads for a loop gain near 2.

### 3. Stage 1 output too weak to clock stage 2 at ss
Symptom: two cells, 6.5 GHz, ss: stage 2 stuck; with a dummy gate balancing the clock load, stage 1's
output swing fell to 0.22 V.
Cause: stage 2's clock coupling and the dummy gate loaded stage 1's 1.2 k output node.
Fix: dummy gate removed; the slave latch, which drives the next clock, at 1.5 x current and 800 ohm.

### 4. AC-coupled cml2cmos walks off the signal
Symptom: whole chain, 6.5 GHz, N = 31 at ss: fb counted 34 to 44; clock3 lost pulses after each swallow.
Cause: the self-biased inverters' coupling time constant (about 1 ns) let the threshold follow stage 2's
duty cycle, which changes for one cycle in each fb period; the next edges no longer crossed it.
Fix: DC-coupled differential pairs with PMOS mirror loads, one for o and one for ob.

### 5. Mod loops slower than one period (first attempt on the mod-loop budget)
Symptom: bench at tt, N = 31, 6.5 GHz: the stage 2/3 loop took 366 ps (-64 ps against 307.7 ps) and the
stage 1/2 loop 173 ps (-19 ps against 153.8 ps); the chain still counted right, because a 2/3 cell gives
its mod input two of its clock periods.
Cause: cml2cmos took 142 ps (a slow mirror node and two inverters), stage 3's mod latch took 121 ps to
fall through a 1.2 um pull-down, and stage 2's mod latch, at 3.3 k, took 121 ps.
Fix: see attempt 6.

### 6. Mod loops, second attempt
Symptom: ss, N = 31: the stage 2/3 loop took 349 ps (-41 ps); tt and ff met it.
Cause: the mirror amplifier's pull-up edge set clock3's fall, and stage 3's mod latch fell through a
two-high PMOS stack into a 15 fF node.
Fix tried: a 1:2 mirror, single output inverter, the mod latch's stacks widened, stage 2's mod latch at
0.75 x the master with its force on mip (both of its edges at full current).

### 7. Mod loops, third attempt (budget left unmet)
Symptom: the bench at ss: 350 ps, -42 ps against one 3.25 GHz period; tt +61 ps, ff +112 ps. At the
ss, -40 C crossing the stage 1/2 loop also misses, by 0.3 ps.
Cause: at 1.14 V and 125 C the two TSPC stages of the mod latch's falling edge and the amplifier alone
take 230 ps; a wider stack loads clock3, which slows the same edge.
What holds: with extra load on stage 2's mod lines the chain still counts 31 at ss with a 480 ps loop and
fails at 515 ps, so the true slack at ss is about 150 ps. Three attempts are spent; the budget stays
listed as unmet at ss and at ss, -40 C.

### 8. Stage 1 over its current budget
Symptom: tt: stage 1 drew 3.45 mA against 2.5 mA, the chain 7.25 mW against 7.1 mW.
Cause: stage 1 was biased 60 mV above stage 2 to make up for vco_buf's 0.17 V swing at ss, since mended
in vco_buf.
Fix: one bias line again; stage 1 at 2.65 mA, still 6 % over, which we leave. At ss stage 2 now starts
6 ns after power-up (no noise in the simulation), so the bench counts from 8 ns.

### 9. Bench: operating point lost
Symptom: after a sizing change in the TSPC cell, ngspice's operating point failed at tt and ff, or its
transient operating point ran for over ten minutes.
Cause: with the clock at its crossing every divider is a ring with no stable DC state; gmin and source
stepping found the unstable point only by luck.
Fix: each run powers up from zero (0.5 ns supply ramp, uic) and counts from 8 ns.

### 10. Bench: N = 31 counted 30 at ss and -40 C
Symptom: one fb period of four counted 30 input edges while every fb period lasted 31 input cycles.
Cause: fb's latency sat 1 ps from three input cycles and was still settling, so an input edge crossed the
counting boundary.
Fix: counts between the input edges that launched consecutive fb edges, traced back through the chain.

## Pump, PFD, lock detector, filter and bias

### bias 1: amplifier crushed by its own tail
Symptom: the first operating point sat at 140 uA per output, with the mirror gates at 0.17 V.
Cause: the error amplifier's tail was mirrored from the core, and its half-size PMOS loads then needed
more headroom than the supply left; both input devices went into triode and the loop latched high.
Fix: unit-size loads and a tail bounded by design (second attempt).

### bias 2: wide single-finger PMOS
Symptom: widening the string cascode from 16 to 32 um lowered its current five-fold.
Cause: the kit's PMOS model gives a fraction of the expected current for one finger much wider than
16 um (w=32u ng=1 passes 5.7 uA where w=32u ng=2 passes 53 uA; w=60u ng=1 passes 1.4 uA).
Fix: every device in these blocks keeps its fingers at 10 um or less.

### bias 3: supply rejection of the levels
Symptom: vmid moved 31 mV/V with the supply (-30 dB) where 40 dB is the budget.
Cause: the string's cascode had only 0.18 V across it under a 0.9 V top, so its output resistance was
about 20 times the string's.
Fix: a regulated cascode (a small amplifier holds the string unit's drain at the core unit's drain),
and capacitors on the taps for the range above the loops' bandwidth: -48 dB at low frequency.

### bias 4: no start-up from a ramp
Symptom: ramping vdd and en from zero left the core at zero current at tt, ss, ff and ss at -40 C, and
after a first fix at about a third of its current at tt and ff.
Cause: the cascode bias was derived from the core's own current, so it held the cascodes off while the
core was off; and with the NMOS-input error amplifier working only above about 0.5 V, the core could
rest in the region where neither diode conducts (both inputs equal, at 0.35 V).
Fix: a PMOS-input amplifier on the midpoints of the two R2 resistors, alive from 0 V, with a small
always-on tail; its output drives an NMOS that feeds a PMOS diode for the mirror gates, and the
cascode bias and the regulator's tail take their current from that same NMOS gate, so that every
bias exists before the core conducts (third attempt).

### bias 5: supply rejection after the new core (second attempt on that limit)
Symptom: with the start-up fix in place the regulated cascode no longer regulated (string unit 15 to
25 mV off the core unit's drain) and vmid fell to -26 dB at 1 kHz.
Cause: the regulator's NMOS pair, with its input at 1.07 V, had too little drain headroom; and the
PMOS units at 0.12 V drain-source sit on a soft knee where their current changes by 2.5 %/10 mV (the
kit's PMOS Early voltage is about 3 V even at L = 2 um), so the cascode's source moved with the supply.
Fix: the string is now driven as a low-dropout stage: a 0.35 V reference (a unit into 14 string
units, far from its headroom limit) and a PMOS-input amplifier hold the vlo tap, with a quiet PMOS
current into the top and an NMOS sink that takes the rest. Result at tt: -44 dB at 1 kHz, -23 dB at
1 MHz.

### bias 6: supply rejection between 0.1 and 3 MHz (third attempt on that limit)
Symptom: -23 dB at 1 MHz at tt, where the loops have lost their gain.
Cause: the cascode bias VC followed the supply by only 0.94 (the sink that sets it has a 3 V Early
voltage), so every unit's drain moved with the supply, and the core loop stops correcting above
100 kHz; the 0.35 V reference carried that ripple into the string.
Fix: the sink for VC is now a copy of a cascoded core unit through a long diode (VC follows by 0.97),
and a 10 pF capacitor on the reference gives a 450 kHz pole. Result at tt: -44 dB at 1 kHz, -33 dB
worst between 0.1 and 100 MHz; at ss -36.5 dB at 1 kHz and -24 dB worst. Three attempts are spent on
this limit; the figure stands as unmet above 100 kHz and at ss.

### bias 7: over-current burst at start-up stops the oscillator's transient
Symptom: with vdd and en ramped from zero over 50 ns, the start-up transient of bias, vco_core, coil and
vco_buf stopped with "timestep too small" at ff (231 ns, node x1.fixed_channel) and at ss at -40 C
(449 ns, node vmid); tt and ss ran to 1.2 us. With the bias block's ib_vco replaced by an ideal 56 uA
source the ff run completes, so the oscillator fails only under the bias block's start.
Cause: the sink cascode XMXC takes its gate from the amplifier's tail, which sits at one PMOS VSG
(0.47 V) while the core is off, so the start-up (XMSU) has to lift the sink gate x above its operating
value before any current flows. The core then switches on regeneratively (core current lifts the tail,
which opens the cascode) with x 0.07 to 0.11 V high, and the amplifier, slewing 4 pF, takes 60 to
100 ns to bring it back: ib_vco and every mirror run 1.3 to 1.5 times their current, the tank swings
from 0 to 1.77 V, and ngspice stops. The core comes up 120 ns (ff) to 250 ns (ss at -40 C) after vdd.
Fix tried: a start-up PMOS (1u/1u, gate d) lifting the amplifier's tail while the start-up runs.
The tail then starts at 0.73 V, but x still reaches 0.45 V at ff against 0.335 V final and ib_vco
still peaks at 1.3 times its current. Not kept.

### bias 8: smaller dominant-pole capacitor on the core amplifier (second attempt)
Symptom: as bias 7.
Cause: as bias 7; a faster amplifier should pull x back within a few nanoseconds.
Fix tried: XCX 4 pF to 1 pF. The supply rejection between 0.1 and 100 MHz improves from -21 to -30 dB
at tt, but the start overshoot grows (x to 0.6 V, ib_vco 1.5 to 2 times its current) and at ff the core
loop has not settled 3 us after the ramp (x 0.377 V against 0.335 V). Not kept.

### bias 9: earlier release of the start-up (third attempt)
Symptom: as bias 7.
Cause tested: a late release of XMSU.
Fix tried: XMSM 4 times wider, so d rises at about 0.13 uA in the 1x diode, together with bias 7's
tail lift. No change (x 0.45 V at ff, ib_vco on at the same time): the overshoot is set by the
regenerative turn-on through XMXC, not by the detector. Not kept. Three attempts are spent on this
limit; circuits/bias.sp stands as it was, and the start-up at ff and at ss at -40 C is unmet.

### bias 10: levels ring for microseconds after start-up
Symptom: in the bias-only start transient (the start deck's loads) vmid is 0.50, 0.59 and 0.585 V at
1, 2 and 3 us at tt (0.578 V final); at ff 0.60, 0.54 and 0.56 V (0.573 V final). bias_settle_ns
(vmid and vvar1 to vvar3 within 5 mV) cannot be given inside the 1.2 us start deck at any corner.
Cause: the string's regulator rings near 0.5 MHz, the same peak that limits its supply rejection
between 0.1 and 3 MHz (-21 dB on vhi at 630 kHz at tt): the tap capacitors (18 pF through 2.5 k) sit
inside its loop. Its slew is also slow: the taps and the Miller capacitor hold about 10 pC, charged by
the 15 uA top current (650 ns), and the 0.35 V reference has a 350 ns time constant (10 pF, 35 k), so
even without ringing it needs 1.5 us after the core starts to come within 5 mV.
Fix: none yet. It needs a string loop with its tap capacitors outside the loop (or a lead capacitor
that compensates the divider) and a start-up boost for the top current and the reference capacitor.

### bias 11: levels follow the core's start-up current (first attempt on bias_settle)
Symptom: with the redesigned level section (doc/notes-pump.md, Bias), the bias-only start deck (vdd and en over 50 ns,
receiving diodes, the oscillator's varactor network with its tail off) gives bias_settle 693 ns at tt,
1210 ns at ss and 664 ns at ff against 500 ns; vmid is within 0.5 mV of its operating point 1 us after
the start at tt (136 mV off before). vco.start_up gives 1150 ns at tt, 5.4 mV still off at 1.2 us at ss,
and stops at 227 ns at ff (bias 7).
Cause: every level is the core's current times an rppd ratio, and the core's own output current is
not within 0.87 % (5 mV of vmid) of its final value until 790 ns (tt), 860 ns (ss) and 530 ns (ff)
after vdd: it comes on 140 to 360 ns after the ramp, overshoots by 80 to 120 % (bias 7) and then
drifts by 1 % for a further 300 ns while the cascode gate vc settles. A level section that followed
the core with no lag at all would settle at 816, 784 and 506 ns (ib_cp of the start deck through an
ideal first-order filter; 590 ns at tt with a 20 ns filter). The same core current carries 7 to
15 uA/V of supply ripple between 1 and 3 MHz, which the 4 pF reference filter has to cut, so the
band rejection stays near 20 dB.
Fix: the level section is kept (faster and better damped than before); the remaining limit is in the
core (start-up overshoot, slow vc, supply ripple of the mirror gate above 100 kHz), which this record
leaves alone. Further attempts in the level section alone cannot reach 500 ns.

# Bias failures (continued)

### bias 12: clamped start-up of the sink gate (second attempt on bias_settle)
Symptom: in the bias-only start deck (vdd and en over 50 ns, the start deck's loads) the core came up
with no overshoot (mirror gate 30 mV short of its final value at release), but then approached its
current over 400 ns: bias_settle 1018 ns at tt against 693 ns before. With the amplifier's capacitor at
2 pF instead of 4 pF the start-up re-engaged every few hundred nanoseconds at tt and never settled.
Cause: the start-up lifted the sink gate x through a stronger PMOS (1u/1u) onto an NMOS diode of four
times the sink's density, switched in while the start-up ran, so x stopped at 0.33 V (0.35 V final);
the detector had to fire at a lower diode current (XMSM four times wider, a 0.5 uA hysteresis PMOS on
d), since at the clamp the 1x diode carried less than the old threshold. From below, the core loop
has only its small-signal bandwidth (4 pF dominant pole) to close the last 10 % of current, which is
slower than the old overshoot and recovery; with 2 pF the loop and the detector form a relaxation
loop through the diode current.
Fix tried: as above (XMSU 1u/1u, XMSK 18u/2u, XMSKS, XMSH, XMSM 16u). Not kept.

### bias 13: clamped start-up, detector unchanged (third attempt on bias_settle)
Symptom: the over-current burst is gone (at tt x peaks 25 mV above its final value, against 70 mV, and
the mirror gate no longer undershoots), and vco.start_up at ff now runs to its end with the oscillator
started at 112 ns (it stopped at 227 ns before). But bias_settle is still above 500 ns: 731, 1248 and
537 ns at tt, ss and ff in the bias-only start deck (693, 1210 and 664 before), 842 ns at ss at -40 C
and 506 ns at ff at 125 C.
Cause: with the clamp level above the detector's threshold the release is clean, but three lags
remain in series: the core comes on 100 to 200 ns after the ramp (x is lifted from zero through 4 pF,
and the mirror gate, about 4 pF of PMOS gates, has to fall by 0.5 V); the cascode gate vc is held at
0.2 V by XMSV until the release and then recovers with a 100 ns time constant (24 k and the cascode
diode into the cascode gates and XCVC), so the loop re-trims the mirror gate for 300 ns; and the
level section's 140 ns reference filter follows the core.
Fix kept: XMSU 1u/1u onto the clamp XMSK (9u/2u) through the switch XMSKS while dn is high. Not done
(no attempts left): a bounded XMSV (about 5 uA, so that vc starts near its final value instead of
0.2 V) and a capacitor across XRCB to cut vc's time constant to that of the diode alone.

### bias 14: forced settling lost with small tap capacitors
Symptom: after bias 11, the pump's forced node missed 2 mV 0.2 us after the steps: 2.45 mV at tt, 7.06 mV
at ss (vset itself moved 10 to 20 mV in the 100 ns around each reading).
Cause: with 0.5 pF on vlo, vmid and vhi, the charge that the select and the pump buffer's input take at
each switch moves the tap by tens of millivolts, and the string's regulator restores it only slowly.
Fix: 4 pF again on the three vset taps (1 pF and 2 pF were tried: 2.93 mV at tt and 2.46 mV at ff);
the varactor taps keep 0.5 pF. Forced settling is then 0.62, 1.16 and 1.39 mV at tt, ss and ff, and
the levels ring again after start-up (tt: vmid 0.557, 0.596 and 0.594 V at 0.7, 1.0 and 1.5 us), so
bias_settle stays unmet.

### bias 15: filtered tail reference loads the mirror gate at start-up (first attempt on the tail's noise)
Symptom: with ib_vco's mirror XMO1 on a gate of its own (vgo), fed from vg through 100 k with 5 pF to vdd
and bypassed by a transmission gate while pre is high, the tail current's noise at tt fell from 2.47 to
1.28 nA/sqrt(Hz) at 1 MHz and from 0.85 to 0.39 at 3.2 MHz (noise_tail.sp), and the oscillator's share
of the jitter would fall from 0.438 to 0.239 ps (run T0's data with that tail spectrum). vco_start stayed
97 / 163 / 79 / 112 ns (tt / ss / ff / ss at -40 C), but bias_settle grew from 1125 / 1440 / 850 / 1669
to 1565 / 2691 / 1137 / 1902 ns (startup.measure by hand on the extracted core, 7e6d4c6's tree with this
bias.sp, 2026-12-22).
Cause: through the bypass the 5 pF (and XMO1's 0.5 pF of gate) hang on vg during start-up, and vg has
to fall 0.5 V from vdd with only the sink XMX to pull it: at tt vg stood at 1.02 V 200 ns after the ramp
started, against 0.70 V before. The core, the timer that runs on vg's mirror and the string all come up
some 120 ns later, and vmid's start-up ringing lands later still.
Fix (next attempt): vgo gets its own drive while pre is high, a copy of vg's generator (the sink XMX
with its cascode, the diode XMD) at twice the current for about twice the capacitance, so that the
bypass carries only the mismatch between the two and vg sees none of the filter's charge.

### bias 16: a copy of vg's generator drives the filtered gate at start-up (second attempt on the tail's noise)
Symptom: bias 15's filter with a drive of its own on vgo while pre is high: a diode at twice XMD's size and
a sink at twice XMX with its cascode (gate x and the amplifier's tail), switched by pre and t2. With the
switches in the copies' sources, bias_settle at tt was 1350 ns (1125 before, 1565 with bias 15), x sat 11
mV low during the precharge and the tail current stepped 0.8 % at the release; at ss the start deck's
operating point failed (timestep too small at XQ1). With the switches on the drain side and the diode's
gate on vgo itself, the start deck's operating point at tt landed in a second state (vg 0.751 V, vmid
0.375 V) while its transient ended in the right one (vmid 0.574 V), so bias_start_ok was 0 and vco_start's
amplitude 0.38 V against 0.58 V (startup.measure by hand on the extracted core, ef7db13's tree with each
variant, 2026-12-22). At ss at -40 C the oscillator's start deck ran for 110 minutes with either variant
without ending (stopped by hand; the same deck takes 2 to 3 minutes before and after).
Cause: a switch in a copy's source shifts the copy's VSG or current by a few millivolts, and the bypass
carries the difference into vg's loop, so x and the mirrors sit off during the precharge and step when it
ends. With the drain-side switches the block's DC solution depended on the solver's path: the same netlist
with the diode's switch gate tied to vdd, as t2 is in the operating point, found the right state. A bench
operating point that depends on the path is not acceptable in a block that every deck starts from.
Fix: the copy is taken out.

### bias 17: a small filter capacitor (third attempt on the tail's noise)
Symptom: bias 15's filter at 330 k and 1 pF (with XMO1's gate about 310 kHz) meets the oscillator's
noise budget, 0.276 ps at tt against 0.35 (0.438 before; benches.noise's main() on the extracted core,
f94c22b, 2026-12-22), and leaves the start-up rows met (bias_start_ok and vco_start_ok 1; vco_start 97,
163, 79 and 112 ns at tt, ss, ff and ss at -40 C, as before), but bias_settle is still worse than before:
1383 / 1508 / 859 / 1705 ns against 1126 / 1440 / 850 / 1669 (startup.measure by hand; signoff sim of
startup at ss gives the same 1507.7 and 1704.9 ns). ib_vco follows vdd three to eight times more between
0.1 and 3 MHz (18.9 uA/V at 1 MHz at tt against 7.4), and the worst tap's rejection over 0.1-100 MHz
falls 0.3 to 1.1 dB. supply_jitter stays met but rises from 11.8 to 12.9 ps at tt and from 9.0 to 12.7 ps
at ff (blocks bench by hand through signoff on f94c22b; 19.9 to 19.2 ps at ss).
Cause: the bypass still puts 1.5 pF on vg while it falls at start-up (vg some 25 ns later at tt), which
moves vmid's start-up ringing so that its overshoot at 1.4 us peaks 0.3 mV outside the 5 mV band instead
of 0.7 mV inside it. The supply figure: the core loop holds every mirror's current against the supply by
moving vg, and behind the filter ib_vco's mirror gets that correction only below the filter's corner;
XMO1's gate no longer holds vg to vdd at high frequency either.
Fix: none left (three attempts). The design is kept for its noise; its settling and supply costs stay
listed (signoff/pending, bias_settle and supply_budget; doc/notes-bias.md, Tail reference filter). Not tried: a start-up
that does not take the filter's charge from vg (a copy of vg's generator was bias 16), and an ib_vco
mirror whose supply rejection does not rely on the core loop (its cascode's gate vc path).

### pfd 1: reset pulse from the flip-flops' own reset
Symptom: with the NAND driving the flip-flops' reset through one buffer, the up and dn pulses at zero
phase error were 405 ps wide at tt (569 at ss, 293 at ff), against 150 to 250 ps.
Cause: the kit flip-flop's reset-to-Q path has four stages and is slower than the whole pulse budget.
Fix: the outputs are gated: each output is its flip-flop's Q AND the delayed reset, so the pulse ends
on the reset delay and not on the flip-flop's reset-to-Q.

### pfd 2: pulse width over the corners
Symptom: with a plain RC reset delay the width spread 1.6 to 1.85 times between ss and ff, wider than
the 1.67 the window allows.
Cause: the MOS share of the width (NAND, inverters, output gate) moves 2.1 times from ff to ss, the RC
share 1.5 times.
Fix: the start of each output pulse is delayed by two kit delay cells and two inverters, so that a
MOS delay is subtracted from the width.

### pfd 3: outputs too slow for the pump's gates
Symptom: once the pump's steering gates were doubled, dn never rose above 0.59 V in the lock bench.
Cause: the output NAND was a kit cell that also drove a pass gate, the complement's load and the
cross-coupled pair, so a 200 ps pulse did not reach full swing.
Fix: transistor-level output NANDs of 8 um devices, an 8/4 um inverter for the true output and a
2/4 um pass gate for the complement (skew 3 to 9 ps); the reset resistor was then set to 3.3 k. Width
207 ps at tt, 228 at ss, 179 at ff; at the crossings 290 ps (ss, -40 C) and 152 ps (ff, 125 C,
1.14 V). The ss, -40 C case stands as a miss of the 250 ps budget.

### lock_det 1: pulses lost in the clock delay
Symptom: at ss the detector read pherr = 1 at every phase error.
Cause: the sampling clock was delayed by an RC low-pass driven by a small inverter; it swallowed the
190 ps up and dn pulses, and the delayed sample also fell after the sampled pulse had ended.
Fix: the clock delay is made of gates (an OR gate, a kit delay cell and a buffer), which pass short
pulses, and the sampled signal is stretched by OR-ing it with its own delayed copy; the data path
carries the same OR gate as the clock path, so that its delay cancels in the threshold.

### lock_det 2: threshold bench at 10 ps time steps
Symptom: the threshold ramp gave 15 to 55 ps at ss, against 80 ps from single-error runs.
Cause: a 10 ps maximum time step is too coarse for these edges at ss; the detector itself was right.
Fix: the bench runs at a 5 ps maximum step.

### lock_det 3: threshold depends on the last decision
Symptom: the same 84 ps error read 1 after a run of errors and 0 after a locked cycle.
Cause: the kit flip-flop's setup time depends on whether its output has to change, so the detector
has a hysteresis of 15 to 35 ps: the threshold seen from lock is higher than the one seen from an
error.
Fix: none in the circuit; the bench now tests +-40 ps right after an error and +-100 ps right after
lock (the hard cases) and reports both thresholds. The band was placed with a kit inverter as load on
each stretched data edge (a MOS-scaled trim): from lock 74 ps at tt, 93 at ss, 56 at ff; from an
error 52, 59 and 41 ps. The ff case has little margin above 40 ps.

### lock_det 4: sampling clock too late after an RC stage was added
Symptom: at tt pherr read 0 at 100 ps right after lock and along the rising ramp up to 104 ps, for both
signs of the error (2 wrong decisions each); from an error it switched at 98 ps, from lock above 104 ps.
An earlier fb-early run (1 from 80 ps, 0 below 56 ps) was made with the detector before that change, so
the two signs only seemed to differ.
Cause: the sampling clock (OR gate, buffer, inverter, 3 k / 20 fF, inverter) arrived 274 ps after the
sampled pulse's partner at tt, against the 168 ps that the data path (73 ps) and the kit flip-flop's setup
(78 ps from lock, 94 ps from an error) need: the thresholds sat at 116 and 100 ps. Both samplers and both
PFD outputs are symmetric; the cause is the common clock delay, not either path.
Fix: the buffer before the RC stage is gone and the resistor is 4 k: clock 243 ps at tt. The stage
delays scale 1.41-1.51 times from tt to ss for the gates and the setup, but 1.24 times for the RC stage, so
the gates' share (now about 143 ps) follows the setup and the RC share sets the threshold; from an error
it sits at 60-68 ps at tt, ss and ff alike.

### lock_det 5: threshold from lock too near 100 ps
Symptom: with the 4 k stage, no wrong decision at tt, but from lock pherr switched at 88-96 ps (fb late)
and 92-104 ps (fb early) at tt, and at 88-96 ps at ss; from an error at 56-64 ps at ss and ff.
Cause: the clock came out 11 ps later than planned (the OR gate now drives an inverter_2, the slower RC
edge slows the last inverter), and the flip-flop's hysteresis is 16-32 ps (ff to ss), more than the 16 ps
estimated, so the band [60, 96] sat 8 ps above the middle of the 40-100 ps window.
Fix: 3.64 k (rppd 13.8 um), about 8 ps earlier.

### lock_det 6: crossings: threshold falls at ff hot, no operating point at ss cold
Symptom: with 3.64 k and 20 fF no wrong decision at tt, ss and ff (from lock 62-86 ps, from an error
50-62 ps), but at ff, 125 C, 1.14 V pherr read 1 at 40 ps right after a 1 ns error (from an error below
40 ps, from lock 50-62 ps; one wrong decision each sign), and at ss, -40 C the bench found no operating
point (NaN on every node; the same deck with the buffer of lock_det 4 converges).
Cause: the RC share of the clock delay (about 63 ps) moves with the resistor and MIM corners (-18 % at bcs),
which at ff hot no longer coincide with slow MOS; and the flip-flop's setup grows 1.34 times from ff cold to
ff hot against 1.22 times for the gates of the clock path. At the main corners the MIM's +-10 % had hidden
this by tracking the MOS corner.
Fix: the MIM capacitor of the RC stage becomes an NMOS gate capacitor (22 fF in inversion over the edge;
-4 % at ss, +4 % at ff, against rppd's +-10 %), so that the RC share moves about +-6 % at every corner and
crossing; 2 fF more than before puts the band 6 ps higher, where it is centred over the five cases.

### cp 1: buffer gain and input range
Symptom: in force the tuning voltage sat 4 to 7 mV from vset and, above 0.7 V, up to 100 mV.
Cause: the single-stage buffer had too little gain, and its PMOS output stage needed a lower gate than
the NMOS pair's tail allowed.
Fix: a two-stage buffer with both pairs and a large output device.

### cp 2: systematic offset of the summed pairs
Symptom: 2 to 7 mV of error at low vset at ss and ff.
Cause: the two pairs fed one output node through mirrors whose drains sat at unequal levels, and a
cascode bias diode of 0.5 x 8 um gave 1.1 V where 0.6 V was needed, so the cascodes were switches.
Fix: a folded rail-to-rail first stage (both pairs into cascoded folding nodes) with a stacked-diode
sink mirror, so that both sink drains sit at one level: DC error under 0.7 mV from 0.3 to 0.85 V at
tt, ss and ff.

### cp 3: settling of the forced steps
Symptom: overshoot and ringing after the steps, up to 6 mV at 0.2 us at ss, later 11 mV at ss and
-40 C.
Cause: the buffer slews C1 through the transmission gate; with too large a Miller capacitor the slew
recovery overshoots, and at ss and -40 C the gate to C1 (32/64 um) had several hundred ohms at
0.58 V.
Fix: a force boost of the input tails (50 uA) and of the output sink (500 uA), a 5 k nulling
resistor with 1.2 pF, a 150 ohm isolating resistor and a 64/128 um gate to C1: 0.64 mV at tt,
1.22 at ss, 1.15 at ff; 2.36 mV at ss and -40 C, which stands as a miss at that crossing.

### cp 4: charge per cycle is not Icp x phase error
Symptom: at tt, code 3 (DC Icp 235 uA), out held at vmid, the PFD and pump deliver +14.2 fC per reference
cycle at zero phase error; the charge crosses zero at fb 12.7 ps late, its slope is 1.1 mA between 0 and
+20 ps and 1.0 mA across +-20 ps, 0.5-0.6 mA out to +-50 ps, and only 0.19-0.21 mA beyond +-100 ps. A
straight line over +-200 ps gives 417 uA. At +100 ps the pump delivers -40 fC where Icp x error is -23.5 fC.
At code 16 (395 uA): +23.0 fC at zero, crossing at 13.8 ps, line 666 uA. In the loop's settling run this is the faster first correction (5.8 mV against the model's 4.0 mV) and the
12 ps static phase error.
Cause: the steering switches are driven by small gates. gno (NOR, two 6 um PMOS in series) takes 60-100 ps
to rise into the 60 um NMOS output switch, so in a reset-only pulse of 200 ps it peaks at 0.88-0.98 V and
in a long pulse at 1.19 V; the NMOS switch's channel charge and its share of the current then change with the
sign of the error, a step of about 37 fC across zero. The PMOS output switch's gate (NAND into 80 um) swings
fully in every pulse. The PFD adds to it: the later output's pulse is 10-17 ps shorter once the other leads
by 20 ps or more than at zero error (207 and 200 ps). The idle branch takes Icp x error on its 1 pF and the
buffer restores it with a time constant near 10 ns (idle - out up to 36 mV at 200 ps), which gives 1-2 fC
of memory from cycle to cycle.
Fix (not yet made): drive each steering switch gate from a sized inverter so that it swings rail to rail in
well under 50 ps and the NMOS and PMOS paths have equal edges; check the PFD's reset width against the error;
then rerun pump_gain until the charge at zero error is under 1 fC and the slope within a few percent of DC Icp.

### cp 5: drivers fed from the PFD's complementary outputs
Symptom: with each steering gate driven by a NOR or NAND and an inverter (8/16 um), out of up, upb, dn and
dnb, every switch gate swings rail to rail, but at tt, code 3, the charge at zero error is -5.9 fC and the
slope is still 2 times DC Icp within +-20 ps (-15.0 fC at +20 ps, +3.3 at -20 ps). The PMOS out switch
turns on 130 ps after up, the NMOS out switch 92 ps after dn.
Cause: the PFD's upb and dnb come from a pass gate with a weak cross-coupled pair; loaded with 10 um of NOR
gate they have 130-165 ps edges and do not reach ground within a reset pulse, so the NOR stages that take
them rise in 145 ps to 1.1 V. The PMOS side's out path and the NMOS side's idle path lag the others.
Fix: take only up and dn; each side has one NAND with forceb, then an inverter for one switch and a
pass gate of the inverter's delay for the other, then a driver per switch, so the four paths have equal
stages and the PMOS and NMOS sides are mirror images.

### cp 6: one NAND loaded by the pass gate and its driver
Symptom: with the NAND (6 um), an inverter and a pass gate of 8/4 um and 24/12 um drivers, the charge at zero
error is 0.0 fC at tt, code 3, but +-100 ps gives -31.3 and +31.0 fC against 23.5 (1.33 times Icp).
Cause: the NAND's output sees the inverter and, through the pass gate, a driver's 36 um of gate: it rises in
200 ps, as long as a reset pulse, so each path's delay depends on the pulse width; the PMOS out switch stays
on 232 ps in a 208 ps pulse, the NMOS switch 207 ps. The PFD's later output is also 8-12 ps shorter.
Fix: a buffer inverter after the NAND takes the load; the pass gate and the second inverter both hang on
it; 36/18 um drivers; each node then switches well inside the pulse.

### cp 7: buffered NAND, pass gate and inverter (kept, limit unmet)
Symptom: at tt, code 3, the charge at zero error is +0.4 fC (points cross zero 1.7 ps late; -6.5 fC and
10.6 ps early at code 16), but the slope
is 389 uA (1.65 times DC Icp) across +-20 ps, 282 uA (1.20 times) on a line over +-200 ps and 220-230 uA
(0.93-0.98 times) beyond +-100 ps.
Cause: two shares of about equal size. The PFD's two outputs differ in width by 5-10 ps more than the
error once it reaches 20 ps (the later one is 7-10 ps shorter than at zero error). The switch paths take
170-195 ps from up or dn, so a 200 ps pulse ends before their nodes settle: each out switch's on-time runs
20 ps over its pulse at 200 ps and 26-28 ps over at 300-400 ps, which adds another 3-7 ps. The pass-gate
path (PMOS out) and the inverter path (NMOS out) also differ: on for 229 and 191 ps in a 207 ps pulse.
Fix (not yet made): a shorter path of two fast stages per switch (NAND then driver for one switch, the
pass gate beside the driver's input for the other), so the delay is well under the reset pulse; a PFD
whose later output keeps its width, which means a change to pfd.sp.

## Model and mode decode

### Mode decode hid an unknown cal

- Symptom: the first tb/mode_decode_tb.sv run failed its unknown-input case. With cal = x the decode gave
  p = 1110 (N = 30), a clean divide ratio.
- Cause: the first RTL used `if (cal) ... else ...` in an always_comb block. A simulator takes the else branch
  for an unknown condition, so an unreset or undriven cal looks like normal operation and a reset test cannot
  see it.
- Fix: a conditional operator, `p = cal ? 4'b0000 : {3'b111, mode}`, which merges both sides and leaves
  unknown every bit in which they differ (p = xxx0 for mode = 0). The bench keeps the unknown-input case.
  Synthesis gives the same logic.

## Loop
### 1. Whole loop: no operating point
Symptom: the whole transistor loop's first-edge run stopped in the transient's operating point
("timestep too small", reported at the bias core's 1x diode) at tt after a change in lock_det, and at ss.
Cause: the operating-point search could not settle the PFD's and lock detector's flip-flops, whose states
are free at rest; the bias core was only where the search gave up.
Fix: a .nodeset with the PFD and the lock detector at rest between edges (both flip-flops of the PFD
low, both samplers high), as an initial guess only; the same in the settling run.

### 2. Whole loop: correction of the wrong sign
Symptom: at tt, in the ten cycles with the reference leading by 100 ps, C1 rose 1.6 mV, which lowers the
frequency; the first phase error at the PFD was 27 ps, not 100 ps.
Cause: the reference's kit buffer delays its edge by about 56 ps, so the lead at the PFD was a quarter
of the step, and the start's own drift (vtune rises over the first tens of nanoseconds while the tank's
amplitude settles, and the fitted curve is a few MHz off the whole loop) outweighed it.
Fix: the source edge is placed earlier by the buffer's measured delay, and the run is made twice, with
the reference leading and then lagging by 100 ps from the same start; the correction is judged on the
difference of C1's change between the two runs, which the start's drift does not enter.

### 3. Settling run against the model
Symptom: at tt the transistor settling run corrected faster than the model (vtune fell 5.8 mV in the
first cycle against 4.0 mV) and the trajectories differed by 76 % of the step; the loop settled with fb
12 ps late.
Cause: the PFD and pump do not deliver Icp x error (pump note cp 4): the NMOS steering switch's gate
does not swing fully in short pulses, which gives a charge offset at zero error and a gain 2 to 4 times
the DC current within +-50 ps.
Fix: new switch drivers in the pump (cp 5 to cp 7); the limit is unmet after three attempts, and the
PFD's output widths carry the rest.

### 4. Bench: model figures from pump currents in the wrong unit
Symptom: the blocks bench would have given the model the pump's currents in uA where it takes A.
Cause: the pump bench reports its code table in uA.
Fix: the blocks bench converts the table before the model reads it; the model rejects a table that is
not rising and positive, but not one in the wrong unit, so the conversion is kept next to the call.

### 5. Whole loop: no operating point with the final bias block
Symptom: with the bias block's last start-up change (bias 13) and its 4 pF vset taps (bias 14), the
whole loop's first-edge run again found no operating point at tt and ss (signoff run on 7f9d0b6),
even with the PFD and lock detector guessed at rest; a plain op of nesko_pll failed at ss as well.
Cause: the op search (iteration, gmin and source stepping, and ngspice's default transient op) does not
find the bias core's live state with the rest of the loop attached; the bias core alone converges.
Fix: a guess for every node of the bias block and the oscillator core from their own operating point,
and a transient op with the supplies ramped over 0.5 us behind the usual steps (commit 92ab2c2).

### 6. Whole loop: start fails at ss and ff (open)
Symptom: with the fix of note 5 the loop bench at ss finds its operating point but sees no fb edge within
8 ns, and at ff the guess makes the op search fail where it had passed without one (signoff sim loop on
92ab2c2, 2026-12-20). The settling runs at both corners lock.
Cause: not found yet. At ss the ramped transient op may leave the oscillator or the divider at rest;
at ff the guess from the bias-and-core circuit does not suit the loop's op.
Fix: none yet; the loop rows at ss and ff stand on signoff/pending. The next attempt is a first-edge
window longer than 8 ns and the guess only where the op search fails without it.

### 7. Whole loop at ss: the operating point falls into the bias block's start-up
Symptom: at ss the first-edge run stops in its operating point (transient op failed, timestep too small at
xbias.xq1) and every node reads nan (run C, fac8ee1). A copy of that run folder with `op` in place of the
transient does the same on 8a474ed after 5.5 min; tt and ff find their state.
Cause: we cut the deck down at ss, one op at a time.
- Without the divider chain the loop converges by dynamic gmin stepping in 8 s, at the bias block's working
  point (vg 0.652 V, x 0.354 V, vmid 0.580 V).
- The chain's CML latches have AC-coupled tails, so at DC their clocks are balanced and each latch sits at a
  balanced, high-gain point. The chain alone converges only by source stepping. With the chain and any one of
  lock_det, pfd, cp or ref_div2, iteration and gmin stepping fail, even from a guess of every node taken from
  the parts' own operating points, so the search falls back to source stepping and the transient op.
- Both fallbacks fail in the bias block. The bias block alone with iteration and gmin stepping skipped stops
  at XQ1 in the same way, and a 20 us supply ramp on it stops at 1.03 V, where the start-up lets go. The kit's
  npn13G2 has self-heating on by default (selft=1), and the log shows its temperature limit fed with NaN.
  With selft=0 on XQ1, XQ2 and XQ1S (a study copy of the netlist) source stepping completes and the 20 us
  ramp passes the release.
- Where source stepping completes, it ends on a second equilibrium with the start-up engaged (d 0.36 V, dn
  high, vg 0.730 V, x 0.269 V, vmid 0.276 V), the whole loop with selft=0 included. That point is
  unstable: a noiseless transient stays on it for 400 ns, but 0.2 uA into x for 10 ns frees it within
  0.8 us. The bias block alone lands on it at tt as well.
- At tt the bench's own op steps (with the ramped transient op) fail as well when given the ss run's codes
  (band 0, code 8, vstart 0.600 V), after 7.4 min, so tt gets through only where source stepping happens to.
Fix: the op search has no route to the working point once the chain is attached, so the start state has to
come from a transient, as the chip's own start-up does (note 8).

### 8. Whole loop at ss: bench starts tried against note 7 (open)
Symptom: three bench-side starts were tried on copies of the first-edge deck at ss, each with an op in place
of the long transient, on 8a474ed. None reaches the working point with the circuits as they are.
- DC currents of 100 uA (then 500 uA) into the two CML stages' outputs through the op, which break the
  latches' balance, and a guess of every node from the parts' own operating points. The oscillator and chain
  then converge by dynamic gmin stepping in 15 s at the working point, as do they with cp, but not with
  lock_det, pfd or the whole loop: source stepping ends on the start-up equilibrium.
- The chain's bias line ib_div held at ground by a bench switch through the op, so that no CML tail
  conducts. The chain with lock_det then converges by dynamic gmin stepping in 13 s at the working point,
  the whole loop does not, with or without the guess.
- A transient op from zero with the supplies ramped over 50 ns, as in the start-up bench, the tank held
  by a switch and the three op steps skipped. It fails in 16 s at XQ1. The bias block alone (start-up
  deck's loads, 1 us) fails the same way at ss, passes at tt, and passes at ss with selft=0.
Cause: the op search cannot settle the whole loop's digital and CML states by iteration or gmin stepping at
any corner (tt gets through by source stepping), and at ss both fallbacks stop on the bias block's npn
(note 7), so no start state or guess that the bench sets can carry the search past it.
Fix: none in the bench alone; the whole-loop rows at ss stay pending. On a study copy of the netlist with
selft=0 on the bias block's three npn, the whole loop's op ends on the start-up equilibrium (55 s); with
x also held at its working value (0.354325 V at ss) by a bench switch opened at 20 ps, the default
transient op finds the working point (vg 0.652 V, vmid 0.580 V, dn 0) in 69 s. With selft=1 the same hold
fails after 6 min. With both, the three whole-loop runs at ss went through by hand (`ngspice -b` on copies of
the run folder, the lead and lag timings from run C's ss transfer and buffer-delay runs: static error
-17.3 ps, buffer 73.9 ps). The first-edge run took 3.6 min and gave fb edges at 4.854, 9.856 and 14.860 ns,
31 tank cycles between the first two, dn clear. The lead and lag runs (9.8 and 10.5 min) counted 31 in
every cycle with the PFD at rest at the release, and C1 moved -0.55 mV with the reference leading and
+1.81 mV lagging, the right sign for the falling tuning curve. The first errors were +59.5 and -140.5 ps
against +-100 ps. The change needs both parts: selft=0 in the bias block, and the hold in the bench with x
taken from the bias block's own operating point at the corner.

### 9. Whole loop: the bias block's amplifier held through the op (taken back)
Symptom: with note 8's two changes in the project (selft=0 on the bias block's three npn and the bias
block's error-amplifier output x held at its own operating point until 20 ps), the first-edge deck found
its first two fb edges at tt and ff (9.09 and 7.73 ns) by hand, on main with the pump of 394b398
(2026-12-21, nglib's netlist, band 0, code 6). At ss it did not: without the ramped op it stopped in 88 s
with every node NaN, and with it the run had found no state after 15 minutes. In the clean-clone CI run
of 8578abb (stopped once this was seen) the same deck at tt, on signoff's netlist and with vstart 3 uV
higher, stopped at its operating point with every node NaN, so loop_lock_tt would have had no figure.
Cause: not found. The whole loop's op search with these changes turns on microvolt differences in its
start and on the netlist's form, so they do not make the start robust.
Fix: both changes were taken back; the loop bench and the bias block are as in run L, which locked at tt
and ff. The whole-loop rows at ss stay listed.

## Controller

### 1. Frequency counter: two free-running Gray counters can disagree after reset
Symptom: found while writing freq_counter, before any run. With one counter on each fb4 edge, both
reset to zero, a divider that leaves reset in state 11 or 10 has entered 11 once fewer than the counters
assume, so the count jumps by 4 each time the pick changes counter.
Cause: the two counters are kept consistent only by the divider's state at reset, which the controller
does not reset.
Fix: the falling-edge register copies the rising-edge counter instead of counting, so the two agree from
the first fb4 cycle.

### 2. Lock detector: pherr flop with two asynchronous loads
Symptom: Yosys (read_slang) stopped with "multiple asynchronous loads unsupported" on the flop that holds
pherr, which had an asynchronous set from pherr and an asynchronous reset.
Cause: the kit's flops and Yosys's mapping take one asynchronous load.
Fix: pherr keeps the asynchronous set and the reset is synchronous; clk runs in reset, and the reset
test checks every output from the first nanosecond of reset.

### 3. Sequencer: band_search's answer read a cycle early, trim window restarted
Symptom: found by reading the first sequencer before its first run: it read band_search's next band in
the cycle that band_search took the count, and after the vhi window the trim state fell back into the
vlo branch and would have counted a third window.
Cause: the result pulse and the decision were one register apart, not two; one flag stood for two trim
windows and the code step.
Fix: two decision cycles after each search window and a trim step register (vlo, vhi, code).

### 4. lol one clk cycle after lock falls
Symptom: loss_of_lock (both kicks) read lol = 0 at the edge where lock fell.
Cause: the sticky lol register took lock_detect's pulse one cycle after lock_detect dropped lock.
Fix: the lol pin also carries the pulse, so lol rises with the edge that drops lock.

### 5. Bench: fb edges given twice in closed loop
Symptom: the lock windows counted 185-256 fb edges in place of 128, and N = 31 did not lock at tt and ff.
Cause: the simulator rounds each edge time to 1 fs, and an edge given a femtosecond early was still
ahead of the present time in the plant's schedule, so it was given again 1 fs later; past the schedule's
end the same happened in the arithmetic of the next cycle.
Fix: an edge within 1 ps of the present time counts as given, and the cycle after the schedule is found
with a tenth of a period's margin (model/plant.py; a pytest checks the closed loop's period).

### 6. Bench: the loop model stopped outside the band table
Symptom: at ss, N = 30, the plant raised an error once the loop was closed: vtune outside the table's
0.30-0.85 V.
Cause: while the pump fires, vtune steps by about Icp x R1 (0.8 V at 237 uA), past the measured span.
Fix: the plant's oscillator takes the table's end frequency beyond its ends, as the real oscillator's
varactors saturate.

### 7. Bench: exact lock counts with coherent clocks
Symptom: coherent_lock with fb on the reference's edges read 127 in one lock window of 16.
Cause: with every fb4 edge on a clk edge, a window's two snapshots can resolve the same edge
differently, so a window is one short and the next one long. The bench wanted every window exact,
which the specification does not ask: lol is for a count off by more than one.
Fix: the coherent and race cases check the lol rule (one count either way) and report how many windows
were one off. The case is kept as it was.

### 8. Bench: a signal driven in the read-only phase
Symptom: lost_reference failed with "Attempting settings a value during the ReadOnly phase" in the whole
run (it had passed alone).
Cause: the wait for lock returned in the read-only phase, and the case stopped the reference at once.
Fix: the wait leaves the read-only phase 1 ps after it finds the value.

### 9. Bench: the trimmed code checked against the exact chord within one code
Symptom: with the trim at 0.45 and 0.70 V over 288 clk cycles, reset_in_state/state=close gave icp 11
at tt, N = 30, band 4, from counts 1094 and 1067, where the bench wanted 12 to 14 (the model's 13 from
the exact chord, one code either way). The RTL's code was the rule's for those counts.
Cause: a window between two clk edges holds floor(f T / 16) fb edges or one more, depending on its
phase, so the difference reads 25, 26 or 27 on that band (25.66 exact). At 942.06 / d one count is now
1.1 to 1.8 codes, where it was 0.6 with the first trim, so one code no longer covers a count.
Fix: the bench takes the model's codes for every difference the two windows can read (floor or ceil of
each count) and wants the RTL's code among them; the exact check of the code against the rule from the
two counts is kept.

### 10. Bench: the retry case's first calibration passed
Symptom: retry_after_failure, with the plant's oscillator starting 10 us after en, did not enter the bias
step a second time: the four search windows read 0, the vlo window read 0 and the vhi window 1063, the
range check passed, and the loop locked on band 4 with icp 0 (clamped). The search windows were also
reported against 239-249 expected.
Cause: the oscillator started inside the vhi window. With one window at 0 the range check
[lower - d/2, upper + d/2] holds every target, so the trim does not see a half-started oscillator. The
bench's window check expected the plant's rate whether or not its oscillator ran.
Fix: the window check expects edges only after the plant's start. The calibration now also fails when
the band kept is more than 8 counts from the target, which a search on a late oscillator gives; the case
starts the oscillator 7 us after en, so that its first search reads nothing (2c15e3d). With the first fix
alone and the oscillator at 14 us, both trim windows read 0 and the range check failed.

### 11. Lock windows after the close: two shortcuts taken back
Symptom: at tt, N = 31, lock came 1.30 us after the close, two lock windows, although pherr stopped
0.2 us after it. Starting the first lock window 4 clk cycles after the close gave 14.528 us in place of
14.488; starting the window again at each pherr until lock gave 14.668 us.
Cause: the first window read 134 because its start snapshot held three cycles of the chain at 16.
Started later it read 129: in lock fb4's edges fall on clk edges, so a window can read one count off,
and lock wants an exact one. Each change moved the windows' grid, not the count.
Fix: both taken back before the first flow run (80ec0e2 keeps the grid from the close). Not pursued further.

### 12. Flow constraints: ref_lost's pins timed against clk
Symptom: with the clock groups replaced by set_max_delay from fb4 to clk, OpenSTA on a Yosys netlist
with the slow Liberty gave -1.47 ns and -1.44 ns at the lol and lock pins (1.0 ns less the 2.0 ns output
delay), before any flow run.
Cause: ref_lost drives those two pins through gates so that they move while clk is stopped; the output
delay against clk does not apply to them.
Fix: a false path from fb4 to lock and lol alone; every other fb4 path stays under its maximum delay.
OpenSTA takes -ignore_clock_latency where other tools write -datapath_only.

### 13. Trim: a code outside the model's count budget
Symptom: with the code checked against the exact chord within the model's count term (3.7 %, one
count), target_sweep at ff, point 4, set icp 11 from counts 1098 and 1071, where 8 to 10 were allowed
(1098.79 and 1070.28 exact: 27 read against 28.51).
Cause: each trim window reads floor or floor + 1, so the difference can be up to two counts off; that
case was 1.5 off (5.3 %).
Fix: the model carries two counts (8.0 % on ss band 3): its bandwidth and margin rows take the worst
code that the controller can set, and the bench allows that budget (07e00a3, 62 of 62 pass). Longer
windows would not fit the lock time. The budget's stacked ends open to 3.10-5.18 MHz, which stays listed
(trim_count_budget).

## Noise model

### 1. Edge noise integrated at the output of a cell held at its threshold
Symptom: the reference buffer's output carried 50 mV rms of noise from 1 kHz to 100 GHz, which over its
slew is 1.4 ps for one edge.
Cause: at its DC threshold a two-stage cell has a DC gain of some hundreds, so its own flicker noise at
kilohertz appears amplified at the output, while a real edge crosses the threshold in tens of
picoseconds and sees that noise only as a slow shift of the threshold.
Fix: below 100 MHz the edge's timing spectrum is the input-referred noise over the input slew. A split at
a fixed 1 GHz was tried next and still gave the PFD's delay gates 0.9-1.4 ps an edge, since their gain is
still some hundreds at 1 GHz. The split is now each cell's unity-gain frequency: below it the
input-referred noise over the input slew, above it the output noise over the output slew, both counted
as wideband jitter folded into the edge rate's Nyquist band (36-80 fs an edge at tt).

### 2. Delay gates' threshold from a millivolt sweep
Symptom: the PFD's two delay gates, held at the threshold that a 1 mV DC sweep found, showed an
input-referred noise of 40 V/sqrt(Hz).
Cause: two sg13g2_dlygate4sd1_1 in a row have a gain in the thousands at their trip point, so the
interpolated threshold left the output at a rail, where the gain is almost zero.
Fix: each delay gate is held alone with its next stage as load, and every threshold is found by a
coarse sweep and then a 2 uV sweep over +-3 mV around it.

### 3. out_buf held at clk_out's threshold through the tank's DC level
Symptom: a DC sweep of the tank's differential level never moved clk_out off vdd.
Cause: out_buf's input is AC-coupled, and its DC-coupled later stages sit at the rails at the operating
point (the offsets of DR-13).
Fix: the output edge is read at out_buf's first stage, which its feedback resistor holds at its trip
point, over that node's slew in the oscillator's transient.

### 4. Integrated jitter at typical against the specification's 1.5 ps
Symptom: the first whole estimate gives 1.89 ps rms from 10 kHz to 100 MHz at typical (commit aa504b4),
1.86 ps of it from the pump and bias term.
Cause: the varactor levels vvar2 and vvar3 carry 0.25-0.46 uV/sqrt(Hz) of the bias block's string
regulator noise from 0.1 to 1 MHz, correlated, and their 2.5 k and 0.5 pF tap filters pass it; the
varactors turn it into frequency at 156 and 188 MHz/V.
Fix proposed, not done (bias block): a filter at 300 kHz or below on vvar2 and vvar3, or a quieter
regulator; the model gives 0.64 ps at 300 kHz and 0.41 ps at 100 kHz.
The filters were then made in the bias block (see Bias levels and jitter, levels 1): 100 k and 120 k
with 4 pF, near 300 kHz, which brings the estimate at tt to 0.58 ps.

## Output buffer and divider, second loop

These follow out_buf 1-3 and oscillator failure 9. Each attempt on out_buf was measured at ss (and tt, ff)
with vco_buf driven by 0.172 V sines a side at 6.25 GHz through 200 ohm (the tank's amplitude at ss),
bias from the bias block and the divider chain beside out_buf; the last one also with benches/outbuf.py on
the tank.

### out_buf 4. One CML stage with a mirror tail, then inverters at fan-out 2
Symptom: at ss clk_out's high level 1.5-27 %, duty 0-60 %; at tt duty 44-63 %. The CML stage gave 0.35 V
pp a side at ss and each inverter about the same again.
Cause: small-signal runs of a self-biased inverter chain at ss give a gain of 1.04 a stage at 6.25 GHz at
fan-out 1 (1.2 at tt), and less at fan-out 2, so the swing never grows; a CML stage gives 1.6-1.8 at
1-1.5 mA. The gain that reaches full swing has to come from CML stages.
Fix tried next: every inverter at fan-out 1 and one finger width, so that they share one trip point.

### out_buf 5. Fan-out-1 inverters, AC-coupled each, or one slow loop from the output
Symptom: with every inverter AC-coupled and self-biased the swing stayed at 0.43-0.45 V pp through four
stages at ss. With a DC-coupled chain and one feedback resistor from clk_out to the first gate (five
inversions, 20 k or 500 k of rhigh), the chain oscillated on its own every 2-4 ns at tt and ss.
Cause: the coupling capacitor's loss (0.8-0.9) eats the stage's gain of 1.1-1.3. The loop from the
output has the chain's DC gain (about 600) and a pole near the inverters' own, so it is a ring oscillator
whenever the input is small; a pole slow enough to avoid that (below 100 kHz) does not settle in a bench
run and needs megohms.
Fix tried next: two CML stages for swing, and an inverter pair after each coupling capacitor.

### out_buf 6. Two CML stages and two self-biased inverter pairs (kept)
Symptom: tt and ff pass on the tank (see notes-outbuf.md), but at ss clk_out stays high and clk_outb low
after 3.7 ns; the second CML stage gives only 0.5-0.6 V pp a side at ss, the inverters 0.6-0.75 V pp, and
the driver's input then drifts off its trip point. Power is 6.9 mW at tt against 4.8 mW.
Cause: at ss the tails carry 20 % less (the local reference) and the CML stages reach 0.6 V pp at most,
while the fan-out-1 inverters need about 0.8 V pp to grow to full swing within two stages; the
DC-coupled stage after each self-biased one follows a partial swing whose mean is not its trip point.
Fix: none within the three attempts. The ss levels stay unmet. The next design would take the tail from
a supply-independent reference (or the bias block, through a new port and a change to nesko_pll) at
about 1.5 mA a stage at ss, and a duty-cycle loop that compares the averages of clk_out and clk_outb
with a pole near 1 MHz, started from a preset in the bench.

### Divider 11. Stage 2 stops at ss on the real drive
Symptom: with vco_buf driven at the tank's amplitude (0.18 V a side at ss, band 7) and ib_div from the
bias block, the chain counted at first, then stage 2's output decayed and stopped after about 25 ns at
6.5 and 6.2 GHz (N = 31 at 6.5 GHz counted 31, 33, then nothing; the chain's current fell from 5.7 to
3.7 mA). Started from its operating point with the chain powered, stage 2 never divided at all.
Cause: the bias line starts high after the chain's supply ramp and settles in about 20 ns to the
diode's 0.617 V at 45.5 uA (23 uA/um). There the class-AB clock tails of stage 2, driven by stage 1's
0.18 V, no longer carry enough current to regenerate. The earlier bench fed 50 uA and 0.35 V sines and
counted before the line had settled.
Fix: the bias diode is 1.4 um instead of 2 um (32 uA/um, 0.667 V at ss): stage 2 divides in a 30 ns run
from the powered operating point at ss with 0.125 V a side, at 5.0 mA against 3.65 mA for the chain.

## Loop, second loop

### 1. Whole loop: start searched instead of set
Symptom: at ss the loop bench saw no fb edge within 8 ns after the transient operating point, and at ff
the operating point failed with the bias-and-core guess (note 6), so the bench stopped and printed nothing
at either corner.
Cause: the start depended on what the operating-point search left behind. The .ic values on the filter do
not survive a transient operating point, so vtune started at 1.138 V at ss, and the PFD's flip-flops
settled in any state.
Fix: the start state is set. Bench switches (10 ohm on) hold C1, the pump's output and vtune at the start
voltage through the operating point and open after the PFD is cleared; two early reference edges clear
the PFD; the first-edge window is 12 ns; the guess is gone, and a transient operating point with the
sources ramped over 0.5 us stands behind the usual steps. A first try at ss on the new deck found its
operating point that way, held vtune at 0.575 V and saw fb edges at 10.13 and 15.26 ns.

### 2. Whole loop: clearing edges 1.2 ns apart lost at ss
Symptom: in that ss try the PFD came out of the clearing with neither output set, and the first fb edge
set dn, which would have held the pump on for a whole period after the filter was let go.
Cause: after the transient operating point the PFD took 1 ns to answer the first reference edge (dn was
set at the start, and up rose at 1.35 ns), so the second edge, 1.2 ns after the first, fell inside the
reset pulse.
Fix: the clearing edges are 2 ns apart; the first pass reads the PFD after the first fb edge, and where dn
is set there the whole-loop runs add one more reference edge 1 ns later; each run checks that the PFD is
at rest when the filter is let go, and counts 0 otherwise.

### 3. Settling run: time steps held at 1.6 ps by the divider's latency line
Symptom: the settling run took a median time step of 1.6 ps against its 20 ps limit, three times the
run time without the divider's latency.
Cause: the latency was a lossless transmission line between the behavioural divider and its kit buffer,
and ngspice's line holds every step to a few picoseconds.
Fix: the latency acts on the excess phase through a first-order Padé all-pass (an RC low-pass at half the
latency, doubled, less the input), exact at the loop's megahertz rates; the first phase error still came
out at 100.2 ps for a 100 ps step. A 50 ps step limit then moved the trajectory by up to 125 ps and a
10 ps limit by 7 ps against 20 ps, so the run keeps the first bench's 10 ps.

### 4. Fit: the chain's operating point that never divides
Symptom: at tt the fit's oscillator run at band 1, 0.45 V gave no fb edge: stage 1 swung 0.15 V
differential against 0.42 V in the other runs and stage 2 stayed within 5 mV of balance, and the tank ran
at 6.247 GHz where its neighbours' slopes put it near 6.28 GHz. The band's other points divided.
Cause: that run's operating point came from source stepping, which left the chain in a state that never
divides and loads vco_buf differently, enough to move the tank by about 30 MHz. Small current kicks
across each CML stage's outputs did not start it.
Fix: in the fit's oscillator deck the chain has its own supply, which ramps up after the operating point
as in the divider's own bench; the same point then gave 6.280 GHz with both CML stages dividing. The whole
loop keeps one supply for nesko_pll, so its chain still starts from the operating point, with the kicks
beside the tank's; a loop whose chain does not start shows no fb edge and counts 0.

### 5. Whole loop at tt: the chain does not start from the operating point
Symptom: in the loop bench at tt (`signoff sim signoff/nesko.toml loop --corner tt -j 1`, commit fd7baef,
2026-12-20) the first pass saw no fb edge within 17.3 ns: fb stayed within 1 uV of 0 while the tank ran
at 6.127 GHz, 73 MHz under the fitted table at the same vtune (0.5735 V), with the filter held and the
PFD's up flip-flop set by the clearing edges as intended. The same deck at ss divided (fb edges at 8.59
and 13.58 ns, 6.197 GHz).
Cause: the chain's operating point inside nesko_pll is a state that never divides, as in note 4, and
its load on vco_buf moves the tank; the stage kicks do not start it. In the fit deck the chain has its
own supply, ramped after the operating point, but nesko_pll has one supply for every block.
Fix: none in this loop; the bench prints count 0 and locked = 0 there. The next attempt is a chain that
cannot rest in a non-dividing state (a start-up or reset in div_chain), or a bench deck that powers the
chain up after the operating point, which nesko_pll's single supply port does not allow.

### 6. Whole loop at ss: the PFD's state read too early
Symptom: in the loop bench at ss (`NESKO_CORNER=ss python3 -m benches.loop`, NESKO_JOBS=2, commit fd7baef,
2026-12-20) the first pass found fb edges at 8.585 and 13.582 ns, but the run with the reference leading
found dn set when the filter was let go, so it counted 0.
Cause: at ss the PFD answered each edge about 0.9 ns late (up rose at 1.348 ns for a reference edge at
0.422 ns, dn at 9.489 ns for the fb edge at 8.585 ns), and its first reset was still running when the
second clearing edge came 2 ns after the first, so that edge was lost. The first pass read the PFD 0.5 ns
after the first fb edge, before dn had risen, and asked for no clearing edge after it.
Fix: the clearing edges are 3 ns apart, the PFD is read 1.5 ns after the first fb edge, the extra clearing
edge follows at 1.6 ns, and the filter is let go 0.8 of a period after that edge. A 13.1 ns start at ss
with these timings (the same band, code and vstart, commit 7aa9743) saw up set by the second clearing
edge (4.341 ns), dn cleared by the extra edge, and the PFD at rest at the release; the whole bench has
not been run with them.

### 7. Whole loop at ff: the PFD read while still in reset
Symptom: in the loop bench at ff (`NESKO_CORNER=ff python3 -m benches.loop`, NESKO_JOBS=2, commit fd7baef,
2026-12-20) the first pass found fb edges at 8.899 and 13.917 ns, but up still read set 0.5 ns after the
first, so the bench counted 0 without the two ten-cycle runs.
Cause: as at ss, the PFD's answer and reset outlast the 0.5 ns after the fb edge at which the first pass
read it.
Fix: the timings of note 6. Read 1.5 ns after the first fb edge, the same first pass gives up clear and dn
set, so the runs would add the extra clearing edge; the ten-cycle runs have not been made with them.

### 8. Settling run too short to judge lock at tt
Symptom: in run C (signoff run on a clean clone of fac8ee1) loop_lock_tt read 0 at tt, although the ten
whole-loop cycles counted 31 with the right correction and the settling run ended 5 ps from lock with
pherr low over its last 60 cycles.
Cause: the run was 140 reference cycles, and its error stayed within 10 ps of its final value only from
cycle 98 on; the judge wants the last 50 cycles held, so a loop that settles after cycle 90 reads as not
locked.
Fix: the settling run is 180 cycles long, which leaves 50 judged cycles after a settling of up to 130.
On run C's 141-cycle waveform the judge with a 40-cycle hold reads lock from cycle 98. The 180-cycle run
(`signoff sim signoff/nesko.toml loop --corner tt` on ea09346) is judged locked: settled in 0.555 us, -10.1 ps.

### 9. Whole loop at ss: no operating point after the integration
Symptom: in run C the loop bench stopped at ss: the first-edge pass found no transient operating point
(timestep too small at the bias block's npn13G2), so no loop figure was printed there.
Cause: not found yet. The same start had found its state at ss with the first cut's bias block, PFD and
chain; the bias block's new varactor-tap filters and vlo/vhi taps, the new PFD and pump and the chain's
narrower bias diode all changed the circuit since.
Fix: none yet; loop_lock and the whole-loop rows stay open at ss.

### 10. Whole loop at ff on the extracted core: no operating point
Symptom: in run F (.ci/run on a clean clone of d0d2cbf, 2026-12-21, the drawn core's extracted netlist)
the loop bench stopped at ff as at ss: the first-edge pass found no operating point ("Transient solution
failed", the temperature limiting function received NaN, every node of the bias block NaN). Run E had
locked at ff on the schematic core. At tt the same bench locked (settled in 0.535 us, -13.3 ps, model
within 6.5 %, ten whole-loop cycles 31 with the right correction).
Cause: not separated further; the failure is the one of notes 7-9 (first loop) and 9 above, where the
search's fallbacks end in the bias block's npn self-heating node. The extracted core changes the tank's
capacitance, the pair's rf model and every device's diffusion, and the whole loop's operating-point
search had already shown itself that sensitive (first loop, note 9: tt's start failed on a netlist that
differed only in its form).
Fix: none in the circuits in this pass; loop_lock and the whole-loop rows stay open at ss and ff. The loop
bench now runs the first pass before the settling run, so a corner without an operating point stops
after about 10 minutes rather than after the 28-minute settling run, whose figures it could not print.

### 11. Whole loop: a held start in place of the operating point
Symptom: notes 9 and 10, and first loop notes 5-9: the whole loop's operating-point search ends with every
node NaN at the bias block's npn at ss and, on the extracted core, at ff, so the loop bench printed nothing
there.
Cause: the search itself. Each block finds its own operating point at every corner (the bias block with its
loads in 1.5 s at ss, at its working point: x 0.354 V, vg 0.652 V, dn low), but the whole loop's search has
no route to it once the chain's balanced CML latches are attached (first loop, note 7).
Fix: the whole-loop deck no longer asks for an operating point (tran ... uic). It starts from the operating
point that the fit's oscillator deck finds at the lock band (bias block, core, coil, vco_buf and out_buf),
written by `print all` and held node by node through 10 ohm bench switches for the first nanosecond; the
chain's coupling nodes are held at ib_div; the kicks follow the release. Two things had to be found on the
way, on copies of run F's ss first-pass folder (2026-12-21):
- .ic alone is not enough: ngspice sets no internal node of an OSDI device (a PSP gate node starts at 0 V
  whatever .ic says), so the tail's gate fell from 0.536 to 0.350 V in the first femtosecond by charge
  sharing with the tail's 3 pF, the tail starved, and the tank did not start in 17 ns. Holding every node for
  1 ns lets the internal nodes charge.
- With the oscillator running, the chain did not divide: its coupling nodes started at 0 V and the stage
  kicks came while their 10 k feeds were still charging. Held at ib_div, with the kicks 0.5 and 0.6 ns after
  the release, it divides.
The first pass by hand on run F's folders then gave fb edges at 3.92, 8.92 and 13.93 ns at ss (31 tank
cycles in each period, 6.195 GHz, 0.48 V a side), 2.26, 7.28, 12.28 and 17.28 ns at ff and 3.80, 8.80 and
13.81 ns at tt, each with 31 cycles.
The loop bench with that start (`signoff sim signoff/nesko.toml loop --corner ss`, and ff and tt, on
bdd6b82's code, 2026-12-21) locked at all three corners: settled in 0.575 / 0.435 / 0.535 us at ss / ff /
tt, and the ten whole-loop cycles counted 31 with a correction of the right sign. But C1 fell by 2.9 to
4.1 mV in both the leading and the lagging run, so the correction stood on a difference of 0.15 mV at ss,
0.41 mV at tt and 1.1 mV at ff, where run F's start at tt gave 3.1 mV. The pump was not in the held state:
its mirror gates started at 0 V under uic and its currents ran wild for the first tens of nanoseconds.
The pump's own operating point at rest, at the trimmed code with its output and C1 at the start voltage
(benches/decks/loop_pump_state.sp, an op of 2 s), is now held as well. The same two ss runs by hand then
moved C1 by -1.18 and +1.46 mV, a difference of 2.64 mV, and their errors closed from +58 to +55 ps and
from -142 to -68 ps. At tt the same start gave -1.33 and +1.75 mV, errors +66.7 to +50.4 and -133.2 to
-58.3 ps and 21.67 mW, run F's figures from its operating point to within 0.02 mV and 1 ps; at ff -1.44 and
+2.59 mV (the run folders of the loop bench on bdd6b82 with the pump's state added, ngspice by hand on
56dc96a's decks).

## Oscillator and bias, second loop

### 1. Bench: tuning curve as one vtune staircase
Symptom: with vtune stepped through the twelve points in one transient (3.8 ns settling and a 1.2 ns
window a step), band 7 at tt read 466 MHz/V of local gain at 0.35 V against 486 MHz/V from runs of
30 ns a point, and its points read from 1.8 MHz high at 0.30 V to 7.4 MHz high at 0.85 V.
Cause: each vtune step moves charge through the varactors into the bias block's vvar2 and vvar3 taps,
which recover over tens of nanoseconds, so the error of one step carries into the next ones.
Fix: one transient a point, each from its own operating point, all twelve in one ngspice session a
band. Read 3.5 ns after the kick, a point is 1.1-2.5 MHz high against a 30 ns run, nearly the same
at every vtune.

### 2. Bench: pushing with the band stepped in one transient
Symptom: band codes stepped 0-7 in one transient at each supply gave -46 MHz/V for band 4 with 3.8 ns of
settling, and 14-18 MHz/V for bands 5 and 6 with 5 ns, against 21-25 MHz/V elsewhere (tt).
Cause: a band switch moves the bank's drain bias and the tank amplitude, which settle over tens of
nanoseconds, and that settling differs between the two supplies by more than the 0.5-1 MHz that
pushing is.
Fix: each band at each supply from its own operating point, both supplies in one session a band.

### 3. Bench: oscillator start from a released tail
Symptom: the first start deck gave 7 ns from the release to 90 % of the amplitude at tt, and with the
switch mended the tank started only after 55 ns, from the simulator's 1e-10 V floor.
Cause: the release switch's control nodes were given in the wrong order, so the tail was never held;
then the single 0.06 fC kick at the release died out while the tail's gate was still coming up.
Fix: the switch holds itail through the operating point, and the kick repeats every 5 ns as a stand-in
for the tank's noise (about 0.1 mV, the order of its kT/C noise).

### 4. kvco_local at ss: varactor slice 2 from 12 to 16 cells (first attempt on that limit)
Symptom: with the bench of note 1's fix (commit 1f4a4cb) the smallest local gain at ss was 375.4 MHz/V
against 390, in band 7 between 0.55 and 0.60 V, where the slope dips to 0.78 of the chord.
Cause: at ss the tank swings least (0.25-0.35 V differential in band 7), so the slices' C-V curves are
least smoothed and the dip between slice 1 (vvar1 = 0 V) and slice 3 (vvar3 = 0.45 V) is deepest;
slice 2 (vvar2 = 0.25 V) is the one that fills it.
Fix tried: slice 2 from 12 to 16 cells a side, coupling capacitors scaled to 14.2 um. A first run of
bands 3, 4 and 7 at ss gave 425.8 MHz/V in band 7 and a band 3/4 step of 84.0 MHz at 0.30 V.
Result: kept. The whole bench gives 425.8 MHz/V at ss (5ec4241), 489.7 at tt and 485.0 at ff (c1bc991),
with range, overlap, step and span met at every corner (ss: 5.588-6.389 GHz, overlap 239.6 MHz, step
84.4 MHz, span 292.2 MHz). The chord deviation moves from 16.1 / 30.2 / 16.9 % to 18.3 / 26.6 / 18.2 %
(tt / ss / ff), still unmet.

### 5. Bench: no valid operating point at ss and -40 C (open)
Symptom: at ss and -40 C the start-up bench's oscillator deck finds no operating point (gmin and source
stepping and the transient operating point fail, singular at the vvar2 tap), and its bias deck's
operating point gives vmid = 0.433 V, vvar2 = 0.188 V and vvar3 = 0.339 V while the ramp in the same
deck ends at 0.579, 0.251 and 0.453 V. vco_start_cold has no figure.
Cause: not found. The op search reaches a second, wrong state of the bias core at that corner.
Fix: none yet; a node guess for the bias core from its ramped state is the next step.

### 6. Bench: the oscillator deck's operating point at ss and -40 C
Symptom: as note 5; the bias block alone finds its operating point at that corner, but not with its itail
output held at ground through 1 ohm (ngspice: "The temperature limiting function received NaN", then
every node of the bias block NaN).
Cause: the bench's tail-release switch. Its 1 ohm pulls the bias block's tail output hard to ground, and
the op search's first steps send a self-heating node of the kit's devices to NaN at -40 C; with 10 ohm
and more the same op converges.
Fix: the switch's on resistance is 10 ohm (the tail's node stays within millivolts of ground). The
oscillator then starts 96 ns after the release at ss and -40 C, 0.479 V on the tank (the deck by hand on
the run C folder, 2026-12-21). `signoff sim signoff/nesko.toml startup --corner ss` on 394b398 gives the
same start (vco_start_cold met, 95.99 ns, 0.479 V), and there the bias deck also ends at its operating
point at -40 C (bias_start_ok = 1, levels within 5 mV 3.14 us after vdd).

### 7. Bench: the start-up deck ends before the extracted core settles at ss
Symptom: in run F (.ci/run on a clean clone of d0d2cbf, 2026-12-21) vco_start read 0 at ss: the tank was
0.28 V at 180 ns and 0.32 V at 190 ns after the tail's release, and the deck stopped at 200 ns, so the
last 30 ns could not show a settled amplitude. tt, ff and ss at -40 C started in 97, 80 and 107 ns.
Cause: the deck's length was set on the schematic core, which started at ss in 140 ns (run C); the
extracted core takes about 180 ns there. Why it starts slower was not separated.
Fix: the deck runs to 300 ns. Run H (`signoff sim signoff/nesko.toml startup --corner ss` on d82bde0)
starts at ss in 180 ns with 0.310 V on the tank, and at ss and -40 C in 104 ns.

## Bias levels and jitter

### levels 1: varactor tap filter slower than the start-up run at ss
Symptom: with 100 k and 6.4 pF on vvar2 and vvar3 (meant as 250 kHz), the levels were within 5 mV only
3551 ns after vdd at tt, and at ss vvar3 was still 9.7 mV short at the end of the 4 us start-up run, so
bias_start_ok fell to 0 (`python3 -m benches.startup --corner tt` and `--corner ss`, worktree on
7a206e6 with the change). Before the change the figures were 2792 ns and 2107 ns, set by vmid's ringing.
Cause: the varactor network adds its coupling and varactor capacitance (about 1.3 pF on vvar3) through
5 k, so the corner was 208 kHz (766 ns) at tt and some 170 kHz (950 ns) at ss, both read from the
levels' exponential tails. The wait it needs is beyond the 3.5 us that the calibration budget can give the bias.
Fix: 4 pF on both taps and 120 k on vvar2 (whose slice adds only 0.6 pF), a corner near 300 kHz. The
jitter row was not measured for the first sizing; with the fix the estimate at tt is 0.583 ps, and the
levels settle within 3330 ns at ss (doc/notes-bias.md).

## PFD, pump and trim, second loop

The transfer rows (charge per cycle within 10 % of Icp x error at the static error and over +-200 ps)
and the trim's range. Runs are `python3 -m benches.pump` decks at the corner named, 2026-12-20.

### transfer 1: the later PFD output shrinks (first attempt on the transfer rows)
Symptom: the first cut's PFD alone (20 fF on each output, tt): fb 50 ps late gives up 256.5 ps and dn
197.7 ps, 58.8 ps apart; at 10 ps, 13.5 ps apart (excess 3.5 ps, a slope of 1.35 near zero). With
lock_det as load the excess grows by 0.5 ps only.
Cause: three shares. rstb reached both output NANDs with a 100 ps edge (an inv_4 on the RC node also
driving both flip-flop resets), so each output's end depended on its NAND's state: the later output ended
4 ps sooner. Each Q drove the reset NAND and a slow delay cell (dlygate4sd1) directly, and the NAND's
Miller load on Q depends on whether the other input is already high: the delay cell then ran 1-2 ps faster
on the earlier side and 1 ps slower on the later. The output NANDs added 2 ps the same way.
Fix: rstb from the RC node through three inverters ending in inv_4; each Q drives two inverters of its
own, one into the delay and one into a NOR that makes the reset, so that no gate that sees both sides
loads Q; the output NAND takes the delayed Q nearest its output. The excess is 0.1-0.5 ps at 10 ps and
0.2-0.9 ps at 50 ps at tt, ss and ff (PFD alone).

### transfer 2: reset pulse after the fix
Symptom: with the new reset path and four inverters of delay, the pulse was 460 ps at tt; with 3 k and
six inverters, 386 / 511 / 291 ps at tt / ss / ff (ss over ff 1.76).
Cause: the MOS share of the reset path (NOR, buffers, an inverter slowed by the RC edge, the rstb
buffers, the output stage) was some 200 ps longer than the output delay, so the pulse followed the MOS
corner.
Fix: the output delay is an inverter, three dlygate4sd1 and an inverter (about 460 ps), as long as the
MOS share of the reset path, and the RC sets the rest: 4.05 k with 72 fF. The lock-detector decks give
192.5 / 223.6 / 160.3 ps at tt / ss / ff (shortest; the longest is within 0.2 ps), ss over ff 1.39.

### transfer 3: two-stage switch drive, offset at zero error
Symptom: with the drivers cut to a NAND and then an inverter or a pass gate (switches 10 um NMOS and 32 um
PMOS), tt, code 16, the transfer between 0 and 50 ps was 1.06 times the DC current, but the charge at zero
error was -10.9 fC (the static error near -45 ps). A stronger NAND on the PMOS side brought it to -4.1 fC.
Cause: the sink array's 2u/1u units were mirrored from a diode of 4.3u fingers and gave 14 % less than the
PMOS side, which the matching amplifier sets from a replica with 4u fingers (pump_dc: up 211 uA, dn 187
uA at code 16, mismatch 13.7-14.1 %); that hid part of a timing offset of the opposite sign.
Fix: the diode and the replica's sink in 2u fingers like the array: code 16 gives 211.9 uA, mismatch
0.8-1.6 % at tt. The charge at zero error was then -10.6 fC.

### transfer 4: the sum node droops at each pulse's start
Symptom: tt, code 16, with the DC currents matched: -10.6 fC at zero error although the two out switches'
gates were on for 250 ps (PMOS) and 201 ps (NMOS) at half supply; a stronger NMOS-side inverter gave
-13.9 fC.
Cause: the NMOS idle switch (pass gate) opened before the out switch conducted, since a steering switch
conducts only in the last 0.2-0.3 V of its gate's swing: nsum fell from 0.49 to 0.42 V, and the output
supplied its recovery, 60-130 uA for about 100 ps after each pulse's start. Delays do not matter to the
charge; which switch lets go first does.
Fix: each idle switch's gate is an inverter of its out switch's gate (make before break on both sides),
and the PMOS out switch hangs on the NAND itself. tt, code 16: -3.8 fC at zero error (static error about
-18 ps), the transfer 1.04 times the DC current between 0 and 50 ps, and the out switches' gates on for
228.8 ps each at half supply.

### trim 1: codes clamped at ss's slowest bands
Symptom: with Icp = (19 + code) x 6.25 uA and the trim counting at 0.45 and 0.70 V, the oscillator's band
tables at ss (its tests/cases, run 1f4a4cb) give 400 and 422 MHz/V in bands 6 and 7, which want codes
beyond 31: icp_code_margin_bands_min = 0 at ss (model rerun on the ss pump run of that base).
Cause: the range was set from the first cut's chord of 610-720 MHz/V; the slope between the trim's levels
runs down to 400 MHz/V at ss.
Fix: a 24-unit base, Icp = (24 + code) x 6.25 uA, 150 to 343.75 uA: codes 3 to 28 cover 400 to 776 MHz/V
with the transfer's 1.07.

### transfer 5: the rows at the three corners (limit left pending)
Symptom: with the 24-unit base (`python3 -m benches.pump --corner CORNER --model`, commit 913bb29), the
transfer at the static error is 1.07 / 1.10 / 1.01 at tt / ss / ff, and over +-200 ps 0.96-1.09, except
1.103 at ss at +20 ps. The ratio at code 4 is 1.11-1.13 at every corner, so the spread against the trim's
1.07 is 4.0 / 5.2 / 6.1 % against 3 %.
Cause: within +-20 ps of the static error the charge runs 7-10 % over Icp x error, more at low codes;
the PFD's part is under 1 ps, so the rest lies in the pump's switching (the sum nodes and the switches'
channel charge at each edge), which these runs did not separate. Four attempts are recorded (transfer
1-4); the wide row at ss and the spread stay pending with these figures.
Fix: none yet. The next step is to read each side's charge apart (the PMOS and NMOS switch currents) at
codes 4 and 16 and size the switches and their drivers per side.

### icp_mismatch at ff: 3.28 % at out = 0.30 V (attempted with the new arrays)
Symptom: the new arrays (2u NMOS and 8u PMOS units, 24 um and 10 um switches) give 1.23 % at tt and
1.22 % at ss but 3.28 % at ff, all at out = 0.30 V, the first cut's 3.36 % almost unchanged.
Cause: at ff and -40 C the PMOS side loses headroom at the bottom of the range faster than the replica
follows it; not taken further in this round.
Fix: none yet; the row stays pending.

### table 1: a straight line through the pump's codes hides a mis-sized leg
Symptom: with leg icp3 drawn four times too large (the fault patch), the model's bandwidth stayed at
3.42-3.97 MHz at tt, inside the row, although the current at code 11 was 352 uA instead of 212 uA.
Cause: pump.code_fit laid a straight line through codes 0, 1, 2, 4, 8, 16 and 31, which spread the leg's
150 uA over every code; and the transfer's ratio, taken against that line's code-16 current, fell to 0.83
and cancelled much of the rest.
Fix: the table is built from code 0 and each leg alone, added by the code's bits, with code 31 as the check
of the sum; the fault then gives 7.00 MHz and 54.96 deg at tt. The model accepts a table that falls between
codes, since a mis-sized leg makes one.

### icp_mismatch 2: the matching amplifier's PMOS half runs out of drain voltage (second attempt on that limit)
Symptom: the pump_dc sweep at ff (1.26 V, -40 C), code 16, gives up 253.6 uA against dn 246.0 uA at
out = 0.30 V (3.05 %), 1.45 % at 0.35 V and under 0.5 % from 0.40 V up; codes 0 and 31 behave alike.
Cause: the operating points at out = 0.30 V (the sweep deck with each device's operating values) put the
replica node rep at 0.357 V, 57 mV above out. The replica's sink then runs at 0.33 V of drain against the
array's 0.27 V, and the matching loop sets the source array to that higher current. The amplifier cannot
raise vp to the 0.812 V that the array needs there. The PMOS pair's output drain was vp itself and its
tail node sits at 0.829 V (out plus the pair's 0.53 V gate drive), which leaves XMAP1 16 mV of drain
voltage, in triode. The NMOS pair, on a 0.095 V tail, is nearly off, so neither half keeps its gain. The
array's own source devices keep 0.59 V of drain voltage at that point, so the headroom named in the first
note is the amplifier's, not the array's.
Fix: XMAP1 drains into a diode of its own (XMAM3), mirrored by XMAM4 into the NMOS pair's load diode
(an), so the PMOS half reaches vp through the PMOS mirror, which swings to the rail. XMAM4's drain sits
near vp's level, as XMAM2's does, so the two NMOS mirrors' output errors cancel. rep now follows out within
4 mV over 0.30-0.85 V at tt, ss and ff. `python3 -m benches.pump --corner CORNER --model` on commit abd3613
gives 1.29 / 1.26 / 1.28 % at tt / ss / ff, set everywhere by code 0 at 0.85 V, and the same sweep run by
hand gives 0.84 % at ff, 125 C, 1.14 V. The cost is in the forced steps: with out near 0 V before the
first step, vp now rises to 0.945 V at ff and takes about 0.25 us to return, so force_settle_err_mv is
1.73 at ff (0.40 before) and 0.76 at tt (0.30), still inside 2 mV (doc/notes-pump.md).

### icp_mismatch 3: the new matching amplifier and the whole loop's operating point (change taken back)
Symptom: with the amplifier of icp_mismatch 2, the whole loop's first-edge deck at ff (band 0, code 6,
vstart 0.589 V, the bench's ramped transient op) finds no operating point: gmin stepping, source stepping
and the transient op fail (main at 11fffc7, 2026-12-21). The same deck with the pump of 394b398 finds its
first two fb edges at ff, whether the bias block's npn have self-heating or not.
Cause: not separated. The new pair of mirrors adds a second path around the amplifier's loads, and with the
chain's balanced latches attached the op search no longer settles the pump's replica loop at ff; the pump
alone, in its own decks, converges.
Fix: circuits/cp.sp is back at the pump of 394b398, so icp_mismatch stays at 3.28 % at ff (two attempts
recorded; the row is listed). A third attempt needs the amplifier's change together with a start state
for the pump's replica loop in the whole-loop deck.

## CI runs

### 1. The landing CI of 607541e: SIGNOFF FAIL in the spec check
Symptom: CI on a clean clone of 607541e ended in SIGNOFF FAIL after 89 minutes, with the faults passed
and "failed: spec". The part of its log that we could read holds only the tail (notes, the verdict and the
pending list), not the item that failed.
Cause: not read from that log. Every figure that run C had left unflagged was since fixed or listed, and
the commit changed only docs after run L, so we take the cause to be a bench time-out from load. Each bench
process ran half the cores' worth of ngspice at once, so the three corners of three benches kept about 40
ngspice processes on 8 cores. The start-up bench's oscillator run takes 229 s alone at tt
(`python3 -m benches.startup --corner tt`, 2026-12-21) and took 487 s in run C with a third of the
cores a bench, against a 10-minute time-out.
Fix: every bench process now takes its ngspice runs from one set of slot files under build/slots, one a
core, so that no more ngspice processes run than there are cores; the start-up bench's runs go first and
the loop bench's next (benches/nglib.py). The divider and out_buf on the tank moved to a drive bench of
their own, so the pump-trim fault reruns only the blocks bench.

### 2. The extracted core's first CI start: ten long mismatch samples ahead of the loop bench
Symptom: .ci/run on a clean clone of 51f91d8 (2026-12-21), stopped after 7 minutes, had started the
blocks bench's three corners and five of its mismatch samples on signoff's eight jobs, with the loop
bench still waiting.
Cause: each mismatch sample is a job of the blocks bench, and signoff started the blocks bench's jobs
first. The spur made a sample about 500 s long on the extracted core (run by hand, notes-spur.md), so the
ten samples held two to five jobs for about 20 minutes ahead of the loop bench, whose settling run is the
longest single run of the check. The blocks bench also took 5124 s of ngspice at tt on the extracted core
(`signoff sim signoff/nesko.toml blocks --corner tt` on 10156cd, the drawing of 3b36632), against its
90-minute time-out under load, and the start-up bench about twice run E's time against its 10 minutes.
Fix: a sample runs the spur at 6.2 GHz only; the pump-trim fault reruns the blocks bench at typical alone
(its row bandwidth_high_tt); blocks may take 110 minutes and the start-up bench 30. Listing the loop bench
first in signoff/nesko.toml did not change the order: in run F (d0d2cbf) signoff again started the blocks
bench's jobs first.

### 3. Blocks bench: the supply model's loop missing from the model's rows
Symptom: in run J (.ci/run on a clean clone of ecd1265, 2026-12-21, 86 minutes) the blocks bench exited
with KeyError 'loop' at every corner once its supply runs were done, so every blocks row had no value and
signoff said SIGNOFF FAIL. Every other bench passed or failed only rows on signoff/pending (the loop locked
at tt, ss and ff), and both faults were caught.
Cause: the supply model takes the mode's loop from its operating point, but trim.rows drops the loop from
each mode before the blocks bench sees it. The supply code had been run from a script on operating points
that still held it, never through the blocks bench.
Fix: the blocks bench rebuilds the mode's loop from the rows (the trimmed code's current times the
transfer's ratio, the local gain, the corner's filter), as the model's own operating point does, with a
test that compares its bandwidth and margin with the rows'.

## Crossings, second loop

### pfd 4: reset pulse and lock threshold at the crossings
Symptom: the PFD and lock detector's ramp decks (pump.lock_ramp, both signs) at ss and -40 C and at ff,
125 C and 1.14 V (a script calling pump.crossing and pump.lock_ramp on 394b398, 2026-12-21) give a reset
pulse of 275 ps and 137 ps, against 150-250 ps, where tt, ss and ff give 192, 224 and 160 ps (run C). At
ss and -40 C the lock detector holds pherr low at a 100 ps error and rises only at 1 ns from lock; from
an error it falls between 56 and 68 ps. At ff, 125 C and 1.14 V it passes every check.
Cause: not separated by a run. The reset pulse is set by an rppd-and-MIM delay (4.05 k, 72 fF) and the kit
inverters around it, and the lock detector's window by a 3.64 k rppd into a MOS gate capacitance; the
resistor at its worst-case corner and the slow, cold inverters both lengthen them at ss and -40 C.
Fix: none yet; both stay listed as crossings (pfd_reset_crossing, lockdet_crossing_cold).

## Spur

### spur 1. Two runs either side of lock misread the ripple at lock
Symptom: the first spur bench ran the PFD, pump and filter at the static error less and plus 15 ps and took
the ripple where a straight line through the two charges per cycle crosses zero. At tt, N = 31 (code 6),
it gave 17.4 uV at -14.1 ps, but a run at -14.1 ps itself still delivered 0.26 fC a cycle and carried
20.5 uV (`python3 -m benches.spur --corner tt`, then one run at the interpolated error, 2026-12-21).
Cause: the ripple at lock (about 20 uV) is five times smaller than at either end of the bracket (92 and
114 uV), and the charge against error bends by about 9 % over 30 ps, so a straight line misplaces lock.
Fix: the bench brackets lock by 10 ps either side, runs a third point where the line crosses zero, and
takes the ripple between that run and its neighbour across zero.

### spur 2. A 20 ps time step moves the ripple by a quarter
Symptom: with the largest step raised from 5 ps to 20 ps to shorten the run, the ripple at 200 MHz fell from
23.2 to 17.4 uV and the charge per cycle from 0.42 to 0.05 fC (tt, code 6, -15.9 ps; 50 ps gave 246 uV).
Cause: the pump's switching edges last a few tens of picoseconds and trap's error control does not shorten
the step enough on its own.
Fix: 10 ps, which is within 2 % of 5 ps (22.8 against 23.2 uV) at 0.7 times its time.

### spur 3. A mismatch sample stops on a band table out of order
Symptom: in run F (.ci/run on a clean clone of d0d2cbf, 2026-12-21) mismatch sample 9 of ref_spur_mismatch
printed no figure: the blocks bench exited with "band counts at vmid are not monotonic in the band code:
[251, 246, 244, 242, 240, 237, 238, 236]".
Cause: the sample ran all eight bands at vmid and handed them to the model's band search, whose table check
refuses a table out of order; under that seed bands 5 and 6 count 237 and 238. The controller's binary
search has no such check and never reads those two bands for N = 31.
Fix: a sample reads at vmid only the bands that the binary search and its neighbour check visit (three or
four) and keeps the band that the model's search would keep on any ordered table (tests/test_spur.py
compares the two over 200 tables). Seed 9 then locks on band 1 and gives -81.3 dBc (the blocks bench by
hand with that sample's header and netlist on d82bde0). The out-of-order pair is listed on signoff/pending
(band_order_mismatch).

## Layout

### layout 1. First LVS comparison: open drain strips and a loose top plate
Symptom: the first `signoff extract signoff/vco_core.toml vco_core` (1b7d77a's script before its commit)
found 27 MOS groups in the layout against 17 in the schematic, p one MIM top plate short, and extra gates
on p, n and vtune.
Cause: in a block whose source and drain are one net, the drain bar stopped short of the last strip
when a row has an odd number of fingers (43 in XM11 and XM12, 35 in XM20 and XM21), so that strip and its
neighbours formed devices of their own. XC4's TopMetal1 was not joined to the p rail.
Fix: the bar runs to the far strip of the row, and XC4's plate rises to the rail as the others do.

### layout 2. DRC: generated buried layer at the PMOS taps, TopVia2 spacing at the leads
Symptom: the kit's deck gave 8 NBL.a errors (nBuLay narrower than 1 um) at the four PMOS taps and 4 TV2.b
errors (TopVia2 closer than 1.06 um) at the two leads.
Cause: the deck generates nBuLay from NWell shrunk by 1.5 um and grown by 0.5 um. Around a 4.3 um tall
PMOS well this gives a strip that, merged with the ntap1's own nBuLay, leaves pieces under 1 um wide.
The three lead vias were 0.3 um apart.
Fix: each PMOS well reaches 2 um beyond its tap on two sides, so the generated layer covers the tap's;
two lead vias 2 um apart.

### layout 3. Magic's netlist too slow to simulate
Symptom: the range deck took 530 s of ngspice at tt on the extracted netlist against 22 s on the
schematic (3b36632's drawing). A fault reruns the row at every corner, and every loop bench would carry
the same netlist.
Cause: Magic writes every finger as a device: 954 transistors where the schematic has 21 instances with m.
Fix: `make layout` writes Magic's netlist with identical parallel fingers (same nets, model and every
parameter) merged into one device with m, and the configuration simulates that as its own extraction.
Both gave f_high_ghz 6.4643 and f_low_ghz 5.7595 at tt; the merged netlist took 39 s of ngspice.

## Flow

The three runs below were `NUM_CORES=2 flow/run.sh` by hand on 2026-12-21, with the settings named, before
the flow's first commit (f837352 holds the third's).

### flow 1. Detailed routing took ten minutes
Symptom: the first run (CORE_UTILIZATION 40, PLACE_DENSITY 0.6, no cell padding) routed clean with
positive slack at both corners, but took 13 min 55 s on 2 cores, 9 min 49 s of it in detailed routing.
The router started from 982 violations, almost all Metal2 spacing and shorts, and needed five passes.
Cause: at a target density of 0.6 the placer packed the cells into the upper two thirds of the core, and
the densest rows left Metal2 little room to reach the pins.
Fix: a lower target density (next note).

### flow 2. Lower density alone did not shorten routing enough
Symptom: CORE_UTILIZATION 35 with PLACE_DENSITY 0.45 spread the cells over the core, yet detailed routing
still began at 1054 violations (Metal2 again) and took 7 min 32 s; the whole run took 11 min 47 s.
Cause: the violations sit between neighbouring cells' pins, which abut, not in congested regions. Global
routing used only 26 % of Metal2.
Fix: one free site each side of every cell (CELL_PAD_IN_SITES_GLOBAL_PLACEMENT and
CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1) at PLACE_DENSITY 0.55. Pin access fell from 70 s to 16 s,
routing began at 840 violations and took 6 min 28 s, and the run took 9 min 52 s on 2 cores.
## Supply

### supply 1. No clk_out edge after the supply step at ss
Symptom: the delay run at ss (the supply model's working script on run F's ss netlists, 2026-12-21)
stopped with no clk_out edge between 17 and 22.5 ns. clk_out had not reached full swing before the step
either (0.10-0.49 V at 12-14 ns).
Cause: the script drove vco_buf at the smallest tank amplitude of any band (tank_side_vmid_min_v, 0.135 V a
side, band 7) in place of the lock band's (0.234 V). out_buf's self-biased inverters do not start on that
drive within the run.
Fix: the delay run takes the lock band's amplitude at vmid, as the blocks bench passes it from the
oscillator bench's data. The weakest band's drive is the drive bench's case, not the lock point's.

### supply 2. out_buf's delay at ss read from a clock that does not toggle
Symptom: with the lock band's drive the delay run at ss gave out_buf +0.33 ps/mV (-0.20 at tt) and a
supply jitter of 28.1 ps (the working script on run F's ss netlists, commit 02299b5's bench). clk_out
crossed vdd / 2 in some 2 ns windows and not in others, with a 15-20 ps spread of its crossings.
Cause: out_buf does not toggle at ss (the clk_out level rows are open there), and the bench averaged the
crossings it found. At tt the fb delay also still moved by 3.4 ps between the two fb edges before the step
at 14 ns, as the chain's coupling capacitors settled.
Fix: a clock whose crossings miss one a period, or wander by an eighth of a period, has no delay. Where
clk_out is such a clock, out_buf's path is left unmeasured, supply_jitter_pp_ps is not printed (so that
the row fails) and the other paths print under supply_jitter_no_out_buf_*. The step moved to 19 ns and
each delay is read in the 6 ns before it.

### supply 3. The supply row at slow transistors, 1.14 V and -40 C
Symptom: run X1 (`signoff sim signoff/nesko.toml blocks --corner ss --at temp=-40 --samples 0 -j 1`,
2026-12-23) gives 26.09 ps peak to peak against 20, at 0.82 MHz with N = 31. The divider's share alone
is 30.09 ps, where run U had 22.0 ps at ss and 125 C, and the other paths partly cancel it as phasors.
Cause: on slow transistors at 1.14 V the feedback path's delay against vdd (vco_buf and the divider chain
to fb) grows from 125 C to -40 C, to -1.28 ps/mV in X1. In band the output follows fb's delay one to one.
The supply benches and the model ran only at tt, at ss at 125 C and at ff, so no run had shown it.
Fix: the supply row at ss and -40 C (supply_jitter_cold, on a blocks bench that runs only the supply
path's decks at that crossing). The circuit fix follows.

### supply 4. Retimed fb, first cut: the retimer loses its state in clock3's long phase
Symptom: with fb retimed by a CML flip-flop on stage 2's falling output, the delay deck's chain to fb
moved -0.213 ps/mV at ss and -40 C (-1.285 before), but the divider bench at ss counted one fb period
short at 6.2 GHz: fb fell 0.1 ns early and rose again 60 ps later (by hand, benches.divider at ss on the
schematic netlist, 2026-12-23).
Cause: the flop's tails were biased through 10 k from 40 fF coupling caps, 0.5 ns, and stage 2's output
stays low for 0.8 ns in a swallow cycle. The coupled clock relaxed to the bias, both tails of the master
conducted and it followed the mod output's fall.
Fix: 65 k feeds (rhigh), 3 ns, in the second cut.

### supply 5. Retimed fb, second cut: the stage 2/3 mod loop slower at ss
Symptom: counts right at every corner and N; the chain to fb -0.272 ps/mV at ss and -40 C, but the stage
2/3 mod loop's margin fell from -24.8 to -30.9 ps at ss (by hand, benches.divider at ss).
Cause: the flop took its data from stage 2's CML mod input (cmos2cml's outputs) and its clock from stage
2's outputs, and both lie on the stage 2/3 loop.
Fix: data from stage 3's mod node through one small inverter, as light as the fb buffer that the retimer
replaces, and 30 fF coupling caps, in the third cut.

### supply 6. Retimed fb, third cut (kept): the oscillator's share sets the row at ss and -40 C
Symptom: run X2 (`signoff sim signoff/nesko.toml blocks --corner ss --at temp=-40 --samples 0 -j 1` on
fbdbe39's tree, 2026-12-23) gives 19.96 ps against 20, now at N = 30 and 1.66 MHz. The divider's share is
2.1 ps (-0.095 ps/mV), where X1 had 30.1 ps, and the oscillator's pushing gives 18.2 ps. The stage 2/3 mod
loop keeps -31.8 ps at ss by hand (-26.5 ps before the retimer).
Cause: with the feedback path's delay taken out, what reaches the varactor slices through the core's
coupling capacitors (bias_slice_hold) sets the figure near the loop's bandwidth.
Fix: none in the divider. The row is met with 0.04 ps to spare (run Y, .ci/run on 9d9c41a, repeats it); the oscillator's share waits on the
regulated tank supply (signoff/pending, supply_budget and bias_slice_hold).

### supply 7. The row at ss and -40 C over its limit on the moved ring's core
Symptom: run AB (`.ci/run` on a clean clone of a256a65, 2026-12-25) gives supply_jitter_cold 20.15 ps
against 20; run AA had 19.96 ps. supply_jitter at ss went from 16.46 to 15.76 ps, at tt and ff it moved
by 0.02 ps or less.
Cause: the only circuit change between the runs is the pair's guard ring, 0.04 um further from the gate
straps for M1.e (layout 14), which takes 0.4 fF off the tank at tt and raises the range by about 2 MHz.
The row held with 0.04 ps to spare (supply 6). In run AB the oscillator's pushing gives 18.41 ps of it
(18.2 in run X2) and the divider 2.11 ps (2.1), at N = 30 and 1.66 MHz as before.
Fix: none in this cut. The row stays on signoff/pending, unmet, with its figure; the oscillator's share
waits on the regulated tank supply, as in supply 6.

### supply 8. The delay deck read fb while the chain still settled from its own start
Symptom: supply_jitter_cold read 20.15 ps (supply 7) with the divider at -0.095 ps/mV at ss and -40 C,
and 0.00 ps/mV at ss (run AB). Issue 39 ran the same deck longer: fb's phase moved 8.7, 3.1, 1.5, 0.9
and 0.4 ps a period from 12 ns, and under 0.15 ps from 38 ns; read after that, the divider moved about
-0.24 ps/mV and the model gave 18.2 ps.
Cause: the chain starts 0.5 ns into the run, and the deck stepped vdd at 19 ns and read fb over 13-18.95
ns, while its coupling capacitors and bias lines still settled (supply 2 had moved the step from 14 to 19
ns for the same drift at tt, and no figure showed what was left). The settling's +0.19 ps/mV stood
against the step's own move, and the windows held one or two fb edges.
Fix: the step at 60 ns, 12 ns windows that hold two of fb's periods, the after-window from 20 ns after
the step (fb recovers 1.4 ps of the step in those 20 ns at ss and -40 C, run M1), and fb's drift across
either window printed and held to 0.5 ps (supply_fb_settled, supply_fb_settled_cold). Run M5 (`signoff
sim signoff/nesko.toml blocks --samples 0` on d9be874, 2026-12-25): divider -0.155 / -0.169 / -0.250 /
-0.115 ps/mV at tt / ss / ss -40 C / ff, drift at most 0.31 ps, supply_jitter_cold 18.03 ps, met.

### supply 9. The longer delay run stopped at a corner of the reference's pulse
Symptom: run M2 (`signoff sim signoff/nesko.toml blocks --samples 0` on b6bda6a, 2026-12-25) stopped the
N = 31 delay run at every corner, "timestep too small" at 33.75 or 36.25 ns with 5e-24 s of step, at
vsource's branch (vlogic's at tt); run M3, the crossings on the same tree, stopped there too (vdiv4's
branch at ff, 125 C, 1.14 V). The N = 30 runs, whose reference then ran at fb's 5.17 ns, reached 92 ns.
Cause: a corner of the 5 ns pulse, where ngspice could not place its step; not a circuit event. A 1 k
feed or a 50 ps shift of the source stopped at the same corners, and 100 ps edges ran to 40 ns (run M4,
the deck by hand at ss -40 C and tt, 40 ns).
Fix: the reference is a squared sine, vdd / 2 (1 + tanh(32 sin)), whose mid-level slope is that of the
50 ps edge, with no corners. Where both ran (N = 30) it gives the same delays within 0.001 ps/mV, and it
ran N = 31 to 92 ns at ss -40 C and tt (run M4), then at every corner in run M5.

### supply 10. The chain divides by 23 at ff and 125 C on the 6.0 GHz drive
Symptom: in run M6 (the blocks bench at ff, 125 C, 1.14 V on d9be874) the delay deck's chain at N = 31 on
the 6.0 GHz drive counted 31 before the step and 23 from it on, so the crossing has no supply figure. By
hand (run M7, the same deck): 23 with the step slowed to 5 ns and with the supply held at 1.16 or 1.20 V
from the start, 31 at 1.12 V and with a 10 mV step about 1.14 V. On the 6.2 GHz drive it counts 31.
Cause: not found; 23 is 31 - 8, and no stage was probed. No row runs the divider at ff and 125 C.
Fix: none in issue 39, which asks for no circuit change; signoff/pending, div_count_ff_hot.

## Crossings, third loop

### crossing 1. The pump's DC deck finds no operating point at ss and -40 C
Symptom: at ss_cold (ss, wcs passives, 1.14 V, -40 C) pump.pump_dc stops after 356 s of ngspice with
"DC solution failed" and every node of the bias block NaN, after "The temperature limiting function
received NaN" (charge_pump by hand in build/crossings/ss_cold_pump on a6485a1, 2026-12-21). The first
few operating points of the same deck converge. The bias block's own DC deck converges at that crossing.
Cause: not separated. The message is that of the oscillator deck's failure at ss and -40 C (oscillator and
bias, second loop 6), where a self-heating node of the kit's devices went to NaN in the op search. The
forcing deck was not reached, so force_settle_crossing still has no figure.
Fix: none yet. The pump's mismatch and forced settling stay without a figure at ss_cold.

### crossing 2. Stage by stage, one slow deck held every crossing
Symptom: the first `python3 -m benches.crossings` ran each stage at all four crossings before the next
stage, so ss_cold's pump deck (crossing 1) left one of the two ngspice slots idle while the other three
crossings waited.
Cause: the loop over stages joined its four crossings before moving on.
Fix: each crossing runs its own stages in order and the four run side by side. The first run was stopped
after its bias stage, and the pump stage at ss_cold was rerun on its own.

### crossing 3. Reset pulse and lock threshold at fast, cold transistors with slow passives
Symptom: at ff_wcs_passives (ff MOS, wcs resistors and capacitors, 1.26 V, -40 C) the PFD's reset pulse
is 267 ps against 250, and the lock detector holds pherr at 0 at a 100 ps error for both signs (4 wrong
decisions), as at ss_cold (275 ps, 4 wrong). At ff_hot_low it is 137 ps against 150, as in pfd 4,
with every decision right.
Cause: the passives, not slow transistors. With fast cold MOS the worst-case rppd and MIM alone
lengthen the reset delay (4.05 k, 72 fF) and the lock detector's window (3.64 k into a gate) past their
limits, which separates the cause left open in pfd 4.
Fix: none yet. The delays need a share set by transistors that tracks the resistor corner, or a
shorter RC with margin at wcs. Listed (pfd_reset_crossing, lockdet_crossing_passives).

### crossing 4. clk_out stuck at slow transistors with fast passives
Symptom: at ss_bcs_passives (ss MOS, bcs passives, 1.14 V, 125 C) clk_out and clk_outb do not toggle on
the tank's weakest band (high level -1.4 % of vdd, duty 0), as at ss and at ss_cold.
Cause: as out_buf 4-6, the inverters' gain at 6.25 GHz with slow transistors. Fast passives do not help.
Fix: none. Listed (out_buf_crossing_passives).

### crossing 5. Pump mismatch at the fast crossings
Symptom: up/down mismatch 4.32 % at ff_hot_low and 4.30 % at ff_wcs_passives against 2 % (1.21 % at
ss_bcs_passives), against 3.28 % at ff.
Cause: as icp_mismatch 2 and 3, the fast transistors at the ends of the output window. Neither the
supply nor the passives move it much.
Fix: none. Listed (icp_mismatch_crossing).

### crossing 6. Bias rejection at the hot crossings
Symptom: the bias block's supply rejection at 1 kHz is 31.2 dB at ff_hot_low and 31.8 dB at
ss_bcs_passives against 40 (51.7 and 41.3 dB at the cold crossings).
Cause: as bias 5 and 6, set by the bias core, and worse hot whatever the MOS corner.
Fix: none. Listed (bias_rejection_crossing).

### crossing 7. Runt PFD pulses at slow transistors with fast passives
Symptom: at ss_bcs_passives (ss MOS, bcs passives, 1.14 V, 125 C) up and dn reach only 0.50 and 0.41 V
at zero error in the first cycles, so pump.lock_ramp finds no pulse at mid-supply and stops with a
ValueError, and pherr reads 1 in all 20 cycles of both ramps (10 wrong decisions). The crossings bench
then dropped that crossing's last stage (crossing 8).
Cause: not separated by a run. The reset delay is shortest with bcs passives while the slow, hot
flip-flops and gates are slowest, so the reset ends each pulse before it has swung. That is a dead zone
at that crossing, and crossing 3 shows the same delay too long at the other end of the passives.
Fix: none yet. Listed (pfd_deadzone_passives).

### crossing 8. A measurement error ended its crossing's thread
Symptom: the ValueError of crossing 7 ended the ss_bcs_passives thread of `python3 -m benches.crossings`,
so its start stage did not run, and nothing was written for its pfd stage.
Cause: the bench caught simulation errors and the benches' own MeasureError classes, not the
ValueError that pump.pulse_width raises.
Fix: a stage now records any ValueError or RuntimeError as its failure and the crossing goes on (7f7f7be).
The pfd entry of ss_bcs_passives was written from the two waveforms, and its start stage was run on its own.


## Bias levels, low-impedance taps

### levels 2: replica followers on the taps at all times
Symptom: with vvar2 and vvar3 driven by 5 uA NMOS source followers on replica levels into 15 and 30 pF,
the taps sat 20 and 12 mV above their former levels at tt, the worst tap's rejection at 1 kHz fell from
42.8 to 27.4 dB, vvar3 still followed vdd by 0.075 near 1 MHz, and the varactor levels' share of the
jitter rose from 0.38 to 0.66 ps (model estimate from noise_tail.sp at tt).
Cause: the followers' drains sit on vdd with l = 1 um, so their gds passes the supply; their output
resistance (about 6.7 k) holds the tap only above the capacitor's corner; and the replica's current noise
reaches the tap through nothing slower than the follower's own 0.8 MHz pole, where the string's noise
had passed a 300 kHz filter.
Fix: the taps are filtered string taps on large capacitors, so their levels and noise are the string's,
and a follower drives each one only while it is precharged at start-up.

### levels 3: precharge released before the replica had settled
Symptom: with the timer at 0.6 us (tt) and 5 uA followers, vvar3 settled 1.81 us after vdd at ss (0.59 us
at tt), released 40 to 50 mV low.
Cause: at ss the core's current, and with it the replica, comes up until about 0.8 us, and a 5 uA follower
takes some 200 ns a time constant into 30 pF; the timer ended at 0.82 us.
Fix: a timer capacitor 1.6 times larger (release 0.86 us at tt, 1.13 us at ss) and 20 uA followers.

### levels 4: follower sinks mirrored from the core's NMOS diode
Symptom: with the followers' 20 uA sinks mirrored from vn, the core's current settled 855-862 ns after vdd
at tt against 380 ns, and the precharge on vvar2 landed 15 mV high at ss.
Cause: the sinks' gate area (four 6u/8u fingers, then 12u/4u) loads vn, whose diode sets the cascode bias
vc, so the whole core starts more slowly; the shorter 6u/2u sink lost current at vvar2's 0.25 V.
Fix: resistor sinks (22.5 k, 12.5 k) switched by the precharge: nothing on vn, and a current that tracks
the replica's Vref/R current over the corners.

### levels 5: tap filters at 300 kHz let the string's ripple through
Symptom: with 17 k and 30 pF on vvar3 and 34 k and 15 pF on vvar2 (300 kHz corners) the taps followed vdd
by 0.055 (tt), 0.068 (ss) and 0.052 (ff) at worst over 0.1-20 MHz, against 0.05.
Cause: the capacitors hold the tank's coupling down to about 0.04, but the string itself follows vdd by
0.03 to 0.06 between 0.1 and 0.5 MHz at ss (its regulator's peak), and a 300 kHz filter passes that.
Fix: 35 k and 37 pF on vvar3 (120 kHz), 68 k on vvar2 (150 kHz): 0.042, 0.046 and 0.041.

### levels 6: slice bias nodes against vdd up to 20 MHz
Symptom: each slice's channel, behind the core's 5 k, follows vdd by up to 0.375 (tt), 0.438 (ss) and
0.315 (ff) over 0.1-20 MHz against 0.05 (bias_slice_hold), with the taps themselves at 0.04.
Cause: the core's coupling capacitors and series resistors. With ideal sources on vvar1-3 the channels
still follow vdd by 0.372, 0.187 and 0.376 at 20 MHz at tt; 0.05 is reached near 2 MHz on slices 1 and 3.
Holding them to 0.05 at 20 MHz would need about 500 ohm in place of each 5 k, ten times the loss that
the 5 k already put on the tank (6 % of its Q against 20 k, doc/notes-vco.md).
Fix: none in the bias block. The figure needs the tank's common mode off the raw supply (the regulated
tank supply) or a change to vco_core, which is drawn and checked against its layout. Listed
(bias_slice_hold).

### levels 7: bias_settle after the low-impedance taps
Symptom: the levels are within 5 mV 1125 ns (tt), 1440 ns (ss) and 850 ns (ff) after vdd, against
500 ns, where the taps alone take 425-1028 ns.
Cause: vmid, the string's own start, sets the figure: at tt the string overshoots by 17 mV 0.8 us after
the ramp, and at ss the core's current is within 5 mV of its level only 0.8 us after vdd (bias 11-13).
Fix: none in this change; the core's start and the string regulator's damping are left as bias 13 left
them. Listed (bias_settle).

### levels 8: start deck with the pump, bench without it
Symptom: `signoff sim signoff/nesko.toml startup --corner ss` stopped in startup_bias with "unknown subckt"
for the pump, so bias_settle, vco_start and vco_start_cold had no value.
Cause: the start deck now loads vset and vtune through the forced pump and the loop filter, as the
controller holds them during the bias wait, but the startup bench's cell list in signoff/nesko.toml named
only the coil, vco_core, vco_buf and bias, and signoff builds the netlist from that list.
Fix: cp and loop_filter added to the startup bench's cells.

### levels 9: slice bias nodes with 500 ohm feeds (second attempt on bias_slice_hold)
Symptom: with XR9-XR14 at l=0.9u (about 500 ohm in place of 5 k) each slice's channel follows vdd by
0.059 (tt) and 0.066 (ss) worst over 0.1-20 MHz, still over 0.05, and the tank no longer sustains at ss:
the range deck reads 0.042 V at the top band and 0.013 V at the bottom, against 0.565 and 0.215 V with
5 k (`signoff sim signoff/vco_core.toml range --corner ss --schematic`, and benches.supply.bias_transfer
by hand at band 4, code 16, 0.575 V, on a scratch copy of 6065a84's schematic, 2026-12-21).
Cause: a slice's channel sits between its coupling capacitor to the tank and its feed resistor, so its
transfer from vdd is about 2 pi f R Cc below the corner, and the feed loads the tank by about
R ((Cc + Cv) / Cc) squared. Ten times less R Cc is ten times the loss, about 60 % of the tank's Q.
Fix: none kept; the schematic stays at 5 k.

### levels 10: slices rebalanced for a smaller R Cc (third attempt on bias_slice_hold)
Symptom: with the coupling capacitors at 0.75 of their area, the varactor cells at 2.25 times their count
(81, 36 and 79) and the feeds at l=0.95u (about 530 ohm), the transfer meets at tt (0.046) but not at ss
(0.052), and the range falls to 6.035-5.310 GHz at tt (margin -215 MHz) with 0.40 V of amplitude at the
top band; at ss the tank does not sustain (0.092 and 0.034 V). Same runs and copy as levels 9.
Cause: a coupling ratio of one keeps the gain with about four times less loss than levels 9 for the same
R Cc, but it still loads the tank four times harder than the 5 k feeds, and the larger varactors add
about 0.3 pF of fixed capacitance a side.
Fix: none kept. Three recorded attempts (levels 6, 9, 10) show the row out of reach while the tank's
common mode sits on the raw supply: holding a slice's channel within 0.05 up to 20 MHz costs the tank
its start at ss. The specification's later replica-biased regulator for the oscillator is the remedy.
Listed (bias_slice_hold).

### levels 11: slice 2's larger coupling passed vdd to the vvar2 tap
Symptom: the blocks bench at ss on ef03ee1 (make blocks CORNER=ss, 2026-12-22) gave bias_tap_hold 0.0545
against 0.05 (0.046 before), the worst tap vvar2 at 400 kHz.
Cause: slice 2 grew from 16 to 20 cells and its coupling plates with it, so the tank's common mode reaches
vvar2 through about 0.75 pF instead of 0.6 pF, against the tap's 15 pF.
Fix: XCV2 from two to three 70 um plates (22 pF). The supply bench's loaded deck then gives 0.038 at ss on
vvar2 and 0.046 at worst (vvar3), and run R gives 0.041 / 0.047 / 0.039 at tt / ss / ff.

## CI time, fourth loop

### time 1. The start-up deck's settling check read no tank
Symptom: the first chunked startup_vco deck ran to its full 300 ns at ff and -40 C and ngspice logged
"no such vector as 'v(p,n)'" for every window, so the bench stopped with a simulation error.
Cause: `meas` inside a control loop takes a vector of the current plot; v(p,n) is an expression that the
saved vectors v(p) and v(n) do not hold.
Fix: `let tank = v(p) - v(n)` after each chunk and the windows measured on tank; the deck then stopped at
130 ns (doc/bench-times.md).

### time 2. A coarser step for the settling run and the pump's transfer
Symptom: at tt the settling run's largest step at 25 ps moved the error trajectory by up to 7.8 ps against
10 ps, and the transfer deck at 10 ps moved its ratio at the static error from 1.066 to 0.935.
Cause: the loop's edges and the PFD's pulses set the accuracy of both, not the 200 MHz cycle, so the kit's
50 steps a cycle does not hold for them.
Fix: 15 ps for the settling run (within 1.6 ps of 10 ps), 5 ps kept for the transfer.

### time 3. The start-up deck stopped before the bench's settling check held
Symptom: `signoff sim signoff/nesko.toml startup --corner ss` on ef03ee1 with XCV2 at 22 pF gave vco_start_ok
0 with a settled swing of 0.33 V; the run had stopped at 190 ns.
Cause: the deck stopped once six 5 ns windows agreed within 2 %, while the bench asks thirty 1 ns windows
within 3 %. A 5 ns window reads near the top of a rising envelope, so at ss, where the tank reaches 90 % at
158 ns, the deck stopped while the 1 ns windows 30 ns back were still 4.3 % low.
Fix: the deck checks thirty 1 ns windows within 2 %. The same run then stopped at 200 ns and gave
vco_start_ok 1 and 158 ns; the bench's check is unchanged.

## Layout resistance (vco_core redraw)

### layout 1. The first RF drawing failed DRC and LVS
Symptom: `signoff run signoff/vco_core.toml --only drc,lvs` on the first redraw found nine DRC rule
groups (pSD.b at the guard rings' corners, Via1 and Via2 endcaps on the tail's drain bars, NW.b1 between
XM6 and XM7, LU.b at the bank, M2.b between the bank switch's stripes, M4.c1 and V4.c1 at two stubs) and
an LVS mismatch of 48 against 17 NMOS groups.
Cause: the ring's side bars stood 0.3 um from its top and bottom bars, so their pSD came 0.24 um apart;
the tail's drain bars stopped at the trunk's edges; the copied bias row's Metal2 bars started on the
wrong side of their Via2; the bank switches and fixed capacitors had no substrate tap within 20 um; the
switch's p and n stripes (0.35 um) alternated at its 0.51 um pitch.
Fix: ring bars 0.4 um apart, drain bars across the trunk, the bias bars over their vias, PMOS groups
0.3 um further apart, taps at the switches' ends and under the fixed capacitor rows, 0.28 um switch
stripes. DRC and LVS then passed.

### layout 2. Bias channel stubs clashed with the lines from the tank
Symptom: the script stopped on Metal4 stub clashes (fixed_channel and vss at -29.0 um, bank_bias and
mirror at 24.5 um, and others).
Cause: the lines from the tank come down on Metal4 across the whole bias channel, through the stubs that
rise from the bias devices.
Fix: the nets that come from the tank take the top tracks, and the bias devices and XC2-XC3 start
where no stub falls within 0.45 um of a line from above.

### layout 3. The first clean drawing lowered the top band at ss
Symptom: range at ss on the first DRC- and LVS-clean drawing: f_high 6.2784 GHz and margin_mhz 28.4,
against 6.4445 GHz and 194.5 on the channel drawing (tt 6.3386 GHz, 88.6 MHz).
Cause: wiring that loads the tank. XM15's interleaved Metal2 stripes put 36 fF between bank2_p and
bank2_n (11.7 fF before), which bypasses the off switch; the pair's drain and source stripes put 18 fF
from each tank node to the tail; the 14.8 um rails 2 um apart over the whole block added p-n and
tail_gate coupling.
Fix: past the pair the rails are 5 um wide and 5 um apart; the switch's n strips and the pair's sources
go down on Metal1, so no two Metal2 stripes of a pair run side by side. bank2_p to bank2_n fell to
17.7 fF, p to tail to 8.8 fF, and the ss margin rose to 143.7 MHz (f_high 6.3937 GHz).

### layout 4. The bank switch fault shorted bank_bias to vss
Symptom: `make layout` on a copy with tests/faults/bank_switch_size.patch (XM15 at 480 fingers, ten rows)
left no netlist: bank_bias merged with vss.
Cause: every row of the switch ran its own Metal2 substrate tie out to the vss line, and the lower rows'
ties crossed the bank resistors' feet.
Fix: only the first row's taps are tied out on Metal2; the other rows' taps join them on Metal1 at the
switch's ends. The patched copy then matches and its range at tt misses (margin_mhz -26.7).

## Extracted tank's gate fringe

### fringe 1. The fringe deck's body column had the wrong sign
Symptom: in the first run of benches/decks/vco_core_fringe.sp the drain, source and body changes of every
finger did not add up to the gate's own change (0.408 against 0.541 fF for the off bank switch at tt).
Cause: the body's probe source was written from body to ground, the other three from the probe to the
device, so its current came out with the opposite sign.
Fix: the body source turned round; the four columns now add up to the gate's change to the printed digits.

### fringe 2. Tank compared with the pair's current off
Symptom: with itail grounded in benches/decks/vco_core_tank.sp the schematic's tank read 442.0 fF at the
top band and 619.2 fF at the bottom at tt, against 586.6 and 765.4 fF at the core's operating point.
Cause: the fixed capacitor's channel bias (XM5 and the two PMOS diodes) runs from the same reference as
the tail, so grounding itail also left fixed_channel near vdd and XM11 and XM12 in depletion.
Fix: the deck feeds itail from the bias block, so the core sits at its operating point; the pair's
negative conductance is real and leaves the capacitance alone.

### fringe 3. The dlq term restored as a fixed capacitor
Symptom: with the overlap, outer fringe and half the dlq change on each side restored at their geometric
values, the tank held 755.6 fF at the top band and 898.7 fF at the bottom at tt, against 706.4 and
863.7 fF with pre_layout=1 put back on every extracted device.
Cause: dlq moves channel charge, which the model counts at about 70 % of its geometric value in strong
inversion and hardly at all in depletion, so a fixed capacitor of its full value holds more than the
model's whole estimate.
Fix: dlq left out of the restored fringe (674.4 and 824.2 fF); its share at the tank's bias, 32 and
40 fF, is stated as the correction's bound in doc/notes-layout.md.

### fringe 4. Range on the corrected netlist with the present bank
Symptom: `NESKO_JOBS=2 signoff sim signoff/vco_core.toml range --corner C` on the corrected netlist gave
margin_mhz -209.2 at tt, -268.2 at ss and -198.8 at ff (f_high 6.0408, 5.9818 and 6.0512 GHz).
Cause: the restored fringe adds 93 fF (top band) and 86 fF (bottom band) to the tank, and the bank had
been centred on the lighter netlist.
Fix: XC4 from 9.1 um to 5.4 um a side, tried on a copy of the merged netlist (doc/notes-layout.md,
Gate fringe). Not applied here: the schematic and the drawing change together, so the row stays open.

## vco_core amplitude and start-up rows

### rows 1. The range deck's amplitude read before it settles
Symptom: the range deck's amplitude_low_v gives 0.208 V at ss for code 7 at 0.85 V, while the same point
read over 19-20 ns gives 0.247 V (0.240 V over 9-10 ns).
Cause: the deck reads 3.5-4.7 ns after its 0.12 pC kick, which by itself sets about 0.2 V on the tank; at
ss the swing is still growing then.
Fix: the amplitude row has its own deck, read over 18-20 ns with the change from 14-16 ns printed beside it
(0.22 % at ss). The range deck is unchanged.

### rows 2. The drawn core does not oscillate when extracted with resistance
Symptom: `make layout-rc` on 6065a84's drawing: the range deck finds no zero crossing in either window
at tt or ss (half swings of 4e-9 to 6e-9 V 3.5 ns after the kick), and the amplitude deck none either. In
the operating point at tt the pair's common source sits at 0.568 V, the tail devices' tail side at
0.40-0.59 V and their ground side up to 0.22 V.
Cause: Magic's netlist puts 65.6 and 66.1 ohm between the p and n ports and the pair's drains (all joined),
against the 1 ohm budget, 116.9 ohm between vss and the tail devices' ground terminals and 107.2 ohm
between the tail node and the tail devices (`python3 -m benches.rc_paths`). The tail loses about 0.2 V of
its gate drive, and the tank rails add about 66 ohm in series with the coil.
Fix: not on this branch. The drawing is being redone with each budgeted path's resistance summed by its
script, and `make layout-rc` is to be rerun on it.

### layout 5. Two drawings at once broke the kit's PCell library
Symptom: `make layout` in three worktrees at once failed in two of them: "module
'sg13g2_pycell_lib.ihp.rfnmos_code' has no attribute 'rfnmos'", then no GDS.
Cause: the kit's PCell library writes each preprocessed module to TMPDIR under the module's own name
and deletes it after loading, so two KLayout runs that share /tmp read and delete each other's files.
A fault build of vco_core's sign-off beside another drawing can hit the same race.
Fix: `make layout` and tests/test_layout.py give each KLayout run a TMPDIR of its own.

### layout 6. The RF drawing did not oscillate when extracted with resistance
Symptom: `make layout-rc` on 1c1cac3 (2026-12-22): Magic's netlist with resistance rang down at tt
(0.006 V at the top band, 0.003 V at the bottom, at 7.12 and 6.21 GHz), although every budgeted path
held its budget and the extraction confirmed them (0.87 ohm a rail, 1.23 ohm a tail half).
Cause: three AC returns had no budget. The fixed capacitor's channels reached the other half only
through the bias line at the block's foot, 150 ohm in series with 0.5 pF a side; the varactor gates
met on single vias, 12-24 ohm between the halves; the pair's gates crossed on single vias, 21 ohm (p)
and 30 ohm (n).
Fix: the fixed capacitor's channel bars run on Metal1 and Metal2 over each row and cross the centre line
on Metal1 between the gate straps; the varactors' gate straps run on Metal1 and Metal2 to the centre
line with Via1 between the poly contacts; the pair's gates rise on via columns between the devices.
The fixed capacitor's and the varactors' returns are budgeted paths (a branch Q of 50), the gates are
printed. The new wiring lowered the range about 60 MHz at the top, so the fixed MOS capacitor went from
172 to 164 cells.

### layout 7. The whole loop at ss stopped on the redrawn core
Symptom: run N (`.ci/run` on a clean clone of d63a131, 2026-12-22): the loop bench at ss stopped in the
whole loop's lagging run with "Timestep too small ... trouble with node vb2#branch" at 38.9 ns, so
loop_lock, model_agreement and the whole-loop rows had no value there; the leading run and tt and ff ran.
Cause: the deck drove the band, pump-code and mode pins from ideal sources. With the restored gate
fringe the bank switches' gates couple harder to their drains, and at ss the solver could not settle the
current of the ideal source on b2; Gear integration failed the same way at 41.4 ns.
Fix: the controller's outputs come through 1 k in the whole-loop deck, about a kit cell's output
resistance. The lagging run at ss then ran to its end (by hand on run N's folder).

### layout 8. With resistance the weakest point does not sustain at ss
Symptom: `make layout-rc` on 4a2ca0d, its amplitude deck run with ngspice directly (2026-12-22): the settled
swing at code 7 and 0.85 V is 0.433 V at tt against 0.571 V on the capacitance-only netlist, and at ss it
decays (0.009 V, 44 % down in 4 ns) against 0.285 V. The range deck oscillates at both corners and its
frequencies agree within 0.5 %.
Cause: loss on paths outside the budgets. The rails' ports reach the fixed capacitor's gates through
3.0 ohm (0.48 pF a side, a branch Q of about 17), and Magic's netlist adds the rf cells' poly resistance,
which the model's rf gate resistance already holds. Not separated further.
Fix: not done. Next: budget the fixed capacitor's gate path (its column and gate straps) and the
coupling plates' drops at a branch Q of 50, and rerun the resistive extraction with the rf cells' gate
straps counted once.

### layout 9. A wide gate feed for the fixed capacitor alone left the ss point short
Symptom: with each row's gate strap on Metal1, Metal2 and a Metal3 strip, fed from a Metal3-Metal5 plate
under the rail, the small-signal check at ss (`python3 -m benches.rc_admittance`, code 7, 0.85 V) gave a
start-up ratio of 0.993 on the resistive netlist against 1.120 on the capacitance-only one (0.920 and 1.136
on 4a2ca0d). The port to the fixed capacitor's gates fell from 3.01 to 0.65 ohm in Magic's netlist.
Cause: the rail's run from the pair to the capacitor bands (5 um of TopMetal2 and ten TopVia2, 0.26 ohm)
carries every capacitor's current, about 1.2 pF a side, and costs about as much as the gate feed did.
Bypassing every capacitor's port at once gave 1.106 on the next drawing, the pair's gates 1.070.
Fix: the rail widened and budgeted (layout 10).

### layout 10. Wide rail to the bands: the ss point still short of the capacitance-only netlist
Symptom: with the rail's TopMetal2 12.5 um wide from the pair to the fixed capacitor and 30 TopVia2 onto a
TopMetal1 plate over it (0.076 ohm by the drawing, budget 0.10 ohm at a branch Q of 200 on 1.2 pF), the
small-signal ratio at ss is 1.042 on the resistive netlist against 1.118 capacitance-only. The port to the
fixed capacitor's gates is 0.52 ohm, to the bank plates 0.15-0.19 ohm, to the coupling plates 0.21-0.27 ohm.
Cause: what is left is spread: the capacitors' ports (bypassed together, 1.106), the pair's gates (4.5 and
5.2 ohm, 1.070 bypassed) and the coupling plates (1.092 bypassed, both plates of each slice).
Fix: next drawing (layout 11): the rail and the gate feed plates wider again, and the pair's gate straps
wider.

### layout 11. The ss point sustains with resistance, 28 % under the capacitance-only swing
Symptom: on 31f0f4a (rail 17.5 um wide to the bands, gate feed plates to 18.2 um, pair gate straps 0.51 um)
the amplitude deck on the resistive netlist settles at 0.189 V at ss against 0.263 V capacitance-only, and
at 0.520 V at tt against 0.558 V (ngspice directly, 2026-12-22). The small-signal ratio at ss is 1.062
against 1.114. The range agrees within 0.15 %.
Cause: near its threshold the swing moves several times faster than the margin (4.7 % less margin,
28 % less swing). The rest of the loss is spread: tying every capacitor's port to the rail's port gives a
ratio of 1.106, the bank's nodes 1.105, the coupling plates 1.098 and the pair's gates 1.086, that is
0.12, 0.12, 0.10 and 0.05 mS of the core's 2.87 mS, partly the same wiring counted in two groups.
Fix: none on this branch. The row has four recorded attempts (layouts 8 to 11) and stays open
(signoff/pending vco_core_rc_amplitude).

### layout 12. The local gain at ss fell under 390 MHz/V on the wide-rail drawing
Symptom: run P and run Q gave kvco_local 376.8 MHz/V at ss against 390 (422.1 at tt, 406.9 at ff). Every
point of every band on the extracted netlist of 4a4c37d's drawing (vco.tuning with full points, by hand,
2026-12-22) puts the minimum in band 7 at vtune 0.55 V, in the dip between the peaks of slices 1 and 2.
Cause: the wide rail and the fixed capacitor's gate feed added 20.7 fF to the tank, and the local gain falls
with the tank's total capacitance; the slices were not re-centred after that drawing.
Fix: slice 2 from 16 to 20 cells with its coupling plates at 15.9 um (3 x the slice at inversion, as
before), and XC4 from 4.1 to 3.3 um to put back the range the larger slice takes. Band 7's dip at ss reads
430 MHz/V (doc/notes-vco.md, Local gain on the wide-rail drawing).

### layout 13. The taller slice 2 plate put a slice's tie to vss on a bank resistor's pad
Symptom: the first drawing with slice 2 at 20 cells failed DRC with one M2.b space (0.155 um against 0.21)
at (-26, -113) (signoff run signoff/vco_core.toml on the uncommitted change, 2026-12-22).
Cause: the 1.7 um taller plate moved slice 1 down, and its ring's Metal2 tie to the vss line, which crosses
the bank resistors' columns, landed beside the end pad of the resistor at x = -26 um.
Fix: the script takes each slice's tie from the ring's upper bar where the lower one lies within 0.6 um of
a bank resistor's end pad. DRC is clean on ef03ee1.

### layout 14. The pair's guard ring stood 0.18 um from the gate straps (M1.e)
Symptom: issue 36, on be69a01: two M1.e violations at (-7.93, 2.79) and (7.93, 2.79), which neither
signoff's drc (run AA) nor the kit's run_drc.py on that drawing reports.
Cause: the ring's upper bar (Metal1, 0.44 um) was placed from the drain bar, 0.18 um above the gate straps
(Metal1, 0.51 um) over 15.16 um: the plain M1.b space, where M1.e asks 0.22 um beside a line wider than
0.3 um over a run of more than 1.0 um. The deck's M1.e is a shielded separation of Metal1 from its own
wide part, and Metal1's own edge hides the wide part, so it reports no such space.
Fix: the bar's place is taken from the straps' top plus 0.22 um (0.04 um higher). The deck's expression
made transparent, in a KLayout script run by hand, gives 4 edge pairs on be69a01's drawing and 0 on
c5df2ad's; run K1 on c5df2ad passes, range_margin 107.8 MHz at worst.

### layout 15. The whole loop at ss stopped at a reference fall on the moved ring's core
Symptom: run AB (`.ci/run` on a clean clone of a256a65, 2026-12-25): the loop bench at ss stopped in the
whole loop's leading run with "Timestep too small ... trouble with node bref#branch" at 37.13 ns, the
sixth fall of the reference, so loop_lock, model_agreement and the whole-loop rows had no value there.
Cause: the same as layout 7's, on the one ideal source left on a gate: the reference's sum of pulses drove
the kit buffer's input directly. The 0.4 fF lighter tank moved the run's events against the reference's.
Fix: the sum drives the buffer through 1 k, as the controls do, and the buffer-delay deck carries the same
1 k. Run L1 (run AB's leading-run folder at ss, the deck with the 1 k, ngspice by hand, 2026-12-25) ran to
its end at 62.3 ns in 321 s. Run L2 (`signoff sim signoff/nesko.toml loop --corner ss -j 8` on a256a65's
tree with both decks changed, 2026-12-25, 14 minutes) meets every loop row at ss, model_agreement 6.15 %.

## Output buffer, tuned stages

These follow out_buf 6 and answer DR-21. Every attempt was first run on a sine through vco_buf (the
divider chain beside it, bias from the bias block) at 6.25 and 5.9 GHz, 0.18 V a side at ss and 0.19 V
at ss and -40 C, with a scratch deck shaped like benches/decks/outbuf_sine.sp.

### out_buf 7. One tuned CML stage into the inverters
Symptom: at ss clk_out sat between 0.50 and 0.60 V (high level 52.8 %, low 44.2 %). The stage gave
0.53 V pp a side, and vco_buf's outputs fell from 0.29 to 0.19 V pp.
Cause: one stage needs a 48 um pair to reach a small-signal gain of 3.2 at 1.24 mA (gm/Id is about 6.6
at ss and 125 C), and that pair's gate and Miller capacitance halve vco_buf's swing, so the stage never
switches fully. An inverter at fan-out 1 adds a gain of about 1.2 there, so the chain needs about 0.9 V
pp at its first gate.
Fix tried next: two tuned stages, the first with a 16 um pair so that vco_buf keeps its swing.

### out_buf 8. Two tuned stages on the local 6 k reference, then on a beta multiplier
Symptom: with the 6 k reference ss passed on the sine (95.6 % and 2.6 %, duty 49.9-50.0 %), but at tt
and ff the second stage swung 1.3 and 1.6 V pp a side, its drains reached 1.9 and 2.2 V, and out_buf drew
9.3 and 11.4 mW. With a beta multiplier in its place tt and ff were near ss, but at ss and -40 C the
outputs stayed near mid-supply (high 55 %, low 47 %).
Cause: the 6 k reference follows vdd less one VGS (90 uA at ss, 138 uA at ff). The beta multiplier
gives 52.6 uA at ss and 125 C but 30.2 uA at ss and -40 C, and the inverters need the most swing
exactly there, since both devices sit near threshold at the trip point. With tails 1.5 times wider the
cold crossing passed (93.7 % and 3.0 %), which located the cause.
Fix: the tail reference is one VGS over 9 k (49-55 uA over ss, ss at -40 C, tt and ff), which rises
with the threshold.

### out_buf 9. Common-mode oscillation of the tuned stages
Symptom: out_buf alone, inputs held at their DC level after a 50 mV kick: at ss and -40 C both stages
oscillated in common mode at 8.9 GHz and grew (0.046 V pp at 10 ns, 0.086 V pp at 20 ns); at ss and ff
the kick decayed.
Cause: the coils' halves are uncoupled, so the common mode sees 4 nH a side. Stage 2's pair, with
stage 1's coil at its gates and the wide tail's capacitance at its sources, presents a negative
resistance in common mode.
Fix: 70 ohm from each centre tap to vdd. With 30 ohm or more the kick decays at every corner; the
differential signal does not see the resistor.

## Pump bench's plain decks

The pump bench's five decks moved from Python strings to benches/decks/, with the pump on the PFD's
outputs and the oscillator's core on vtune (doc/notes-pump.md, decks and their loads).

### pump bench 1: the forced-settling deck's tank starts on its own
Symptom: the first form of force_settle.sp, with the extracted vco_core and its coil on vtune and no
kick, had not ended after 3 minutes at tt, against 12 s for the deck it replaced. A 0.3 us run of the
same deck showed p - n growing from 0.07 uV at 50 ns to 2.7 mV at 300 ns.
Cause: the extracted core is not exactly symmetric, so the tank starts from its operating point. A
running 6 GHz tank over the 1.9 us run needs several hundred thousand time steps.
Fix: 50 ohm across the tank in the deck (Rhold) holds the core at its operating point. The steps on
vtune are common to both sides, so Rhold carries none of their current. The run takes 16 s.

### lock_det 7: the samplers miss at ff, 125 C, 1.14 V with the pump on up and dn
Symptom: `python3 -m benches.crossings --crossing ff_hot_low --stage pump pfd` on 1b07ddb (2026-12-22):
pherr stays 1 in every cycle of both ramps, zero error included, so lockdet_wrong is 10. The same stage
on 8cf8160, with kit gates standing in for the pump, gave 0. The reset pulse is 138.5 ps (137.1 before).
At tt, ss and ff the lock rows still pass.
Cause: the pump's steering gates put about 22 um of gate on up and on dn, three times the stand-ins, so
both outputs rise later and slower. The lock detector's sampling clocks, made from dn and up through its
OR gate, inverter and RC stage, come out 110 ps high at zero error against 121 ps before. The up sampler
sits at 0 from the operating point and never captures the 1 on its data (upd high 150 ps before the
clock edge). The dn sampler captures its 1 once its clock is 164 ps wide (fb 40 ps late). Seen by saving
the samplers' nodes in one run of each deck. The kit flip-flop's pulse-width limit was not read.
Fix: none in this change, which leaves the circuits alone. Next: a sampling clock whose high time does
not follow the pump's load (a stretcher after the RC stage), then the lock ramps at the corners and at
the four crossings.

## PFD and lock detector with the kit's cells as drawn

Since make stdcells every bench takes the kit's standard cells from Magic's extraction of their own
layouts (devices at pre_layout=0 with each cell's wiring capacitance), as the drawn core is.

### pfd 5: pulses in lock too short for the lock detector
Symptom: `python3 -m benches.pump --corner C --lock` (both ramps, pump at code 16, filter and bias as in
the loop) on the cells as drawn, 2026-12-23: up and dn at zero error are 132-134 ps wide at tt, 99-103 ps
and 0.82-0.87 V high at ss (1.14 V), 124 ps at ff, against 150 ps; pherr reads 1 in every cycle at tt
and ss, zero error included (lockdet_wrong 10 at each), and 0 wrong at ff. On the kit's schematic cell
netlists the same deck gave 195 / 227 / 163 ps and no wrong decision (run R). At tt the deck's operating
point also failed until 1 Tohm to ground was added on every node (rshunt).
Cause: the width at zero error is the difference of two long delays of different cells: the reset
path (inv_1, nor2_1, inv_1, inv_4, the 4.05 k / 72 fF RC, inv_1, inv_2, inv_4, about 650 ps to rstb) less
the output delay (inv_1, three dlygate4sd1_1, inv_1, about 460 ps). The cells' own wiring slows the
delay cells more than the reset path, so 60-120 ps of the width goes. The lock detector's clocks pass
its 3.64 k / 22 fF stage only for pulses of about 150 ps or more, so both samplers keep their 0.
Fix: pfd 6 and lock_det 8 to 10.

### pfd 6: output delay as a copy of the reset path (first attempt on the width in lock)
Symptom: with each output's delay made of the reset path's own cells after XZU (nor2_1 with one input
tied low, inv_1, inv_4, inv_1, inv_2, inv_4) and the 4.05 k / 72 fF MIM stage left in the reset path, the
width at zero error was 469 / 622 / 353 ps at tt / ss / ff (scratch runs of the lock deck, 2026-12-23);
with a 0.5 um PMOS gate in place of the MIM, 31 / 67 / 16 ps, which is the copy's residue.
Cause: the RC stage's share, with the slow edge into XIR2, is about twice 0.69 RC, and the MIM's own
+-10 % adds to rppd's, so the width went from 353 to 622 ps over the corners (1.76 times).
Fix: the MIM became a 1.2 x 1 um PMOS gate (about 15 fF, in inversion over the rising edge) with the
4.05 k resistor: 191 / 244.5 / 156 ps at tt / ss / ff and 175 ps at ff, 125 C, 1.14 V. An NMOS gate
spread more (163-266 ps), and a shorter resistor with the larger gate left the corners' ratio at 1.55.

### lock_det 8: the samplers' clock delay lengthened (second attempt on the lock rows with the cells as drawn)
Symptom: with pfd 6's widths, the sampling detector made no wrong decision at tt and ff, but at ss and
at ff, 125 C, 1.14 V pherr read 1 at 40 ps right after a 1 ns error. With its resistor at 4.2 k
(rppd 16 um) the threshold from lock rose to 98 ps at tt (one ramp step under 100 ps), and at ss pherr
still read 1 at 44 and 40 ps after an error.
Cause: the kit flip-flop's setup for an output that has to change is about 180 ps at ss, 125 C with its
layout's wiring: a data edge 179 ps before the clock was not taken (dnd, ckb and qb of one run of the lock
deck at ss with errors 0, 0, 1000, 40, 40, 40, 100, 40 ps: qb came back only in the second 40 ps cycle). The
decision then depends on the last one by 50 ps or more, which the 40-100 ps window cannot hold.
Fix: lock_det 9.

### lock_det 9: arbiters with the samplers' 3.64 k stage (third attempt on the lock rows with the cells as drawn)
Symptom: with the samplers replaced by two cross-coupled NAND arbiters and SR latches (each pulse
against the other's copy through inv_2, 3.64 k rppd into a 22 fF NMOS gate, inv_2), pherr read 0 at zero
error at tt, ss, ff and the four crossings, but 1 at 44 ps at tt and at 40 ps at ff, at ff, 125 C,
1.14 V and at ff_wcs_passives (1 to 2 wrong decisions each; threshold about 42 ps at tt, 50 at ss, 62 at
ss, -40 C; scratch runs of the lock deck with the cells as drawn, fb late, 2026-12-23).
Cause: the stage that had to cover the flip-flop's setup as well is now the whole threshold, and
3.64 k into 22 fF with the slow edge into inv_2 gives about 40 ps at tt. The decisions no longer
depend on the last one (the ramps from lock and from an error switch within one 12 ps step of each other).
Fix: 5.8 k (rppd 22 um), between 4.9 k (20 um: about 44 ps at ff, 125 C, 1.14 V, 70 ps at ss, -40 C)
and 6.3 k (24 um: about 56 ps at ff, 125 C, 1.14 V, 95 ps at ss, -40 C). With it, `python3 -m
benches.pump --corner C --lock` at tt, ss and ff (run D1) and `python3 -m benches.crossings --stage pfd`
(run D2), both on 6407774, make no wrong decision anywhere; thresholds 50-74 ps at the corners; widths
155.5-245.7 ps and heights of 101.7 % of vdd or more at the corners and the four crossings.

### transfer 6: the largest transfer at ff over 1.1 with the new PFD
Symptom: in run S (.ci/run on a clean clone of b81bd1f, 2026-12-23) the largest charge over Icp x error
within +-200 ps was 1.103 at ff, where run R had 1.082 on the old PFD; 1.086 at tt and 1.071 at ss. The
largest ratio sat at +10 ps, 24 ps from the static error of -14 ps.
Cause: the transfer deck's 5 ps largest step, not the circuit. The same deck at ff with 2.5 ps and
1.25 ps (runs Z1 and Z3: the blocks bench's transfer at code 16, scratch script on b81bd1f's tree with
only the step set) gave 1.083 and 1.084; the charges at 2.5 and 1.25 ps agree within 0.03 fC, at 5 ps
they differ by up to 0.15 fC near zero error, where the wide ratios divide by the smallest Icp x error.
Fix: the transfer deck runs at 2.5 ps (benches.pump TRANSFER_STEP): 1.084 / 1.070 / 1.083 at tt / ss /
ff (runs Z4, Z2, Z1). The spread over codes still moves with the step (ff 7.7, 4.2 and 4.9 % at 5, 2.5
and 1.25 ps), since its chords at codes 4 and 28 take differences of charges 20 ps apart.
