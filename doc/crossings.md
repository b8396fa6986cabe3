# Crossings

The three corners of the check pair slow transistors with slow passives, a low supply and heat, and fast
ones with fast passives, a high supply and cold. The crossings pull those apart. Each block's shortest
bench runs once at each of the four crossings below, outside CI, on the drawn core's extracted netlist.

| crossing | MOS and diodes | bipolar | resistors | capacitors | vdd (V) | temperature (C) |
|---|---|---|---|---|---|---|
| ss_cold | ss | wcs | wcs | wcs | 1.14 | -40 |
| ff_hot_low | ff | bcs | bcs | bcs | 1.14 | 125 |
| ss_bcs_passives | ss | wcs | bcs | bcs | 1.14 | 125 |
| ff_wcs_passives | ff | bcs | wcs | wcs | 1.26 | -40 |

The passives crossings keep the MOS corner's own supply and temperature. The bias block's bipolar
reference counts as a transistor and follows the MOS corner.

## Benches

benches/crossings.py writes a header for each crossing from the kit's corner sections, as nglib does for
a corner, and a netlist of circuits/ with vco_core replaced by build/extracted/vco_core_merged.spice.
It then calls the block benches' own functions, cheapest first, each crossing's stages in order and the
four crossings side by side:

| stage | what runs | figures |
|---|---|---|
| bias | pump.bias_dc, startup.bias_start | levels, supply rejection at 1 kHz, start from a supply ramp and its settling |
| pump | pump.pump_dc, pump.force_settle | Icp at code 16, up/down mismatch at codes 0, 16 and 31 over 0.30-0.85 V, forced settling |
| drive | outbuf.weakest_band | the band with the smallest tank swing at vtune 0.30 V |
| divider | the div_tank deck at N = 31 on that band | count from the chain's power-up, first fb edge |
| out_buf | the outbuf_tank deck on that band | clk_out and clk_outb levels and duty into 100 fF |
| oscillator | vco.tuning_run on bands 0 and 7 | top of the range, bottom of the range, vco_buf swing near the top |
| pfd | pump.lock_ramp, both signs | reset pulse, lock-detector decisions at 40 and 100 ps |
| start | startup.vco_start | oscillator start from the tail's release |

`make crossings` runs them all with NESKO_JOBS=2 and prints the table below from
build/crossings/results.json. One stage at one crossing is
`python3 -m benches.crossings --crossing ss_cold --stage pump`. The range check sees only the top of
band 0 and the bottom of band 7, so it does not check the overlap of adjacent bands.

## Results

Every run used the circuits of 3d218d2. The run column gives the commit checked out when the stage
finished (1cde525 to a6485a1 changed benches and notes only) and the date. Rows under "recorded" have no
limit. The pump stage at ss_cold was run by hand with the same function (charge_pump) in its own folder,
because the first attempt was stopped.

RESULTS_TABLE

## Findings

FINDINGS
