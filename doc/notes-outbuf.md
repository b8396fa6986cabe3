# Output buffer notes

## Budget

The architecture's budget for out_buf, written down before the redesign. The figures are measured
into 100 fF a side at 6.25 GHz, driven by vco_buf from the tank (see Drive).

| item | budget |
|---|---|
| supply current | 4 mA (4.8 mW at 1.2 V) at typical |
| clk_out and clk_outb high level | at least 90 % of vdd, every corner and crossing |
| clk_out and clk_outb low level | at most 10 % of vdd, every corner and crossing |
| duty cycle | 45-55 %, every corner and crossing |
| delay against out_buf's supply | at most 0.1 ps/mV at typical |
| noise | 0.10 ps rms of the loop's jitter budget |
| bias | set by the circuit in every stage, never by the offset between DC-coupled inverters |

The ports stay ip in out outb vdd vss: the loop's top level (nesko_pll) instantiates the cell as it is,
and the bias block has no spare output, so out_buf makes its own tail current.
