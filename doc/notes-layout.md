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

## Extraction with resistance

CI extracts capacitance only. `make layout-rc` writes vco_core's configuration with parasitics = "rc" into
build/rc, extracts the core with it (Magic's netlist as it comes, since the wire resistors split each net
and no fingers can be merged) and runs the range and amplitude decks on it at tt and ss, one at a time.
`python3 -m benches.rc_paths` then gives the resistance of the budgeted paths in that netlist, each
path's far ends joined.

On 6065a84's drawing (`make layout-rc` on bb157af, 2026-12-22) the extraction took 4 s and wrote 984
devices, 2026 wire resistors and 845 capacitors, so Magic's resistance extraction works on this cell.
Some pieces carry resistors of megohms (up to 6 Mohm on vss) beside low paths; the figures below are of
the whole network. They are of the old drawing and will be rerun on the new one.

| path | budget | extracted |
|---|---|---|
| p port to the pair's drains | 1 ohm | 65.6 ohm |
| n port to the pair's drains | 1 ohm | 66.1 ohm |
| tail node to the pair's sources | 2 ohm | 20.2 ohm |
| tail node to the tail devices | | 107.2 ohm |
| vss to the tail devices' ground side | | 116.9 ohm |

With those resistances the core does not oscillate at tt or at ss. The operating point at tt has the
pair's common source at 0.568 V, the tail devices' tail side at 0.40-0.59 V and their ground side up to
0.22 V (0.51 V, 0.36-0.54 V and 0.20 V at ss), so the tail loses about 0.2 V of gate drive, and each tank
rail carries about 66 ohm in series with the coil.

| figure | capacitance only, tt | with resistance, tt | capacitance only, ss | with resistance, ss |
|---|---|---|---|---|
| f_high_ghz | 6.4973 | no oscillation | 6.4445 | no oscillation |
| f_low_ghz | 5.7940 | no oscillation | 5.6890 | no oscillation |
| margin_mhz | 156.0 | not measured | 194.5 | not measured |
| amplitude_high_v (range deck) | 0.723 | 6e-9 | 0.553 | 5e-9 |
| amplitude_low_v (range deck) | 0.550 | 4e-9 | 0.208 | 3.5e-9 |
| tank_weak_v (amplitude deck) | 0.547 | no oscillation (0.3 mV offset) | 0.247 | no oscillation (0.2 mV offset) |
| run time, range deck | 15 s | 273 s | 16 s | 289 s |
| run time, amplitude deck | 35 s | 531 s | 30 s | 696 s |

Capacitance only: `NESKO_JOBS=2 signoff sim signoff/vco_core.toml BENCH --corner C -j 1`, the range deck
(unchanged on this branch) on 6065a84 at ss and a068eee at tt, the amplitude deck on bb157af. With
resistance: `NESKO_JOBS=2 make layout-rc` on bb157af, logs in build/rc; the path resistances from
`python3 -m benches.rc_paths` on 9ae4ce3. A first range run at tt by hand took 210 s. The machine's load
was about 3 to 4.
