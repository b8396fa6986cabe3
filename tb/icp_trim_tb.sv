`timescale 1ns / 1ps

module icp_trim_tb;

  logic        clk = 1'b0, rst_n = 1'b0, begin_trim = 1'b0;
  logic [13:0] count_low, count_high, target, spread;
  logic [4:0]  code;
  logic        clamp, fail, done;
  int          vectors, low, high, goal, found;
  string       path;

  icp_trim #(
      .NUMERATOR(`NUMERATOR),
      .OFFSET(`OFFSET)
  ) dut (.*);

  always #5 clk = ~clk;

  // VECTORS: one "low high target" a line in, one "low high target code clamp fail" a line out
  initial begin
    if (!$value$plusargs("vectors=%s", path)) $fatal(1, "no +vectors=FILE");
    vectors = $fopen(path, "r");
    if (vectors == 0) $fatal(1, "cannot open %s", path);
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    while ($fscanf(vectors, "%d %d %d\n", low, high, goal) == 3) begin
      @(negedge clk);
      count_low  = 14'(low);
      count_high = 14'(high);
      target     = 14'(goal);
      begin_trim = 1'b1;
      @(negedge clk);
      begin_trim = 1'b0;
      while (!done) @(negedge clk);
      $display("%0d %0d %0d %0d %0d %0d", low, high, goal, code, clamp, fail);
    end
    $fclose(vectors);
    $finish;
  end

endmodule
