`timescale 1ns / 1fs

module ctrl_harness #(
    parameter int TRIM_NUMERATOR = 1885,
    parameter int TRIM_OFFSET    = 24,
    parameter int TRIM_CYCLES    = 288
);

  // STIMULUS: clk runs while the reference is on; fbq, pherr and the register port come from cocotb
  logic       clk = 1'b0;
  logic       reference_on = 1'b1;
  logic       rst_n = 1'b1;
  logic [1:0] fbq = 2'b00;
  logic [1:0] fbq_pins = 2'b00;
  logic       fb4 = 1'b0;
  logic       pherr = 1'b1;
  real        race = 0.0;  // ns from the Johnson state to fb4, so to the Gray counters; either sign
  logic       psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [3:0] paddr = '0;
  logic [7:0] pwdata = '0;

  wire  [7:0] prdata;
  wire        pready;
  wire  [2:0] band;
  wire  [4:0] icp;
  wire  [3:0] p;
  wire        force_loop, en, lock, lol, cal_fail;
  wire  [1:0] vsel;

  always #5 if (reference_on) clk = ~clk;

  always @(fbq) fbq_pins <= #(race < 0.0 ? -race : 0.0) fbq;
  always @(fbq[1]) fb4 <= #(race > 0.0 ? race : 0.0) fbq[1];

  nesko_ctrl #(
      .TRIM_NUMERATOR(TRIM_NUMERATOR),
      .TRIM_OFFSET(TRIM_OFFSET),
      .TRIM_CYCLES(TRIM_CYCLES)
  ) dut (
      .clk(clk),
      .rst_n(rst_n),
      .fb4(fb4),
      .fbq(fbq_pins),
      .pherr(pherr),
      .psel(psel),
      .penable(penable),
      .pwrite(pwrite),
      .paddr(paddr),
      .pwdata(pwdata),
      .prdata(prdata),
      .pready(pready),
      .band(band),
      .icp(icp),
      .p(p),
      .force_loop(force_loop),
      .vsel(vsel),
      .en(en),
      .lock(lock),
      .lol(lol),
      .cal_fail(cal_fail)
  );

  // OBSERVED: the analog controls as one word, and the windows' ends
  wire [15:0] controls = {en, force_loop, vsel, band, p, icp};
  wire        search_end = dut.sequence_control.measured;
  wire        trim_end = dut.sequence_control.begin_trim;
  wire [13:0] last_count = dut.sequence_control.last_count;
  wire [13:0] count_low = dut.sequence_control.count_low;
  wire [13:0] count_high = dut.sequence_control.count_high;
  wire [3:0]  state_code = dut.sequence_control.state_code;
  wire        clamp = dut.trim.clamp;

endmodule
