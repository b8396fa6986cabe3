`timescale 1ns / 1ps

module ctrl_reset_tb;

  logic       clk = 1'b0, rst_n = 1'b1, fb4, pherr = 1'b1;
  logic [1:0] fbq = 2'b00;
  logic       psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [3:0] paddr = '0;
  logic [7:0] pwdata = '0;
  logic [7:0] prdata;
  logic       pready, force_loop, en, lock, lol, cal_fail;
  logic [2:0] band;
  logic [4:0] icp;
  logic [3:0] p;
  logic [1:0] vsel;

  int unknown_outputs = 0, wrong_values = 0, checks = 0;
  bit [11:0] seen_unknown = '0;

  nesko_ctrl dut (.*);

  // CLOCKS: clk at 100 MHz, the Johnson state stepping at 400 MHz as fb would at N = 16
  always #5 clk = ~clk;
  always #1.25 fbq = {fbq[0], ~fbq[1]};
  assign fb4 = fbq[1];

  // OUTPUT CHECK
  task automatic check_known(input string where);
    logic [11:0] unknown;
    unknown = {$isunknown(prdata), $isunknown(pready), $isunknown(band), $isunknown(icp), $isunknown(p),
               $isunknown(force_loop), $isunknown(vsel), $isunknown(en), $isunknown(lock), $isunknown(lol),
               $isunknown(cal_fail), 1'b0};
    checks++;
    if (unknown != 0) begin
      if ((unknown & ~seen_unknown) != 0)
        $display("unknown output at %0t ns (%s): prdata=%b pready=%b band=%b icp=%b p=%b force=%b vsel=%b en=%b lock=%b lol=%b cal_fail=%b",
                 $time, where, prdata, pready, band, icp, p, force_loop, vsel, en, lock, lol, cal_fail);
      seen_unknown |= unknown;
    end
  endtask

  task automatic check_reset_values(input string where);
    if ({en, force_loop, vsel, band, icp, p, lock, lol, cal_fail, pready} !==
        {1'b0, 1'b1, 2'b00, 3'd0, 5'd16, 4'd0, 1'b0, 1'b0, 1'b0, 1'b1}) begin
      wrong_values++;
      $display("wrong value in reset at %0t ns (%s): en=%b force=%b vsel=%b band=%0d icp=%0d p=%b lock=%b lol=%b cal_fail=%b",
               $time, where, en, force_loop, vsel, band, icp, p, lock, lol, cal_fail);
    end
  endtask

  task automatic read_all();
    for (int address = 0; address < 16; address++) begin
      @(negedge clk);
      psel = 1'b1;
      paddr = 4'(address);
      @(negedge clk);
      penable = 1'b1;
      #1 check_known($sformatf("read %0d", address));
      @(negedge clk);
      psel = 1'b0;
      penable = 1'b0;
    end
  endtask

  initial begin
    // reset asserted with no clk edge yet: the outputs must be known at once
    #2 rst_n = 1'b0;
    #1 check_known("reset, before any clk edge");
    check_reset_values("reset, before any clk edge");
    repeat (5) begin
      @(negedge clk);
      check_known("reset");
      check_reset_values("reset");
    end
    read_all();

    // released: run through bias, search and trim, checking every cycle
    #3 rst_n = 1'b1;
    repeat (1200) begin
      @(negedge clk);
      check_known("running");
      if ($time % 1000 < 10) pherr = ~pherr;
    end
    read_all();

    // asserted again mid-sequence, between clk edges
    #3.3 rst_n = 1'b0;
    #0.5 check_known("second reset");
    check_reset_values("second reset");
    repeat (3) @(negedge clk);
    check_reset_values("second reset, clocked");
    #3 rst_n = 1'b1;
    repeat (200) begin
      @(negedge clk);
      check_known("running again");
    end

    unknown_outputs = $countones(seen_unknown);
    $display("reset_checks = %0d", checks);
    $display("reset_wrong_values = %0d", wrong_values);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
