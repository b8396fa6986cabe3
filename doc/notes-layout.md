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
| tank rail, coil pad to the pair's drains | at most 1 ohm a side |
| bank plate to its switch | at most 5 ohm a side |
| tail to the pair's sources | at most 2 ohm a side |
| rail from the pair to the capacitor bands | at most 0.10 ohm a side (branch Q of 200 on 1.2 pF), added with the extraction with resistance |
| rail to the fixed capacitor's gates | at most 1.02 ohm a side (branch Q of 50 on 0.48 pF), added with the extraction with resistance |
| p against n, each budgeted path | within 5 % |

## Floor plan

The block is 63.6 x 230.4 um (14653 um2, against 61261 um2 for the channel drawing of 6065a84). It is
mirrored about a vertical centre line, p on the left and n on the right, and reads from the top down:

- The coil pads (TopMetal2, 14.8 x 8 um) sit at the top edge directly over the pair's drain stacks, so the
  tank rail from pad to drain is a few um of via arrays.
- The pair XM1 (left) and XM2 (right) lies 1.6 um either side of the centre line in one ptap guard ring.
  Drains rise on Metal2 stripes to a Metal2-Metal5 plate stack under the pad, sources fall on Metal1
  to a Metal1-Metal3 bar shared by both halves, and each gate crosses the centre line to the other
  half's stack. Each gate strap reaches a via column between the two devices, XM1's rising to Metal4 and
  XM2's to Metal3, and a plate of that metal crosses to the other half's drain stack.
- The tail XM4 (15 rows of 19 fingers) sits under the pair on the centre line. A 4 um Metal3 trunk on
  the centre line joins every row's drain bar and merges into the pair's source bar, so both halves of
  the source strap are mirror images. The sources leave both ends of each row to a 2 um vss line over
  a substrate tap on either side. XC1 lies over the tail, its Metal5 plate on vss and its top plate
  joined to the tail's gate line past the plate's right edge.
- Past the pair the rails run 17.5 um wide, 5 um apart, on TopMetal2 over XC1 down to the fixed
  capacitor, where a field of TopVia2 drops them onto TopMetal1. Over the bank and varactor bands they
  narrow to 5 um of TopMetal1, joined to each plate's own TopMetal1. Below the tail come the fixed
  capacitor (XM11 under the p rail, XM12 under the n rail), XC4, the three bank bits and the three
  varactor slices. The fixed capacitor's channels run on Metal1 and Metal2 bars over each row and cross
  the centre line on Metal1 between the gate straps, so the two halves meet there at their width. Its
  gate straps carry a Metal2 line and a 1.9 um Metal3 strip along each row, with Via1 between the poly
  contacts and Via2 over them, and the strips start from Metal3-Metal5 feed plates that take the rail's
  TopMetal1 through TopVia1.
- Each bank bit's plates stand either side of the centre line over their switch. The switch's p strips
  rise on Metal2 to a bus under the p plate and its n strips fall on Metal1 to a bus under the n plate;
  each bus drops onto its own plate through Via4. A switch wider than 48 fingers is stacked in rows
  joined at their ends on Metal4. The bank resistors stand in a column outside the plates, three a side.
- Each varactor slice has its varactor rows, guard ring and feed resistor under its own coupling plate.
  The rows' channel stack rises straight into the plate's Metal5. Each row's gate strap runs on Metal1
  and Metal2, with Via1 between the poly contacts, to the centre line, where the two halves meet; vtune
  runs on a Metal3 line on the centre line, and each vvar line crosses the centre at the foot of its slice.
- The bias levels, the reference diode, XR1 and XR2 hang under a channel of their own at the foot of
  the block, as in the channel drawing, in two rows so that they keep within the tank's width. XM9 and
  XM10 form the second row, placed where their Metal3 lines rise clear of the first row's. XC2 and XC3
  lie under both rows, XC3 over XR2. Only bias nets use the channel (tail_gate, fixed_channel,
  bank_bias, vss, vdd, itail, fixed_upper, mirror); the lines from the tank come down to it on Metal4.

Every NMOS group has a substrate tap: the pair's and every varactor's guard ring, a tap at each end of
each bank switch, a bar under each fixed capacitor and the taps beside the tail. Each is tied to vss on
metal, through the vss lines beside the tail or those at the block's outer edges. There is one ground and one substrate net
(vss). MIM plates lie over devices in the bank, varactor and bias regions; the kit's deck has no rule
against it and passes the drawing.

## Devices

Sizes match the schematic after LVS merges parallel devices. Each MOS is drawn with the schematic's
finger width and length, and each size is one value in the script.

| schematic | drawn |
|---|---|
| XM1, XM2 (w=48u ng=24, l=0.2u) | one row of 24 fingers each |
| XM4 (w=285u ng=285, l=1u) | 15 rows of 19 fingers |
| XM11, XM12 (1u/0.13u, ng=1, m=164, rfmode=1) | four rows of 41 fingers each |
| XM13-XM15 (12, 24, 48 fingers of 2 um) | one row each, centred under its plates |
| XM16-XM21 (1u/0.26u, m=36, 16, 35, rfmode=1) | rows of 18 + 18, 16, and 18 + 17 fingers |
| XM3, XM5-XM10 | one row each |
| rppd (w=0.5u, b=0) | straight bars of the schematic's length |
| cap_cmim | one PCell of the schematic's w and l each |

## Resistance and current

The script records every strap and via array that carries a budgeted current as it draws it. Shapes
of one stage are in parallel and the stages of a path are in series. A strap counts its length along
the current, except a bar that collects its current evenly along its length (the pair's source bar, the
tail's drain bars, its trunk along the rows, a bank bus beyond its plate), which counts half of it.
Sheet and via figures are the kit's typical interconnect figures (sg13g2_typ.itf): Metal1 0.110,
Metal2-Metal5 0.088, TopMetal1 0.018, TopMetal2 0.011 ohm/sq; Via1-Via4 9, TopVia1 2.2, TopVia2 1.1,
Cont 17 ohm a contact.

Each path ends at the Metal1 of its device's strips (the pair's drains and sources, the switch's
strips, the tail's drains). The contacts from those strips to Activ are not counted in the totals; their
figure is printed on the line "contacts to Activ, not counted". The tank path starts at the coil pad and
counts half of its height; the bank path starts at the plate's Metal5. The tail path is the common part
(tail drains to the trunk's top) plus one half of the source bar.

The script stops with an error (`os._exit(1)`, since `klayout -r` takes SystemExit for a normal end),
and leaves no GDS, when a budgeted path is over its budget, when its p and n halves differ by more than
5 %, or when a stage or a path's contacts carry more than their limit.

The fixed capacitor's channels and each varactor slice's gates carry the tank's differential current
from one half to the other, so each is a path too: from its devices to the centre line, where the two
halves meet. Their budgets hold the branch's own Q at 50, 1 / (50 x 2 pi x 6.5 GHz x C) with C the
half's capacitance in inversion (0.48 pF for XM11 or XM12, 6.3 fF a varactor cell): 1.02 ohm for the
fixed capacitor, 2.16, 4.86 and 2.22 ohm for slices 1, 2 and 3. Each coupling plate's drop to its
varactors' channels (var1-var3, the strips' Via1 and the stack to the plate's Metal5) has its slice's
budget too. The pair's gate paths, from the other half's drain stack to the gate strap, are printed
without a budget (3.22 and 3.96 ohm, where a branch Q of 50 on 150 fF would allow 3.27). These kinds carry
AC only:
their current is printed against the DC limits, but not held to them (the gate straps reach 4.4 times,
the varactors' about once).

Two more paths carry the tank's capacitor current and are budgeted since the extraction with resistance
showed their loss (Extraction with resistance):

- The fixed capacitor's gate feed, from the TopMetal1 rail through the feed plates (Metal3-Metal5 under
  the rail, 3.0-18.2 um from the centre line) and the rows' gate straps (Metal1, Metal2 and a 1.9 um
  Metal3 strip, half their length counted) to the poly contacts. Its budget is a branch Q of 50 on
  0.48 pF, 1.02 ohm, as for the channels.
- The rail from the pair's drain stack to the capacitor bands: TopMetal2 17.5 um wide (2.5-20 um from
  the centre line) and a 10 um field of TopVia2 onto TopMetal1 over the fixed capacitor. Every
  capacitor's current passes it, so its Q adds straight to the coil's. It is held to a branch Q of 200 on
  1.2 pF (a side's capacitance below the pair at code 7), 0.10 ohm.

The table, as `make layout` prints it at 81f9b17 (2026-12-22, 31f0f4a's shapes):

```
path       stage                                  shapes      ohm     mA of limit
tank p     Via1, drain strips                         12   0.1500   4.00     0.17
tank p     Metal2, drain stripes                      12   0.0377   4.00     0.48
tank p     Via2, tank p stack                          1   0.0662   4.00     0.07
tank p     Via3, tank p stack                          1   0.0662   4.00     0.07
tank p     Via4, tank p stack                          1   0.0662   4.00     0.07
tank p     TopVia1, drain stack to rail                1   0.1375   4.00     0.18
tank p     TopMetal1, rail over the drain stack        1   0.0049  18.38     0.08
tank p     TopVia2, pad                                1   0.0393  18.38     0.07
tank p     TopMetal2, pad                              1   0.0030  18.38     0.08
tank p     contacts to Activ, not counted             72   0.2361   4.00     0.19

tank n     Via1, drain strips                         12   0.1500   4.00     0.17
tank n     Metal2, drain stripes                      12   0.0377   4.00     0.48
tank n     Via2, tank n stack                          1   0.0662   4.00     0.07
tank n     Via3, tank n stack                          1   0.0662   4.00     0.07
tank n     Via4, tank n stack                          1   0.0662   4.00     0.07
tank n     TopVia1, drain stack to rail                1   0.1375   4.00     0.18
tank n     TopMetal1, rail over the drain stack        1   0.0049  18.38     0.08
tank n     TopVia2, pad                                1   0.0393  18.38     0.07
tank n     TopMetal2, pad                              1   0.0030  18.38     0.08
tank n     contacts to Activ, not counted             72   0.2361   4.00     0.19

bank2 p    Via1, switch strips                        25   0.0720   2.34     0.05
bank2 p    Metal2, switch stripes                     25   0.0226   2.34     0.16
bank2 p    Metal2-Metal3, bus                          2   0.2814   2.34     0.59
bank2 p    Via2, bus                                   1   0.0738   2.34     0.05
bank2 p    Via3, bus                                   1   0.1500   2.34     0.10
bank2 p    Via4, bus to plate                          1   0.1667   2.34     0.11
bank2 p    contacts to Activ, not counted            150   0.1133   2.34     0.05

bank2 n    Metal1, switch strips                      24   0.0306   2.34     0.27
bank2 n    Via1, bus                                   1   0.0738   2.34     0.05
bank2 n    Metal2-Metal3, bus                          2   0.2814   2.34     0.59
bank2 n    Via2, bus                                   1   0.0738   2.34     0.05
bank2 n    Via3, bus                                   1   0.1500   2.34     0.10
bank2 n    Via4, bus to plate                          1   0.1667   2.34     0.11
bank2 n    contacts to Activ, not counted            144   0.1181   2.34     0.05

bank1 p    Via1, switch strips                        13   0.1385   1.17     0.05
bank1 p    Metal2, switch stripes                     13   0.0435   1.17     0.15
bank1 p    Metal2-Metal3, bus                          2   0.1467   1.17     0.29
bank1 p    Via2, bus                                   1   0.1023   1.17     0.03
bank1 p    Via3, bus                                   1   0.1667   1.17     0.05
bank1 p    Via4, bus to plate                          1   0.1667   1.17     0.05
bank1 p    contacts to Activ, not counted             78   0.2179   1.17     0.05

bank1 n    Metal1, switch strips                      12   0.0611   1.17     0.27
bank1 n    Via1, bus                                   1   0.1023   1.17     0.03
bank1 n    Metal2-Metal3, bus                          2   0.1467   1.17     0.29
bank1 n    Via2, bus                                   1   0.1023   1.17     0.03
bank1 n    Via3, bus                                   1   0.1667   1.17     0.05
bank1 n    Via4, bus to plate                          1   0.1667   1.17     0.05
bank1 n    contacts to Activ, not counted             72   0.2361   1.17     0.05

bank0 p    Via1, switch strips                         7   0.2571   0.59     0.04
bank0 p    Metal2, switch stripes                      7   0.0808   0.59     0.14
bank0 p    Metal2-Metal3, bus                          2   0.0794   0.59     0.15
bank0 p    Via2, bus                                   1   0.1875   0.59     0.03
bank0 p    Via3, bus                                   1   0.3000   0.59     0.05
bank0 p    Via4, bus to plate                          1   0.3000   0.59     0.05
bank0 p    contacts to Activ, not counted             42   0.4048   0.59     0.05

bank0 n    Metal1, switch strips                       6   0.1222   0.59     0.27
bank0 n    Via1, bus                                   1   0.1875   0.59     0.03
bank0 n    Metal2-Metal3, bus                          2   0.0794   0.59     0.15
bank0 n    Via2, bus                                   1   0.1875   0.59     0.03
bank0 n    Via3, bus                                   1   0.3000   0.59     0.05
bank0 n    Via4, bus to plate                          1   0.3000   0.59     0.05
bank0 n    contacts to Activ, not counted             36   0.4722   0.59     0.05

tail       Via1, tail drain strips                    15   0.0600   3.00     0.05
tail       Metal2, tail drain bars                    30   0.0515   3.00     0.18
tail       Via2, drain bars to trunk                  15   0.0600   3.00     0.05
tail       Metal3, trunk                               1   0.4378   3.00     0.38
tail       contacts to Activ, not counted            450   0.0378   3.00     0.02

tail p     Metal1, source strips                      13   0.0524   1.50     0.32
tail p     Metal2-Metal3, source bar                   2   0.2534   1.50     0.31
tail p     Via1, source bar                            1   0.0882   1.50     0.04
tail p     Via2, source bar                            1   0.0882   1.50     0.04
tail p     contacts to Activ, not counted             78   0.2179   1.50     0.06

tail n     Metal1, source strips                      13   0.0524   1.50     0.32
tail n     Metal2-Metal3, source bar                   2   0.2534   1.50     0.31
tail n     Via1, source bar                            1   0.0882   1.50     0.04
tail n     Via2, source bar                            1   0.0882   1.50     0.04
tail n     contacts to Activ, not counted             78   0.2179   1.50     0.06

gate p     Metal1, gate strap                          1   1.6198   2.27     4.44
gate p     Via1, gate column                           1   0.7500   2.27     0.47
gate p     Via2, gate column                           1   0.7500   2.27     0.47
gate p     Metal3, crossing                            1   0.0968   2.27     0.57

gate n     Metal1, gate strap                          1   1.6198   2.27     4.44
gate n     Via1, gate column                           1   0.7500   2.27     0.47
gate n     Via2, gate column                           1   0.7500   2.27     0.47
gate n     Via3, gate column                           1   0.7500   2.27     0.47
gate n     Metal4, crossing                            1   0.0880   2.27     0.52

fixed p    Metal1-Metal2, channel bars                 8   0.1440   1.81     0.22
fixed p    Via1, channel bars                          4   0.0216   1.81     0.01
fixed p    Metal1, centre crossing                     4   0.0791   1.81     0.31

fixed n    Metal1-Metal2, channel bars                 8   0.1440   1.81     0.22
fixed n    Via1, channel bars                          4   0.0216   1.81     0.01
fixed n    Metal1, centre crossing                     4   0.0791   1.81     0.31

fixed gate p Metal1-Metal3, gate straps                 12   0.1007   1.81     0.12
fixed gate p Via1, along the rows                        4   0.0562   1.81     0.03
fixed gate p Via2, along the rows                        4   0.0549   1.81     0.03
fixed gate p Via3, feed plates                           1   0.0135   7.25     0.03
fixed gate p Via4, feed plates                           1   0.0135   7.25     0.03
fixed gate p TopVia1, feed plates                        1   0.0144   7.25     0.03

fixed gate n Metal1-Metal3, gate straps                 12   0.1007   1.81     0.12
fixed gate n Via1, along the rows                        4   0.0562   1.81     0.03
fixed gate n Via2, along the rows                        4   0.0549   1.81     0.03
fixed gate n Via3, feed plates                           1   0.0135   7.25     0.03
fixed gate n Via4, feed plates                           1   0.0135   7.25     0.03
fixed gate n TopVia1, feed plates                        1   0.0144   7.25     0.03

rail p     TopMetal2, pair to the bands                1   0.0282  18.38     0.07
rail p     TopVia2, onto the bands' TopMetal1          1   0.0275  18.38     0.05

rail n     TopMetal2, pair to the bands                1   0.0282  18.38     0.07
rail n     TopVia2, onto the bands' TopMetal1          1   0.0275  18.38     0.05

vtune var2 p Metal1-Metal2, along the row                2   0.8034   1.52     1.88
vtune var2 p Metal1-Metal2, to the ring                  2   0.1727   1.52     1.88
vtune var2 p Metal2, over the ring to the centre line      1   0.7861   1.52     2.54
vtune var2 p Via1, along the row                         1   0.6000   1.52     0.25

vtune var2 n Metal1-Metal2, along the row                2   0.8034   1.52     1.88
vtune var2 n Metal1-Metal2, to the ring                  2   0.1727   1.52     1.88
vtune var2 n Metal2, over the ring to the centre line      1   0.7861   1.52     2.54
vtune var2 n Via1, along the row                         1   0.6000   1.52     0.25

vtune var1 p Metal1-Metal2, along the row                4   0.4539   1.71     1.06
vtune var1 p Metal1-Metal2, to the ring                  4   0.0864   1.71     1.06
vtune var1 p Metal2, over the ring to the centre line      2   0.3931   1.71     1.43
vtune var1 p Via1, along the row                         2   0.2647   1.71     0.13

vtune var1 n Metal1-Metal2, along the row                4   0.4539   1.71     1.06
vtune var1 n Metal1-Metal2, to the ring                  4   0.0864   1.71     1.06
vtune var1 n Metal2, over the ring to the centre line      2   0.3931   1.71     1.43
vtune var1 n Via1, along the row                         2   0.2647   1.71     0.13

vtune var3 p Metal1-Metal2, along the row                4   0.4404   1.62     1.03
vtune var3 p Metal1-Metal2, to the ring                  4   0.0864   1.62     1.00
vtune var3 p Metal2, over the ring to the centre line      2   0.3931   1.62     1.35
vtune var3 p Via1, along the row                         2   0.2727   1.62     0.12

vtune var3 n Metal1-Metal2, along the row                4   0.4404   1.62     1.03
vtune var3 n Metal1-Metal2, to the ring                  4   0.0864   1.62     1.00
vtune var3 n Metal2, over the ring to the centre line      2   0.3931   1.62     1.35
vtune var3 n Via1, along the row                         2   0.2727   1.62     0.12

var2 p     Via1, varactor strips                      17   0.2647   1.00     0.07
var2 p     Via2, var2 p stack                          1   0.1731   1.00     0.05
var2 p     Via3, var2 p stack                          1   0.1731   1.00     0.05
var2 p     Via4, var2 p stack                          1   0.1731   1.00     0.05
var2 p     contacts to Activ, not counted             51   0.3333   1.00     0.07

var2 n     Via1, varactor strips                      17   0.2647   1.00     0.07
var2 n     Via2, var2 n stack                          1   0.1731   1.00     0.05
var2 n     Via3, var2 n stack                          1   0.1731   1.00     0.05
var2 n     Via4, var2 n stack                          1   0.1731   1.00     0.05
var2 n     contacts to Activ, not counted             51   0.3333   1.00     0.07

var1 p     Via1, varactor strips                      38   0.1184   1.00     0.03
var1 p     Via2, var1 p stack                          2   0.0776   1.00     0.02
var1 p     Via3, var1 p stack                          2   0.0776   1.00     0.02
var1 p     Via4, var1 p stack                          2   0.0776   1.00     0.02
var1 p     contacts to Activ, not counted            114   0.1491   1.00     0.03

var1 n     Via1, varactor strips                      38   0.1184   1.00     0.03
var1 n     Via2, var1 n stack                          2   0.0776   1.00     0.02
var1 n     Via3, var1 n stack                          2   0.0776   1.00     0.02
var1 n     Via4, var1 n stack                          2   0.0776   1.00     0.02
var1 n     contacts to Activ, not counted            114   0.1491   1.00     0.03

var3 p     Via1, varactor strips                      37   0.1216   1.00     0.03
var3 p     Via2, var3 p stack                          2   0.0804   1.00     0.02
var3 p     Via3, var3 p stack                          2   0.0804   1.00     0.02
var3 p     Via4, var3 p stack                          2   0.0804   1.00     0.02
var3 p     contacts to Activ, not counted            111   0.1532   1.00     0.03

var3 n     Via1, varactor strips                      37   0.1216   1.00     0.03
var3 n     Via2, var3 n stack                          2   0.0804   1.00     0.02
var3 n     Via3, var3 n stack                          2   0.0804   1.00     0.02
var3 n     Via4, var3 n stack                          2   0.0804   1.00     0.02
var3 n     contacts to Activ, not counted            111   0.1532   1.00     0.03

tank p     total, budget 1.00                              0.5709
tank n     total, budget 1.00                              0.5709
bank2 p    total, budget 5.00                              0.7664
bank2 n    total, budget 5.00                              0.7761
bank1 p    total, budget 5.00                              0.7643
bank1 n    total, budget 5.00                              0.7457
bank0 p    total, budget 5.00                              1.2049
bank0 n    total, budget 5.00                              1.1766
tail p     total, budget 2.00                              1.0915
tail n     total, budget 2.00                              1.0915
gate p     total, no budget                                3.2166
gate n     total, no budget                                3.9578
fixed p    total, budget 1.02                              0.2448
fixed n    total, budget 1.02                              0.2448
fixed gate p total, budget 1.02                              0.2532
fixed gate n total, budget 1.02                              0.2532
rail p     total, budget 0.10                              0.0557
rail n     total, budget 0.10                              0.0557
vtune var2 p total, budget 4.86                              2.3623
vtune var2 n total, budget 4.86                              2.3623
vtune var1 p total, budget 2.16                              1.1980
vtune var1 n total, budget 2.16                              1.1980
vtune var3 p total, budget 2.22                              1.1926
vtune var3 n total, budget 2.22                              1.1926
var2 p     total, budget 4.86                              0.7839
var2 n     total, budget 4.86                              0.7839
var1 p     total, budget 2.16                              0.3512
var1 n     total, budget 2.16                              0.3512
var3 p     total, budget 2.22                              0.3627
var3 n     total, budget 2.22                              0.3627
tank halves: p 0.5709 ohm, n 0.5709 ohm, apart by 0.0 % (at most 5 %)
bank2 halves: p 0.7664 ohm, n 0.7761 ohm, apart by 1.2 % (at most 5 %)
bank1 halves: p 0.7643 ohm, n 0.7457 ohm, apart by 2.4 % (at most 5 %)
bank0 halves: p 1.2049 ohm, n 1.1766 ohm, apart by 2.3 % (at most 5 %)
tail halves: p 1.0915 ohm, n 1.0915 ohm, apart by 0.0 % (at most 5 %)
fixed halves: p 0.2448 ohm, n 0.2448 ohm, apart by 0.0 % (at most 5 %)
fixed gate halves: p 0.2532 ohm, n 0.2532 ohm, apart by 0.0 % (at most 5 %)
rail halves: p 0.0557 ohm, n 0.0557 ohm, apart by 0.0 % (at most 5 %)
vtune var2 halves: p 2.3623 ohm, n 2.3623 ohm, apart by 0.0 % (at most 5 %)
vtune var1 halves: p 1.1980 ohm, n 1.1980 ohm, apart by 0.0 % (at most 5 %)
vtune var3 halves: p 1.1926 ohm, n 1.1926 ohm, apart by 0.0 % (at most 5 %)
var2 halves: p 0.7839 ohm, n 0.7839 ohm, apart by 0.0 % (at most 5 %)
var1 halves: p 0.3512 ohm, n 0.3512 ohm, apart by 0.0 % (at most 5 %)
var3 halves: p 0.3627 ohm, n 0.3627 ohm, apart by 0.0 % (at most 5 %)
tank current 18.4 mA peak, tail 3.0 mA; worst use of a current limit 0.59
block 63.6 x 230.4 um, 14653 um2
```

The last column is the stage's current against its limit from the kit's process specification
(SG13G2_os_process_spec, maximum current densities for 11 years at 105 C): Metal1 1 mA/um, Metal2-Metal5
2 mA/um (0.6 mA for a line of 0.3 um or less), TopMetal1 15 mA/um, TopMetal2 16 mA/um, Via1-Via4
0.4 mA, TopVia1 1.4 mA, TopVia2 10 mA a via. The currents are the tail's 3 mA (1.5 mA a half), 4 mA for
a side of the pair (3 mA switched plus its own capacitance), and the tank's circulating current, 0.75 V
on 600 fF at 6.5 GHz, 18.4 mA peak, on the pad and the rails. A bank path carries 0.75 V on its two
plates in series at 6.5 GHz. Contacts carry at most 0.3 mA each. AC currents are taken at their peak
against the DC limits. The worst stage uses 0.59 of its limit (the bank2 bus). The kit gives its limits
at 105 C only, so the margin at the specification's 125 C is not shown.

Outside the budgeted paths, the rails over the bands (5 um of TopMetal1 joining the plates' own
TopMetal1) carry at most the 18.4 mA to the capacitors against 75 mA, and the tail's vss lines
(2 um of Metal3 a side, joined to the outer vss lines by 1 um straps) carry 1.5 mA a side against 2 mA.

## Extraction

The figures of this section and of Results below are of the channel drawing, at the commits they
name, and have not been rerun on the RF drawing. "Results of the RF drawing" gives the figures rerun on
it.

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

A cut in MIM lifts every band and also narrows the bottom band's spread from ss to ff, so XC4 was cut
first. The corrected netlist alone was centred by XC4 at 5.4 um on the channel drawing (143-174 MHz at
the three corners), but on the bound netlist (pre_layout=1 on every device, no restored fringe) that size
gave -26.4 MHz at ff, so the margin's sign still rested on the dlq share, worth about 170 MHz at the top.
We therefore centre on the corrected netlist, our best estimate, and keep the bound's margin positive.

`NESKO_JOBS=1 signoff sim signoff/vco_core.toml range -j 3` in scratch copies of the sources with each
size, and the same with `-D merged=` on the bound netlist (2026-12-22):

| drawing | XC4 | XM11, XM12 | margin_mhz tt / ss / ff, corrected | margin_mhz tt / ss / ff, bound |
|---|---|---|---|---|
| RF, first crossings (499185d) | 9.1 um | 172 cells | misses, ss -307.8 | misses, ff -380.0 |
| RF, first crossings | 5.4 um | 172 cells | 142.8 at tt | ff -59.6 |
| RF, first crossings | 4.6 um | 172 cells | 133.8 / 202.3 / 111.3 | 52.1 / 62.2 / -6.7 |
| RF, first crossings | 4.3 um | 172 cells | 117.1 / 189.3 / 96.4 | 72.9 / 85.9 / 11.2 |
| RF, first crossings | 4.1 um | 172 cells | 106.5 / 178.0 / 87.0 | 86.1 / 101.0 / 22.6 |
| RF, wide returns (6307f5f) | 4.1 um | 172 cells | 151.1 / 178.5 / 130.3 | 27.1 / 39.4 / -33.1 |
| RF, wide returns | 4.1 um | 160 cells | 84.6 / 160.0 / 62.8 | 119.1 / 130.6 / 57.9 |
| RF, wide returns | 4.1 um | 156 cells | 61.9 / 138.9 / 39.8 | 150.5 / 161.8 / 89.0 |
| RF, wide returns (kept, 2455931) | 4.1 um | 164 cells | 107.0 / 180.9 / 85.5 | 88.0 / 99.8 / 27.2 |

The wide capacitor returns of layout failure 6 added about 12 fF to the tank at tt, which the fixed MOS
capacitor gives back at 164 cells (0.48 pF a side). At the kept sizes the corrected netlist gives
6.489-5.843 GHz at tt, 6.486-5.769 GHz at ss and 6.443-5.865 GHz at ff. The top at typical lies inside the
budget's 6.50 GHz. ff binds on both netlists, at the bottom on the corrected one and at the top on the
bound. 160 cells would balance ff's two readings (63 and 58 MHz), at 22 MHz less on the corrected
netlist at tt and ff.

The bank_switch_size fault is still caught at the kept sizes, though by less than on the channel
drawing: on a patched copy of 2455931's sources the range row misses at ss by 17.2 MHz and at ff by
1.7 MHz (14.9 MHz met at tt). At 160 cells it would have escaped (8.8 MHz met at ss).

## Results of the channel drawing

These predate the RF drawing and the restored fringe. Figures of `signoff sim signoff/vco_core.toml range --corner C` on the drawing of e4e315c (the same GDS as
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

## Results of the RF drawing

These are the RF drawing's figures before the restored fringe and XC4 at 4.1 um; the present figures
are in Re-centred bank.

`NESKO_JOBS=2 signoff sim signoff/vco_core.toml range --corner C` at baeed8d (2026-12-22), after
`make layout`, against the channel drawing at 6065a84 (2026-12-21, same command). No device size
changed. The tank of baeed8d is that of 5bb0e4e and 60fd0a1, whose runs gave the same figures to within
0.1 MHz; only the bias row moved.

| corner | f_high, channel | f_high, RF | f_low, channel | f_low, RF | margin_mhz, channel | margin_mhz, RF | amplitude top / bottom, RF |
|---|---|---|---|---|---|---|---|
| tt | 6.4973 | 6.4491 | 5.7940 | 5.7795 | 156.0 | 170.5 | 0.710 / 0.545 V |
| ss | 6.4445 | 6.3937 | 5.6890 | 5.6758 | 194.5 | 143.7 | 0.538 / 0.200 V |
| ff | 6.4973 (e4e315c) | 6.4510 | 5.8517 (e4e315c) | 5.8372 | 98.3 (e4e315c) | 112.8 | 0.813 / 0.689 V |

The channel drawing's amplitudes at 6065a84 were 0.723 / 0.550 V at tt and 0.553 / 0.208 V at ss. Both
ends of the range move down by 15-50 MHz; the bottom band sets the margin at tt and ff, the top band at
ss.

`signoff run signoff/vco_core.toml --only drc,lvs,pex -j 2` at baeed8d passes: no DRC violation, LVS
matches, 842 fF of wiring in all (1003 fF on the channel drawing). The wiring on the tank, from
build/extracted/vco_core.spice at baeed8d:

| between | channel drawing (6065a84) | RF drawing |
|---|---|---|
| p and vss / n and vss | 45.6 / 45.4 fF | 36.0 / 39.7 fF |
| p and n | 12.2 fF | 15.5 fF |
| p or n and fixed_channel | 13.1 fF | 13.4 fF |
| p or n and tail | 6.2 fF | 8.8 fF |
| p or n and tail_gate | none | 5.4 fF |
| bank2_p and bank2_n | 11.7 fF | 17.7 fF |

The n side carries 3.7 fF more to vss than p: XC4's bottom plate and its island are on n.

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
  `make layout` leaves no netlist and `signoff extract` reports b1 one gate short. On the RF drawing
  the patch takes out the Via1 between XM14's gate strap and the b1 line; `make layout` on a patched
  copy of bd1500f leaves no netlist and reports port b1 lacking one sg13_lv_nmos gate.
- bank_switch_size: XM15 at 960 um (480 fingers) in the schematic and the drawing alike. LVS matches, and
  margin_mhz falls to -118.8 MHz at tt, -196.5 MHz at ss and -91.4 MHz at ff (f_high 6.13, 6.05 and
  6.16 GHz), from `signoff sim` on a patched copy of e4e315c. On the RF drawing the switch is drawn in
  ten rows of 48 fingers; on a patched copy of bd1500f, `make layout` matches and
  `signoff sim signoff/vco_core.toml range --corner tt` gives margin_mhz -26.7 (f_high 6.2233 GHz).

`NESKO_JOBS=2 signoff run signoff/vco_core.toml --only faults -j 1` catches both faults on the RF drawing,
at 72cb4c7 (116 s) and at baeed8d (113 s), 2026-12-22.

## Open

- The block is 63.6 x 230.4 um. The bias rows keep the channel drawing's form at the foot of the
  block. The second row's places were found by hand against the first row's lines, so moving a bias
  device means checking them again (the script's stub check and LVS find a clash).
- The current limits are the kit's 105 C figures; no figure at 125 C has been checked. AC currents are
  held at their peak against those DC limits on the tank, bank and tail paths only. The pair's gate
  straps (0.51 um Metal1) reach 4.4 times the DC limit at peak and the varactor gate straps about once;
  they are printed, not held.
- The pair's two gate crossings differ by one via level (3.22 and 3.96 ohm from the drawn shapes).
- The tank's wiring, 79.4 fF differential by the tank check's reckoning (p-n in full, each side to any
  other net as to ground; 58.7 fF before the wide rail and gate feed), is over its 25 fF budget, as the
  channel drawing's was. The range holds at tt, ss and ff with XC4 and the fixed MOS capacitor as
  re-sized in Re-centred bank (margin_mhz 129.8, 122.9 and 88.5 on 31f0f4a).

## Extraction with resistance

CI extracts capacitance only. `make layout-rc` writes vco_core's configuration with parasitics = "rc" into
build/rc, extracts the core with it (Magic's netlist with the gate fringe restored as on the merged
netlist; the wire resistors split each net, so no fingers are merged) and runs the range and amplitude
decks on it at tt and ss (RC_CORNERS, RC_BENCHES). `python3 -m benches.rc_paths` gives the resistance of
each budgeted path in that netlist, both ends of a path joined where they are many (the tail's drains,
the pair's sources, a slice's gates).

Magic's netlist carries Magic's poly and contact resistance, which the drawn-shape table leaves out, and
some pieces carry resistors of megohms (up to 6 Mohm on vss) beside low paths; the figures are of the
whole network.

| path | budget | channel drawing (6065a84) | first RF drawing (1c1cac3) | RF drawing (4a2ca0d) | wide rail (31f0f4a) |
|---|---|---|---|---|---|
| p port to the pair's drains | 1 ohm | 65.6 ohm | 0.871 ohm | 0.871 ohm | 0.868 ohm |
| n port to the pair's drains | 1 ohm | 66.1 ohm | 0.871 ohm | 0.871 ohm | 0.868 ohm |
| tail's drains to the pair's sources, each half | 2 ohm | | 1.233 ohm | 1.233 ohm | 1.233 ohm |
| vss to the tail's sources | | 116.9 ohm | 0.374 ohm | 0.374 ohm | 0.374 ohm |
| bank plate to its switch, worst | 5 ohm | | 1.83 ohm | 1.83 ohm | 1.83 ohm |
| fixed capacitor's channels, p half to n half | 2.04 ohm | | 150.0 ohm | 0.466 ohm | 0.466 ohm |
| varactor gates p to n, slices 1 / 2 / 3 | 4.3 / 9.7 / 4.4 ohm | | 12.0 / 24.1 / 12.0 ohm | 3.36 / 6.93 / 3.39 ohm | 3.36 / 6.93 / 3.39 ohm |
| p / n port to the pair's gates | | | 21.5 / 30.4 ohm | 4.54 / 5.21 ohm | 4.08 / 4.74 ohm |
| p / n port to the fixed capacitor's gates | 1.02 ohm | | | 3.01 / 3.02 ohm | 0.344 / 0.344 ohm |
| p port to XC4, the top of the bands | 0.10 ohm | | | 0.260 ohm | 0.093 ohm |
| p port to the bank and coupling plates | | | | 0.29-0.41 ohm | 0.12-0.24 ohm |

The channel drawing's figures are from the single node that Magic names tail, as first measured; the
RF drawings' from the joined ends. The last three rows are printed by `python3 -m benches.rc_paths` from
31f0f4a on; on 4a2ca0d they were read with the same function before it printed them.

The channel drawing and the first RF drawing do not oscillate with resistance (layout failure 6). The
RF drawing does:

| figure | capacitance only, tt | with resistance, tt | capacitance only, ss | with resistance, ss |
|---|---|---|---|---|
| f_high_ghz | 6.4887 | 6.4941 | 6.4856 | 6.4710 |
| f_low_ghz | 5.8430 | 5.8167 | 5.7691 | 5.7656 |
| margin_mhz | 107.0 | 133.3 | 180.9 | 184.4 |
| amplitude_high_v (range deck, 3.5-4.7 ns after the kick) | 0.740 | 0.601 | 0.576 | 0.407 |
| amplitude_low_v (range deck) | 0.575 | 0.434 | 0.244 | 0.076 |
| tank_weak_v (amplitude deck, settled) | 0.571 | 0.433 | 0.285 | 0.009, decaying 44 % in 4 ns |

The frequencies agree within 0.5 %. The range deck reads its swing while it is still growing, and the
resistive netlist grows more slowly, so its early amplitudes fall 19-69 % short; the settled swing of the
amplitude deck is the figure to compare.

Capacitance only: run M (`signoff run signoff/vco_core.toml -j 4` on 4a2ca0d, 2026-12-22). With
resistance: `NESKO_JOBS=1 make layout-rc RC_CORNERS=C RC_BENCHES=B` on 4a2ca0d, one worktree a corner and
bench, four side by side (2026-12-22); each range run took about 13 minutes of ngspice against 16-23 s on
the merged capacitance netlist. The amplitude deck, 20 ns of transient, did not finish within signoff's
30 minutes there, so it was run again with ngspice directly on the same decks in the same folders (about 25
minutes of ngspice each).

With resistance the weakest point (code 7 at 0.85 V) did not sustain at ss on 4a2ca0d, and at tt its
settled swing was 24 % below the capacitance-only netlist's, where the range held within 0.5 % (layout
failure 8).

### Where the loss was

A 25-minute transient a try is too slow to search with, so the loss was found from the small-signal
margin at the weakest point. `python3 -m benches.rc_admittance NETLIST --corner C` runs
benches/decks/vco_core_admittance.sp: the core at code 7 and 0.85 V with the bias block, vco_buf, the
divider's input and out_buf as in the amplitude deck, p and n held at vdd and driven 1 V apart, and the
coil alone driven the same way beside it. At the frequency where the core's and the coil's susceptances
cancel it prints both conductances, and their ratio (the core's negative conductance over the coil's loss)
is the start-up margin. The oscillator grows from small signals only above 1. With `--variants` it repeats
the run with a group of nodes tied to one node through 1 mohm each, so that the group's wiring drops out:

| group tied | nodes |
|---|---|
| fixed gates | the fixed capacitor's gate pieces to the rail's port |
| capacitor ports | every MIM top plate and fixed capacitor gate on a rail to its port |
| plates | the coupling plates' top pieces to the port, and each slice's bottom plate to its varactors' channels |
| bank | the bank plates' top pieces to the port, and each bank node's pieces together |
| pair gates | the pair's gate pieces to the port |
| rails | the pair's drain pieces to the port |
| varactor gates, fixed channels, tail | each net's device pieces together |

The small-signal ratio at ss (about 1 s a run on the merged netlist, 40 s on the resistive one):

| netlist | 4a2ca0d | 31f0f4a |
|---|---|---|
| capacitance only (merged) | 1.136 at 5.764 GHz | 1.114 at 5.685 GHz |
| resistive, as extracted | 0.920 at 5.770 GHz | 1.062 at 5.688 GHz |
| fixed gates tied | 1.072 | |
| capacitor ports tied | | 1.106 |
| plates tied | 1.016 | 1.098 |
| bank tied | 1.026 | 1.105 |
| pair gates tied | 0.947 | 1.086 |
| varactor gates tied | 0.930 | 1.072 |
| fixed channels tied | 0.928 | 1.070 |
| tail tied (the tail's pieces together) | | 1.071 |
| rails tied (the pair's drains to the port) | | 1.063 |
| every group tied | 1.204 | 1.178 |

The first runs' rails and tail groups tied only the pair fingers drawn with their drain on the rail (a
fault of the helper's first version, since fixed); at 4a2ca0d they are left out, and on 31f0f4a they were
run again with the fixed helper (the every-group rows keep the first version's). The figures are from
`NESKO_JOBS=2 python3 -m benches.rc_admittance NETLIST --corner ss --variants all` on the netlists of
4a2ca0d's drawing and of 31f0f4a, 2026-12-22.

Two terms held most of the loss on 4a2ca0d:

- The port to the fixed capacitor's gates, 3.0 ohm: a 1 um via column and two Via1 a row fed each row's
  0.3 um Metal1 gate strap. On 0.48 pF a side that alone takes about 0.4 mS of the core's 3.0 mS.
- The rail from the pair to the bands, 0.26 ohm, carries every capacitor's current, about 1.2 pF a side,
  so a fraction of an ohm costs as much. This is why tying the bank's or the plates' top pieces to the
  port helped more than the bank's or the plates' own wiring can account for.

The pair's gate paths (4.1-5.2 ohm on about 150 fF) and the coupling plates' bottom plates (0.6-1.2 ohm to
the varactors) follow. Every rf device of one row shares one gate node in Magic's netlist (4 nodes for the
164 cells of XM11, one for each pair device), and the rows' poly straps lie under and in parallel with
their Metal1, so Magic adds no poly resistance inside the fingers. The rf model's own gate resistance is
the only one counted there: counted once or twice, the figures are the same, and `make layout-rc` drops
nothing.

### Wide rail and gate feed (31f0f4a)

The drawing now budgets both terms (Resistance and current): the fixed capacitor's gate feed at a branch
Q of 50 (0.25 ohm drawn, 0.34 ohm in Magic's netlist, budget 1.02 ohm) and the rail from the pair to the
bands at a branch Q of 200 (0.056 ohm drawn, 0.093 ohm to XC4 in Magic's netlist, budget 0.10 ohm). The
pair's gate straps were widened to 0.51 um. The wider metal adds 20.7 fF to the tank at the top band
(582.5 to 603.2 fF at tt by the tank check), which lowers the range by about 1.8 %; no device size changed.

Capacitance only against resistance on 31f0f4a's drawing, the weakest point's deck settled over 18-20 ns:

| figure | capacitance only, tt | with resistance, tt | capacitance only, ss | with resistance, ss |
|---|---|---|---|---|
| f_high_ghz | 6.3798 | 6.3840 | 6.3729 | 6.3782 |
| f_low_ghz | 5.7601 | 5.7519 | 5.6885 | 5.6877 |
| margin_mhz | 129.8 | 134.0 | 122.9 | 128.2 |
| amplitude_high_v (range deck) | 0.724 | 0.710 | 0.557 | 0.547 |
| amplitude_low_v (range deck) | 0.562 | 0.523 | 0.220 | 0.165 |
| tank_weak_v (amplitude deck, settled) | 0.558 | 0.520 | 0.263 | 0.189 |
| tank_weak_drift_pct | -0.22 | -0.15 | 0.12 | 0.77 |
| small-signal ratio | 1.684 | 1.626 | 1.114 | 1.062 |

The frequencies agree within 0.15 %. The weakest point now sustains at ss, at 0.189 V against the
specification's 0.15 V, but 28 % under the capacitance-only netlist; at tt it is 7 % under. The
small-signal margin is 3.4 % short at tt and 4.7 % at ss, and at ss the oscillator sits close enough to
its threshold that the settled swing moves about six times as much. The row stays open (layout failure
11, signoff/pending vco_core_rc_amplitude). Of the 0.30 mS that every group holds together, the
capacitors' ports hold 0.12 mS (0.09 ohm of shared rail to the bands and 0.34 ohm to the fixed
capacitor's gates), the coupling plates' and the bank's own wiring most of the rest, and the pair's gates
0.05 mS.

Capacitance only: `NESKO_JOBS=1 signoff run signoff/vco_core.toml -j 1` on 31f0f4a's drawing (2026-12-22), SIGNOFF PASS
(drc, lvs, the three rows at tt, ss and ff in 578 s, both faults in 80 s). At ff it gives f_high 6.3385,
f_low 5.7831 GHz, margin_mhz 88.5 and tank_weak_v 0.695 V, and start-up takes 98, 160 and 79 ns at tt, ss
and ff. With resistance: `NESKO_JOBS=1 make layout-rc RC_BENCHES=range RC_CORNERS="tt ss"` on 31f0f4a's
drawing (2026-12-22) for the range and the small-signal ratios; the amplitude deck by `ngspice -b run.sp`
in build/rc_amplitude/CORNER, where the deck includes the corner's header from benches.nglib.setup and
one file of coil, vco_buf, out_buf, bias and the resistive core, tt and ss side by side, 1259 s (ss) and
1295 s (tt) of ngspice.

