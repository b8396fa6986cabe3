# Flow notes

nesko_ctrl goes from rtl/*.sv to a routed block through the stock OpenROAD flow (ORFS at $FLOW_HOME) on the
ihp-sg13g2 platform. flow/run.sh empties build/flow and runs the flow's `make finish` there with
flow/config.mk, which reads the RTL through Yosys's slang frontend with nesko_ctrl as top. The flow
bench (`python3 -m benches.flow`, `make flow`) runs the script and reads its figures from the flow's own
reports. NUM_CORES is nproc unless set.

## Budget

The architecture gives the controller no budget of its own. Its power from the flow is added to the
loop's in the datasheet, and the sum must stay under the 36 mW row at typical. The whole transistor loop
takes 21.67 mW (run F), which leaves 14.3 mW for the controller. Timing has the specification's rows:
routed with no violation, and no negative setup or hold slack at the slow and fast corners with a 5 %
derate.

## Constraints

flow/nesko_ctrl.sdc holds the two clocks and the ports.

| item | value | reason |
|---|---|---|
| clk | 10 ns | ref / 2 |
| fb4 | 8 ns | fb / 4, which runs at 9.8 ns with the chain at N = 16 and 6.5 GHz |
| fb4 to clk, fbq to clk | set_max_delay -ignore_clock_latency 1.0 ns | the Gray pick holds while the Johnson state and the Gray counters reach the synchroniser within one fb period (2.46 ns) of each other |
| clk to fb4 | set_max_delay -ignore_clock_latency 8.0 ns | single-bit synchronisers (watchdog beat, acknowledge) |
| hold between clk and fb4 | false path | the clocks are unrelated |
| fbq | input delay 0 against fb4 | the Johnson state moves with fb4 |
| uncertainty | 0.1 ns | both clocks |
| derate | 0.95 early, 1.05 late | the specification's 5 % |
| register port inputs | 2.0 ns max, 0 min, after clk | the register bus is clocked by clk |
| outputs | 2.0 ns max, 0 min, against clk | |
| drive and load | sg13g2_buf_4, 10 fF | |
| false paths | from rst_n and pherr; from fb4 to the lock and lol pins | asynchronous inputs, each met by a synchroniser; ref_lost moves those pins while clk is stopped |

The crossings were first left to an asynchronous clock group, which times nothing between the domains.
Each crossing now has its own bound, so a placement that stretches the Gray bus or the Johnson state is
reported. -ignore_clock_latency is OpenSTA's form of -datapath_only. The fb4 flops are reset through a
two-flop synchroniser on fb4, so the release of their reset is timed on fb4 like the clk domain's on clk
(recovery and removal). With fb4 still during reset, as it is with en low, the fb4 domain stays cleared
until fb4's second edge.

## Settings

| variable | value | reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog, read as the logic bench reads it |
| CORNERS | slow typ fast | the flow repairs every corner it loads; typ is there for its power report and never binds |
| HOLD_SLACK_MARGIN | 0.1 ns | hold is repaired to 0.1 ns, so the final hold slack stays positive after routing |
| CORE_UTILIZATION | 35 % | ends at 40 % once the tree, repair buffers and padding are in |
| PLACE_DENSITY | 0.55 | spreads the cells over the core (failures, flow 1) |
| CELL_PAD_IN_SITES_GLOBAL_PLACEMENT, _DETAIL_PLACEMENT | 1 | a free site each side for Metal2 pin access (failures, flow 2) |
| MAKE_TRACKS | flow/tracks.tcl | the platform's tracks miss the cells' grid: 0.48 um across, 0.42 um up on Metal1 to Metal5 |
| FASTROUTE_TCL | flow/fastroute.tcl | layer adjustment 0.3 on Metal2 to Metal5 |
| CTS_CLUSTER_SIZE | 8 | the Liberty fanout limit of 8 binds the tree's leaves |
| CTS_BUF_DISTANCE | 100 um | the same limit at the root |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells in the fill |
| POST_FINAL_REPORT_TCL | flow/corner_slack.tcl | writes 6_corner_slack.rpt, worst setup and hold slack at slow and at fast alone |

The final report's own slack (report_worst_slack, 6_report.json) takes the worst over every corner, so
the hook asks OpenSTA for each corner in the same session, after the flow's extraction (OpenRCX with the
platform's rules) and with the derate of the SDC, which the flow carries through every stage.

## Bench

| figure | read from |
|---|---|
| route_violations | 5_2_route.json: detailed routing's DRC count plus nets that break the antenna rule |
| setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns | reports/6_corner_slack.rpt |
| area_um2, cells | 6_report.json: standard cells after the flow, fill excluded |
| power_typ_mw | 6_finish.rpt: report_power at the typical corner |
| flow_wall_s | the bench's own clock |

A missing report, a line that does not parse, a missing corner or an unconstrained slack stops the bench
with exit 2. `--reuse` reads a run already in build/flow, and `--plot PATH` writes a PNG of the flow's
own image of the routed block (doc/plots/nesko_ctrl_layout.png was written so from the run of 2c15e3d below). The flow's `make lvs` and its
KLayout DRC were not run.

## Floorplan

The first run at CORE_UTILIZATION 40 and PLACE_DENSITY 0.6 routed clean but took 13 min 55 s on 2 cores,
and 35 % with density 0.45 took 11 min 47 s (failures, flow 1 and 2). With a one-site pad the die is
401 um square (160,889 um2, core 132,727 um2), the cells fill 40 % of the core, and the router started
from 840 violations and reached none after 14 passes, nine of them on a single violation. Global
routing used a quarter of Metal2 and almost none of Metal4 and Metal5. Those figures are of 2e17377. On
2c15e3d the die is 403 um square (162,365 um2, core 133,424 um2) and the cells fill 39 % of the core; the
plot below is of that run (`python3 -m benches.flow --reuse --plot ...`).

![routed nesko_ctrl](plots/nesko_ctrl_layout.png)

## Results

The figures are from `NUM_CORES=2 make flow` (python3 -m benches.flow) at commit 2c15e3d (2026-12-21), with
the crossings constrained as above, the fb4 reset synchroniser, the 4.0 us bias wait, the retries and the
search's check. 80ec0e2 is the same without the search's check. The column 2e17377 is the earlier run
with the asynchronous clock group (`NUM_CORES=2 signoff sim signoff/nesko.toml flow -j 1`).

| figure | limit or budget | 2c15e3d | 80ec0e2 | 2e17377 |
|---|---|---|---|---|
| route_violations | 0 | 0 | 0 | 0 |
| setup_slack_slow_ns | at least 0 | 0.5176 | 0.4448 | 1.1297 |
| hold_slack_slow_ns | at least 0 | 0.3708 | 0.3703 | 0.3627 |
| setup_slack_fast_ns | at least 0 | 0.8053 | 0.7792 | 3.7157 |
| hold_slack_fast_ns | at least 0 | 0.0841 | 0.0906 | 0.0835 |
| area_um2 | | 51552.5 | 51224.1 | 53290.7 |
| cells | | 3396 | 3199 | 3464 |
| power_typ_mw | at most 14.3 | 4.47 | 4.86 | 4.98 |
| flow_wall_s, 2 cores | about 600 | 206.2 | 266.7 | 672.5 |

On 2c15e3d synthesis gives 3282 cells (385 flip-flops, 47,383 um2). The tightest setup paths are now
crossings held by their 1.0 ns bound: from the counter's top bit to its synchroniser, 0.52 ns inside it at
2c15e3d, and from ref_lost to its synchroniser, 0.44 ns at 80ec0e2. Yosys merges the rising Gray
counter's top bit with the binary counter's, which holds the same value, so that bit leaves from
rise_bin[11]; it is still a flop's output. Hold is tightest on short loops in the fb4 counter and the
lock detector (0.08-0.09 ns).

Power is OpenSTA's estimate with its default input activity and both clocks running at the periods above
(fb4 runs at 20 ns in lock, so this is high): 3.59 mW at slow, 4.47 mW at typical and 5.50 mW at fast
on 2c15e3d.
The 2e17377 run gave 3.99, 4.98 and 6.13 mW, with the flip-flops taking 44 % and the clock trees 46 % at
typical.
