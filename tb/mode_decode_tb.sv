`timescale 1ns / 1ps

module mode_decode_tb;

  logic cal, mode;
  logic [3:0] p;
  int passed = 0, failed = 0;

  mode_decode dut (.cal(cal), .mode(mode), .p(p));

  task automatic check(input logic c, input logic m, input int ratio);
    cal = c;
    mode = m;
    #1;
    if ($isunknown(p)) begin
      failed++;
      $display("FAIL cal=%b mode=%b: p=%b unknown", c, m, p);
    end else if (16 + p[0] + 2 * p[1] + 4 * p[2] + 8 * p[3] != ratio) begin
      failed++;
      $display("FAIL cal=%b mode=%b: p=%b, N=%0d, expected %0d", c, m, p,
               16 + p[0] + 2 * p[1] + 4 * p[2] + 8 * p[3], ratio);
    end else passed++;
  endtask

  initial begin
    check(1'b0, 1'b0, 30);
    check(1'b0, 1'b1, 31);
    check(1'b1, 1'b0, 16);
    check(1'b1, 1'b1, 16);

    // unknown inputs must not pass as a divide ratio
    cal = 1'bx;
    mode = 1'b0;
    #1;
    if ($isunknown(p)) passed++;
    else begin
      failed++;
      $display("FAIL cal=x: p=%b known", p);
    end

    $display("mode_decode: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "mode_decode failed");
    $finish;
  end

endmodule
