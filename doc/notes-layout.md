# Layout notes: vco_core

The drawn block is vco_core alone: the core pair, the tail and its filter, the bias levels, the fixed
MOS capacitor, the 3-bit bank with its switches and drain resistors, and the three varactor slices. The
coil stays the pi model of circuits/coil.sp outside the cell. Its leads land on two TopMetal2 pads, p and
n, at the top edge of the block.

layout/vco_core.py draws it with klayout.db (`make layout`), from PCells of SG13_dev and plain shapes,
placed and wired for this block alone. `python3 layout/plot_layout.py` draws doc/plots/vco_core_layout.png.

## Budget

From the architecture's vco_core row, written down before the first shape.

| item | budget |
|---|---|
| tail | 3 mA |
| range | 5.70-6.50 GHz at typical, band step at most 85 MHz |
| band span | at least 215 MHz over 0.30-0.85 V in every band |
| specification's row | 5.95-6.25 GHz covered at every corner, extracted oscillator |
| drawn tank capacitance | under about 25 fF differential (50 fF a side), or the top band falls under 6.25 GHz |
| schematic's wire estimate | 10 fF on p and n, 5 fF on each bank node |

## Floor plan

- One device row hangs under a Metal3 channel, the MIM plates stand on top of it, and a TopMetal1 rail
  for each tank node runs along the top of the plates.
- The bank switches form one column on the tank's centre line, XM15 at the foot and XM13 at the head.
  The pair, the fixed capacitor (XM11, XM12), the bank resistors, the varactors and their resistors sit
  on either side as mirrored halves, p to the left and n to the right. The n-side blocks are drawn
  mirrored, so that every block's tank lines face the centre.
- XC4 sits on the centre line under the p rail. Each half's MIM plates run outwards from it in the order
  of the devices below them, and each tank rail comes down once, beside XC4, to the channel.
- The tail (XM4, five rows of 57 fingers), the reference diode, the bias levels and their capacitors
  XC1-XC3 are placed to the right of the tank.

Each terminal of a device rises on its own vertical Metal3 line to the top of its block, then on a
Metal4 stub to its net's Metal3 track in the channel. The MIM bottom plates (Metal5) come down to the
channel on Metal4 as well. A top plate off the tank (XC1-XC3) comes down on a TopMetal1 tab to a Metal5
island under its plate. The script checks that no two Metal4 stubs of different nets overlap, and stops
with an error when they do. Note that `klayout -r` takes SystemExit for a normal end, so the script
leaves through `os._exit(1)` to make `make layout` fail.

Every NMOS block has its own ptap1, wired to vss, and every PMOS block its own NWell with a 1 um ntap1.
XM7's well is tied to fixed_upper, as in the schematic. There is one ground and one substrate net (vss).

## Devices

Sizes match the schematic after LVS merges parallel devices. Each MOS is drawn with the schematic's
finger width and length.

| schematic | drawn |
|---|---|
| XM1, XM2 (w=48u ng=24, l=0.2u) | one row of 24 fingers each |
| XM4 (w=285u ng=285, l=1u) | five rows of 57 fingers |
| XM11, XM12 (1u/0.13u, ng=1, m=172, rfmode=1) | four rows of 43 fingers each |
| XM13-XM15 (12, 24, 48 fingers of 2 um) | one row each in the centre column |
| XM16-XM21 (1u/0.26u, m=36, 16, 35, rfmode=1) | one row of 36, 16 or 35 fingers |
| XM3, XM5-XM10 | one row each |
| rppd (w=0.5u, b=0) | straight bars of the schematic's length |
| cap_cmim | one PCell of the schematic's w and l each |

## Extraction

`signoff extract signoff/vco_core.toml vco_core -D merged=` writes Magic's netlist to
build/extracted/vco_core.spice. Magic writes every finger as a device of its own: 954 transistors against
21 instances in the schematic. A transient on that netlist took 530 s at tt in the range deck, against
22 s on the schematic. `make layout` therefore goes on to merge fingers that share all four nets, the model
and every parameter into one device with m (benches/vco_range.py), which leaves 65 device lines, and
signoff/vco_core.toml simulates that file as its own extraction. Both netlists gave the same figures at tt
to the printed digits (f_high_ghz 6.4643, f_low_ghz 5.7595 on 3b36632's drawing), in 530 s and 39 s of
ngspice.

The extracted netlist differs from the schematic in three ways that move the frequency:

- signoff gives every extracted MOS pre_layout=0, which drops the model's own estimate of layout
  parasitics, since the extracted wiring stands in for it.
- signoff gives rfmode=1 to every MOS whose gate net carries an rf device in the schematic. The fixed
  capacitor and the varactors keep their rfmode=1, and the core pair (gates on p and n) gains it. We
  measured the pair without it at tt: f_high 6.4874 and f_low 5.7882 GHz instead of 6.4981 and 5.7942, and
  0.730 V of amplitude at the top instead of 0.723 V.
- Magic puts a net's whole diffusion area on one finger and writes as=0 on the others, for which the
  model then computes its default area. The junction area of a shared drain is counted about twice.

The wiring adds 45.6 fF from p and 45.4 fF from n to vss, 12.2 fF between them and 13.1 fF from each to
fixed_channel. That is over the 25 fF differential budget, yet the drawn core runs faster than the
schematic. We take pre_layout=0 to be the cause: with pre_layout=1 put back on every extracted device, the
range deck gives 5.9088 and 5.3462 GHz at tt, 590 and 450 MHz below the extracted figures. That run also
gives the pair's 24 single fingers the rf cell's layout estimate, which the schematic's pair never had, so
it bounds the effect rather than isolating it.

The range deck's ngspice time at tt was 36 s on the merged netlist, 28 s with the pair's rfmode=1 taken
out, and 23 s on the schematic, from runs made side by side at a machine load of about 5.

## Gate fringe restored

signoff gives every extracted MOS pre_layout=0. In the kit's model (sg13g2_moslv_parm.lib) that switch
moves three terms of each lv device:

- lov, the overlap length, is 9 nm shorter (8.85 nm for PMOS). PSP turns it into an overlap capacitance
  of eox WEcv lov / toxov on each of drain and source, where WEcv is the finger width plus 10 nm, and plus
  another 0.48 um in the rf cell.
- cfrw, the rf cell's outer fringe, falls from 38.5 to 1 aF per um of Wcv (NMOS, 124 to 1 aF for PMOS),
  again on each side. The non-rf value does not depend on pre_layout.
- dlq, the channel length for charge, is 20 nm shorter (30 nm for PMOS).

These stand for the gate's field to the contacts and to Metal1 over the diffusion inside the fingers.
Magic draws the wiring outside the devices, poly straps and Metal1 included, but nothing between the gate
and the contacts within a finger, so neither the model nor the extraction holds that capacitance.

### Per finger

benches/decks/vco_core_fringe.sp holds one finger of each kind as extracted, with pre_layout=1 and 0, at
the tank's operating levels (drains and gates of the pair at vdd and its tail at 0.55 V, bank drains at
0.295 V, fixed_channel at 0.275 V, slices at 0, 0.25 and 0.45 V). It drives each gate alone at 1 MHz and
reads the gate's capacitance to drain, source and body. `python3 -m benches.vco_range --fringe tt` runs it
and sets the kit's terms beside it (f7a92c8, 2026-12-22). Values are fF a side for one finger.

| finger | in vco_core | deck, drain | deck, body | overlap | outer | overlap + outer | dlq, half |
|---|---|---|---|---|---|---|---|
| 2u/0.2u rf | XM1, XM2 | 0.581 | 0.031 | 0.345 | 0.095 | 0.441 | 0.384 |
| 2u/0.13u, off | XM13-XM15 | 0.237 | 0.066 | 0.279 | 0 | 0.279 | 0.310 |
| 2u/0.13u, on | XM13-XM15 | 0.496 | 0.011 | 0.279 | 0 | 0.279 | 0.310 |
| 1u/0.13u rf | XM11, XM12 | 0.426 | 0.008 | 0.207 | 0.057 | 0.263 | 0.230 |
| 1u/0.26u rf, vtune 0.30 V | XM16-XM21 | 0.237-0.277 | 0.038-0.044 | 0.207 | 0.057 | 0.263 | 0.230 |
| 1u/0.26u rf, vtune 0.85 V | XM16-XM21 | 0.312-0.430 | 0.008-0.027 | 0.207 | 0.057 | 0.263 | 0.230 |

Where the channel is depleted (the off switch, the slices at 0.30 V) the deck's change is 0.85 to 1.05
of overlap plus outer. In inversion the deck's change is larger by up to 0.22 fF a side, which is the
dlq term: it moves channel charge, so the model counts about 70 % of its geometric value in strong
inversion, and in depletion sends a small part of it to the body. The ss and ff runs of the same command
differ from tt by under 15 %.

### What is restored

The dlq term is the ambiguous part. It is written as channel charge, not as a field to the contacts, and
restored at its geometric value as a fixed capacitor it holds more than the model's whole estimate
(doc/failures.md, fringe 3). We therefore restore the overlap and outer parts only, at their geometric
values, and keep dlq's share as the correction's bound.

`make layout`'s merge (restore_fringe in benches/vco_range.py) puts a capacitor from each pre_layout=0
device's gate to its drain and to its source, scaled with its fingers, ng and m, and none on a side that is
tied to the gate. Nominal oxide is used, so the corners' 4 % on this term (about 4 fF on the tank) is left
out. On 6065a84's drawing it adds 447.5 fF in all, 1450 fF with Magic's 1003 fF of wiring, and LVS still
matches 51 devices and 12 ports (`signoff run signoff/vco_core.toml --only lvs,pex -j 2` on 2e77390,
2026-12-21). On the tank:

| device | restored | between |
|---|---|---|
| XM1, XM2 | 10.6 fF gate to drain and 10.6 fF gate to source, each | n and p (21.2 fF in all), p or n and tail |
| XM11, XM12 | 90.6 fF each | p or n and fixed_channel |
| XM13, XM14, XM15 | 3.35, 6.69, 13.38 fF each side | b0-b2 and the bank plates |
| XM16-XM21 | 19.0, 8.4, 18.4 fF each | a slice's plate and vtune |

### The tank before and after

benches/decks/vco_core_tank.sp drives p and n with 1 V differential at 6 GHz, both at vdd, with the core
at its operating point (bias block, tail on) and reads the differential capacitance at the top band (code
0, vtune 0.30 V) and the bottom band (code 7, 0.85 V). `make layout` runs it at tt on the merged netlist and
on circuits/vco_core.sp, and removes the merged netlist with an error when the extracted tank is under the
schematic's plus Magic's wiring on p and n, less 5 fF. That wiring counts p to n in full and each side's
wiring to every other net as to ground (51.7 fF); the 5 fF allows for the 13 fF a side to bank plates and
slices, which counts only in series with those nodes. The check takes about 2 s.

Figures at tt on 6065a84's drawing, in fF, from `python3 -m benches.vco_range build/extracted/vco_core.spice
build/extracted/vco_core_merged.spice` on 2e77390 and, for the other rows, the same deck run by hand on
edited copies of the netlists (2026-12-21):

| netlist | top band | bottom band |
|---|---|---|
| schematic | 586.6 | 765.4 |
| schematic, every MOS at pre_layout=0 | 469.3 | 649.8 |
| schematic plus wiring, less 5 fF (the check's floor) | 633.3 | 812.1 |
| extracted, before | 581.1 | 738.3 |
| extracted, overlap and outer restored (committed) | 674.4 | 824.2 |
| extracted, pre_layout=1 on every device (the bound) | 706.4 | 863.7 |

pre_layout=0 takes 117.3 and 115.6 fF from the schematic's tank. The restored fringe adds 93.3 and 85.9 fF
to the extracted one, which now holds 36.1 and 7.1 fF more than schematic plus wiring. The uncorrected
netlist lies 52.3 and 73.8 fF under the check's floor, so the check stops `make layout` on it. The bound
row lies 32.0 and 39.5 fF higher. It also gives the pair's 24 single fingers the rf cell's estimate each,
so it overstates dlq's share somewhat.

### Range on the corrected netlist

`NESKO_JOBS=2 signoff sim signoff/vco_core.toml range --corner C` on 2e77390 (6065a84's drawing,
2026-12-21), with the present sizes:

| corner | f_high (GHz) | f_low (GHz) | margin_mhz | amplitude at the top | amplitude at the bottom |
|---|---|---|---|---|---|
| tt | 6.0408 | 5.4773 | -209.2 | 0.668 V | 0.507 V |
| ss | 5.9818 | 5.3874 | -268.2 | 0.472 V | 0.133 V |
| ff | 6.0512 | 5.5358 | -198.8 | 0.777 V | 0.656 V |

Against the uncorrected figures in Results, which predate this correction, the top falls by 446-463 MHz
and the bottom by 302-317 MHz, so the top band now misses 6.25 GHz at every corner.

### Re-centred bank

The sizes below were tried on a copy of the merged netlist in /tmp with the sizes edited and the fringe
restored by the same function, through the range deck's circuit run by hand and an eight-band version of it
(code 0-7 at 0.30 and 0.85 V). The hand run gave the same f_high and f_low as `signoff sim` on the
unchanged netlist at tt. Magic's wiring is that of the present drawing.

| device | old size | new size | reason |
|---|---|---|---|
| XC4 | w=l=9.1u (125.7 fF) | w=l=5.4u (44.6 fF) | 81 fF less fixed capacitance lifts the range by about 6 %; a cut in MIM also narrows the bottom band's spread from ss to ff, from 148 to 105 MHz |
| XM11, XM12 | 172 fingers | unchanged | not needed: XC4 alone re-centres the range |
| bank units XC5-XC10, XM13-XM15 | 5.05 um unit, 12/24/48 fingers | unchanged | band step and span hold with XC4 alone |

Figures of the proposal, 2026-12-22:

| corner | f_high (GHz) | f_low (GHz) | margin_mhz | largest band step (MHz) | smallest band span (MHz) |
|---|---|---|---|---|---|
| tt | 6.4312 | 5.7765 | 173.5 | 65.8 | 270.0 |
| ss | 6.4205 | 5.6994 | 170.5 | 78.6 | 265.3 |
| ff | 6.3930 | 5.8039 | 143.0 | 55.4 | 267.9 |

The margins were confirmed by `NESKO_JOBS=2 signoff sim signoff/vco_core.toml range --corner C -D
merged=COPY` in a copy of the project at 4b429be with XC4 edited in its schematic: 173.5 MHz at tt,
170.5 MHz at ss and 142.9 MHz at ff, with 0.734/0.564 V, 0.567/0.223 V and 0.830/0.706 V of amplitude at
the top and bottom (2026-12-22).

ff binds at both ends (143.0 MHz at the top, 146.1 MHz at the bottom): its 589 MHz range is the narrowest
of the three, so no shift of the fixed capacitance can take the worst margin above about 145 MHz. XC4 at
5.3 um gave 140.4 MHz at ff, bound at the bottom. The step and span here are read at the window's two ends
only, where the blocks bench reads the whole curve. Against the budget, the range at typical (5.78-6.43 GHz)
lies inside 5.70-6.50 GHz, and the step and span hold at every corner.

On the bound netlist (pre_layout=1 on every device) the same sizes give 27.5 MHz at tt, 32.5 MHz at ss and
-26.4 MHz at ff, the top binding. The margin at ff therefore still rests on the dlq share, by about 170 MHz
at the top, which is more than the proposal's margin.

XC4 at w=l=4.1u (25.9 fF) holds on both netlists, at a lower margin:

| corner | margin_mhz, corrected | margin_mhz, bound |
|---|---|---|
| tt | 97.7 (bottom) | 122.4 (top) |
| ss | 169.8 (bottom) | 141.1 (top) |
| ff | 78.9 (bottom) | 55.0 (top) |

Its largest step at ss is 82.2 MHz and its smallest span 277.3 MHz, and its top at typical, 6.53 GHz, lies
32 MHz over the budget's 6.50 GHz.

With the bank_switch_size fault applied to a copy, `make layout` passes the tank check (746.4 and 861.5 fF
against floors of 703.8 and 843.3 fF), and with XC4 at 5.4 um the range margin at tt is -168.4 MHz, so the
range row still catches the fault.

## Results

Figures of `signoff sim signoff/vco_core.toml range --corner C` on the drawing of e4e315c (the same GDS as
92765fe), extracted,
with `--schematic` on the same circuits (no wire loads), and with `--schematic` on the schematic of
416363e, which still carried the estimated wire loads (run E's form). f_high is code 0 at vtune 0.30 V,
f_low code 7 at 0.85 V. margin_mhz is the smaller of 5950 MHz less f_low and f_high less 6250 MHz.

| corner | f_high, wire-load schematic | f_high, schematic | f_high, extracted | f_low, wire-load schematic | f_low, schematic | f_low, extracted | margin_mhz, extracted |
|---|---|---|---|---|---|---|---|
| tt | 6.4063 | 6.4517 | 6.4981 | 5.6597 | 5.6783 | 5.7942 | 155.8 |
| ss | 6.3901 | 6.4372 | 6.4449 | 5.5889 | 5.6069 | 5.6891 | 194.9 |
| ff | 6.3834 | 6.4268 | 6.4973 | 5.6966 | 5.7152 | 5.8517 | 98.3 |

Against the wire-load schematic the extracted core is 55-114 MHz higher at the top and 100-155 MHz higher
at the bottom, so the range moves up rather than falling under 6.25 GHz. The bottom end sets the margin
at tt and ff.

| corner | amplitude at the top, schematic | extracted | amplitude at the bottom, schematic | extracted |
|---|---|---|---|---|
| tt | 0.701 V | 0.723 V | 0.516 V | 0.550 V |
| ss | 0.565 V | 0.553 V | 0.215 V | 0.208 V |
| ff | 0.793 V | 0.823 V | 0.644 V | 0.694 V |

The range deck takes 29-39 s of ngspice a corner on the merged netlist, depending on the machine's load.

| check | result |
|---|---|
| DRC, kit's KLayout deck | no violation |
| LVS | 51 devices and 12 ports match |
| area | 61261 um2 |
| wiring | 1003 fF in all |

## In the loop's benches

A block once drawn goes into nesko.toml with its layout key and this netlist as its extracted view:

    [[cell]]
    name = "vco_core"
    layout = "build/layout/vco_core.gds"
    extracted = "build/extracted/vco_core_merged.spice"

With that entry, `NESKO_JOBS=2 signoff sim signoff/nesko.toml startup --corner tt -j 1` (92765fe's drawing,
2026-12-21, machine load about 5.5) simulated the extracted core, whose netlist in the run folder reads
"vco_core, extracted by the project". The same command without the entry gives the schematic's figures.

| figure | schematic, tt | extracted, tt | schematic, tt at -40 C | extracted, tt at -40 C |
|---|---|---|---|---|
| vco_start_ok | 1 | 1 | 1 | 1 |
| vco_start_ns | 84.99 | 96.99 | 81.99 | 92.99 |
| vco_start_amplitude_v | 0.555 | 0.577 | 0.578 | 0.610 |
| vco_start_ngspice_s | 190 | 374 | 227 | 483 |

The extracted core starts 12 ns later and about doubles the start-up run's ngspice time, even merged. Every
bench that carries the oscillator will slow in proportion to the core's share of its netlist.

## Faults

`signoff run signoff/vco_core.toml --only spec,faults -j 2` on ebba87a passed the range row at every
corner and caught both faults (3.5 minutes in all, 134 s of it for the faults).

- vco_core_missing_contact: XM14's gate line loses its Via2, so b1 no longer reaches the 2-unit switch.
  `make layout` leaves no netlist and `signoff extract` reports b1 one gate short.
- bank_switch_size: XM15 at 960 um (480 fingers) in the schematic and the drawing alike. LVS matches, and
  margin_mhz falls to -118.8 MHz at tt, -196.5 MHz at ss and -91.4 MHz at ff (f_high 6.13, 6.05 and
  6.16 GHz), from `signoff sim` on a patched copy of e4e315c.

## Open

- The drawing is wider than it needs to be (503 x 122 um), with the bias levels and XC1-XC3 beside the
  tank rather than under the plates.
- The tank's wiring is 45 fF a side, over its 25 fF differential budget; the range holds, so it was not
  pursued.
