# NESKO datasheet

NESKO is an integer-N charge-pump PLL with an LC oscillator on IHP SG13G2. From a 200 MHz reference it
makes 6.0 GHz (N = 30) or 6.2 GHz (N = 31) at 1.2 V ± 5 % and -40 to 125 °C, as a differential CMOS
clock into 100 fF a side. This sheet describes the first cut of the whole loop: every analog block is a
schematic in transistors, and the controller, the noise and supply model and the drawn oscillator are
not built yet. Every figure below names the run that made it. Runs are `signoff sim signoff/nesko.toml
BENCH --corner C` on the sources of commit COMMIT_A; CI's `signoff run` repeats them.

## Changes from the published design

NESKO carries the synthesizer of "A wideband frequency synthesizer for a receiver application at
multiple frequencies" to SG13G2. What changed, and why:

| published design (section) | NESKO | reason |
|---|---|---|
| switched-capacitor array plus a switched inductor (3.1) | 3-bit binary cap_cmim bank only | a 5 % range needs no switched inductor |
| accumulation varactors | inversion-mode MOS varactors (sg13_lv_nmos rf cells, source and drain tied) in three AC-coupled slices on 0, 0.25 and 0.45 V | the kit's accumulation varicap stops an ngspice transient above 50 °C; three staggered slices keep the local gain near the chord (DR-7) |
| varactor gate on the tank | gate on vtune, channel AC-coupled to the tank | the channel needs 1.0-1.2 V of gate bias in the upper half of the window, which no ground-referred source gives at 1.14 V; the gain is then negative, and nesko_pll exchanges up and dn at the pump |
| fixed tank capacitance | mostly MOS capacitance with a small MIM share | MIM moves 10 % with the capacitor corner, the same way as slow MOS; the MOS capacitor moves the other way |
| prescaler and 128-255 chain (3.2) | four 2/3 cells (N = 16 to 31), the first two CML, the last two TSPC | 6.2 GHz input; the mod line between the CML stages stays CML (DR-6) |
| control-logic truth table (3.2, table 1) | rtl/mode_decode.sv, {cal, mode} to p[3:0] | the same idea for N = 30, 31 and 16 |
| off-chip filter, tens of kHz | on-chip rppd and cap_cmim third-order filter, 4 MHz closed-loop bandwidth | the PHY's digital neighbours put supply noise into the band |
| 16.368 MHz reference | 200 MHz | the PHY's reference |
| pump with an idle branch held by a buffer (3.3) | the same, with a 5-bit current trim and a forcing path to vset for calibration | holds the bandwidth across the oscillator's gain; DR-3 |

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
| icp0-icp4 | in | CMOS | pump current code, Icp = (16 + code) x 12.5 uA at the nominal bias |
| p0-p3 | in | CMOS | divider control, N = 16 + p0 + 2 p1 + 4 p2 + 8 p3, from rtl/mode_decode.sv |
| force, vsel0, vsel1 | in | CMOS | force the filter to vset: 00 and 11 vmid (0.575 V), 01 vlo (0.35 V), 10 vhi (0.80 V) |
| vdd, vss | supply | 1.2 V ± 5 % | |

Port changes against the plan: bias has vsel0, vsel1 and vset (the vset select moved into the bias
block, beside the levels it selects); cp takes its idle-branch and forcing path from vset.

## Output clock

clk_out and clk_outb are specified into 100 fF a side at 6.25 GHz: high level at least 90 % of vdd,
low level at most 10 %, duty cycle 45 to 55 %. OUTPUT_FIGURES

## Results

RESULTS

## Budgets against measured figures

BUDGETS

## Plots

PLOTS

## Not built yet, and open

OPEN
