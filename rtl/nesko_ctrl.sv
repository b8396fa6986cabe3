// PLL controller: calibration sequence, lock detection and registers.
`timescale 1ns / 1ps

module nesko_ctrl #(
    // Trim rule, from model/trim.py: Icp = (TRIM_OFFSET + code) x step, code + TRIM_OFFSET = K / d
    // rounded, d the vlo-to-vhi count difference over TRIM_CYCLES, TRIM_NUMERATOR = floor(2K) + 1.
    parameter int TRIM_NUMERATOR = 1885,
    parameter int TRIM_OFFSET    = 24,
    parameter int TRIM_CYCLES    = 288,
    // Bias and oscillator start, 2.5 us: the slowest measured settling with the precharged varactor taps is
    // 1.44 us (ss) and 1.67 us at ss and -40 C. Every bench and the flow take this default.
    parameter int BIAS_CYCLES    = 250
) (
    input  logic       clk,      // 100 MHz, ref / 2
    input  logic       rst_n,
    input  logic       fb4,
    input  logic [1:0] fbq,
    input  logic       pherr,
    // register port
    input  logic       psel,
    input  logic       penable,
    input  logic       pwrite,
    input  logic [3:0] paddr,
    input  logic [7:0] pwdata,
    output logic [7:0] prdata,
    output logic       pready,
    // analog controls
    output logic [2:0] band,
    output logic [4:0] icp,
    output logic [3:0] p,
    output logic       force_loop,  // force: pump gated, filter driven to vset
    output logic [1:0] vsel,        // 00 vmid, 01 vlo (0.45 V), 10 vhi (0.70 V)
    output logic       en,
    // flags
    output logic       lock,
    output logic       lol,
    output logic       cal_fail
);

  // RESET: asserted at once, released on clk
  logic rst_sync_n, rst_first_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      rst_first_n <= 1'b0;
      rst_sync_n  <= 1'b0;
    end else begin
      rst_first_n <= 1'b1;
      rst_sync_n  <= rst_first_n;
    end

  // FB4 RESET: asserted at once, released on fb4
  // fb4 is still while en is low, so the fb4 domain stays cleared until the oscillator runs and its first
  // two edges release it.
  logic fb_rst_sync_n, fb_rst_first_n;

  always_ff @(posedge fb4 or negedge rst_n)
    if (!rst_n) begin
      fb_rst_first_n <= 1'b0;
      fb_rst_sync_n  <= 1'b0;
    end else begin
      fb_rst_first_n <= 1'b1;
      fb_rst_sync_n  <= fb_rst_first_n;
    end

  // PARTS
  logic        enable, mode, manual, rerun, clear_flags, cal;
  logic [2:0]  manual_band, search_band;
  logic [4:0]  manual_icp, trim_code;
  logic [13:0] count, last_count, search_target, trim_target, count_low, count_high, spread;
  logic        begin_search, measured, search_more, search_far;
  logic        begin_trim, trim_fail, trim_done, clamp;
  logic [3:0]  state_code;
  logic        closed, window_done, lol_event, lock_flag, lock_state, ref_lost, ref_lost_s, lol_flag;

  regs registers (
      .clk(clk),
      .rst_n(rst_sync_n),
      .psel(psel),
      .penable(penable),
      .pwrite(pwrite),
      .paddr(paddr),
      .pwdata(pwdata),
      .prdata(prdata),
      .pready(pready),
      .enable(enable),
      .mode(mode),
      .manual(manual),
      .manual_band(manual_band),
      .manual_icp(manual_icp),
      .rerun(rerun),
      .clear_flags(clear_flags),
      .lock(lock_state),
      .lol(lol_flag | lol_event | ref_lost_s),
      .cal_fail(cal_fail),
      .clamp(clamp),
      .state_code(state_code),
      .band(band),
      .icp(icp),
      .kcount({2'd0, spread}),
      .fcount({2'd0, last_count})
  );

  freq_counter counter (
      .clk(clk),
      .rst_n(rst_sync_n),
      .fb_rst_n(fb_rst_sync_n),
      .fb4(fb4),
      .fbq(fbq),
      .count(count)
  );

  sequencer #(
      .BIAS_CYCLES(BIAS_CYCLES),
      .TRIM_CYCLES(TRIM_CYCLES)
  ) sequence_control (
      .clk(clk),
      .rst_n(rst_sync_n),
      .enable(enable),
      .manual(manual),
      .mode(mode),
      .rerun(rerun),
      .clear_flags(clear_flags),
      .manual_band(manual_band),
      .manual_icp(manual_icp),
      .count(count),
      .lol_event(lol_event),
      .lock(lock_state),
      .begin_search(begin_search),
      .measured(measured),
      .search_band(search_band),
      .search_more(search_more),
      .search_far(search_far),
      .search_target(search_target),
      .begin_trim(begin_trim),
      .trim_target(trim_target),
      .count_low(count_low),
      .count_high(count_high),
      .trim_code(trim_code),
      .trim_fail(trim_fail),
      .trim_done(trim_done),
      .bias_en(en),
      .force_loop(force_loop),
      .vsel(vsel),
      .cal(cal),
      .band(band),
      .icp(icp),
      .state_code(state_code),
      .closed(closed),
      .window_done(window_done),
      .last_count(last_count),
      .lol(lol_flag),
      .cal_fail(cal_fail)
  );

  band_search search (
      .clk(clk),
      .rst_n(rst_sync_n),
      .begin_search(begin_search),
      .target(search_target),
      .measured(measured),
      .count(last_count),
      .band(search_band),
      .more(search_more),
      .far(search_far)
  );

  icp_trim #(
      .NUMERATOR(TRIM_NUMERATOR),
      .OFFSET(TRIM_OFFSET)
  ) trim (
      .clk(clk),
      .rst_n(rst_sync_n),
      .begin_trim(begin_trim),
      .count_low(count_low),
      .count_high(count_high),
      .target(trim_target),
      .code(trim_code),
      .clamp(clamp),
      .fail(trim_fail),
      .done(trim_done),
      .spread(spread)
  );

  lock_detect detector (
      .clk(clk),
      .rst_n(rst_sync_n),
      .fb_rst_n(fb_rst_sync_n),
      .fb4(fb4),
      .pherr(pherr),
      .closed(closed),
      .window_done(window_done),
      .window_count(last_count),
      .lock(lock_flag),
      .lock_state(lock_state),
      .lol_event(lol_event),
      .ref_lost(ref_lost),
      .ref_lost_s(ref_lost_s)
  );

  mode_decode decode (
      .cal(cal),
      .mode(mode),
      .p(p)
  );

  // FLAGS: lol rises with the edge that drops lock, and the watchdog acts on the pins while clk is stopped
  assign lock = lock_flag;
  assign lol  = lol_flag | lol_event | ref_lost;

endmodule
