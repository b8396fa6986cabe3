# NESKO

NESKO is an integer-N charge-pump PLL with an LC oscillator on IHP SG13G2. It makes the 6.0 GHz (N = 30)
and 6.2 GHz (N = 31) clock of a wide stacked-memory PHY from a 200 MHz reference, at 1.2 V ± 5 % and
-40 to 125 °C. It carries the integer-N synthesizer of "A wideband frequency synthesizer for a receiver
application at multiple frequencies" (sections 3.1 to 3.3) to this process: a switched-capacitor tank
with eight sub-bands, a chain of four 2/3 cells set by a small mode decode, a current-steering pump and
an on-chip third-order passive filter. doc/datasheet.md says what changed from that design and why.

This is the first cut of the whole loop. Every analog block is a hand-written transistor subcircuit,
and the loop locks at typical. The controller, the noise and supply model and the drawn oscillator are
not built yet; signoff/pending lists them with every figure that is not met.

## Block diagram

```
 ref --+--> [pfd] --up/dn--> [cp] --> [loop_filter] --vtune--> [vco_core + coil] --> [vco_buf] --+--> [out_buf] --> clk_out, clk_outb
       |      ^    |           ^  icp[4:0], force, vsel               b[2:0] ^                   |
       |      |    v           |                                              |                  v
       |      |  [lock_det]    |                                              |   [div_chain: cml_div23 x2, cml2cmos,
       |      |    | pherr     |                                              |    cmos2cml, tspc_div23 x2] <-- p[3:0]
       |      +----|------fb---+----------------------------------------------|------------+
       |           |                                   [tspc_div4] <--fb------|------------+
       |           |                                      | fb4, q[1:0]       |
       +--> [ref_div2] --clk-->+--------------------------+-------------------+--> controller (not built yet)
                                  [bias] feeds every analog block; rtl/mode_decode.sv sets p[3:0]
```

The oscillator's gain is negative (the varactor gates sit on vtune), so nesko_pll exchanges up and dn
at the pump.

## Results

RESULTS_TABLE

Rows under "missed" or "not measured" are on signoff/pending with their reasons.

## Use

The kit is expected under $PDK_ROOT (default /opt/pdk), with ngspice, Icarus Verilog, Python 3 (NumPy,
SciPy, pytest, matplotlib) and `signoff` on PATH.

```
make          # blocks bench and the model at typical, through signoff; prints the figures
make test     # what CI runs: pytest, the mode-decode test, signoff run on each configuration
```

Other targets: `make blocks CORNER=ss`, `make loop CORNER=tt`, `make loop-full` (the whole transistor loop
to settled lock, about an hour or more; doc/loop-full.md has its record), `make plots` (after `make loop`).

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine. `signoff run
signoff/nesko.toml` runs every bench at the typical, slow and fast corners and holds each figure to the
specification's rows (signoff/nesko.limits.toml, locked) and to the project's own rows
(signoff/nesko.toml). Its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on signoff/pending, which CI prints.

## Layout of the project

| folder | contents |
|---|---|
| circuits/ | one subcircuit a file, hand-written SPICE |
| rtl/, tb/ | mode decode and its Icarus test |
| model/ | phase-domain loop model (Python) |
| benches/ | ngspice benches (Python writes the decks), plot and table generators |
| signoff/ | configuration, locked limits, pending list |
| doc/ | datasheet, design review, review table, failures, block notes, plots |
| tests/ | pytest for the model and the measurement code |
