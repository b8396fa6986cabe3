// Pump trim code from the kept band's counts at vlo and vhi, with the range check behind cal_fail.
`timescale 1ns / 1ps

module icp_trim #(
    parameter int NUMERATOR = 1210,  // 2 Icp Kvco T (vhi - vlo) / (16 x step), in counts x steps
    parameter int OFFSET    = 16     // Icp = (OFFSET + code) x step
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        begin_trim,  // pulse, counts valid
    input  logic [13:0] count_low,   // window at vlo
    input  logic [13:0] count_high,  // window at vhi
    input  logic [13:0] target,      // N x 192 / 8
    output logic [4:0]  code,
    output logic        clamp,       // the wanted code lay outside 0-31
    output logic        fail,        // target outside the band's vlo-to-vhi counts
    output logic        done,        // pulse
    output logic [13:0] spread       // count difference between vlo and vhi, the gain
);

  localparam int WIDTH = 24;

  logic [13:0]      lower, upper;
  logic [WIDTH-1:0] difference, total, step_size;
  logic [5:0]       steps;
  logic             busy;

  assign lower = (count_low < count_high) ? count_low : count_high;
  assign upper = (count_low < count_high) ? count_high : count_low;
  assign difference = WIDTH'(upper - lower);

  // The code is the smallest n - OFFSET with (2n + 1) spread >= NUMERATOR, that is n rounded from
  // NUMERATOR / (2 spread): one add a clk cycle, 32 cycles at most.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code      <= '0;
      clamp     <= 1'b0;
      fail      <= 1'b0;
      done      <= 1'b0;
      busy      <= 1'b0;
      spread    <= '0;
      total     <= '0;
      step_size <= '0;
      steps     <= '0;
    end else begin
      done <= 1'b0;
      if (begin_trim) begin
        spread <= upper - lower;
        clamp  <= 1'b0;
        code   <= '0;
        steps  <= '0;
        if (target < lower || target > upper || upper == lower) begin
          fail <= 1'b1;
          done <= 1'b1;
        end else begin
          fail      <= 1'b0;
          busy      <= 1'b1;
          step_size <= 2 * difference;
          total     <= WIDTH'(2 * OFFSET + 1) * difference;
          // wanted code below 0
          if (WIDTH'(2 * OFFSET - 1) * difference >= WIDTH'(NUMERATOR)) begin
            clamp <= 1'b1;
            busy  <= 1'b0;
            done  <= 1'b1;
          end
        end
      end else if (busy) begin
        if (total >= WIDTH'(NUMERATOR)) begin
          code <= steps[4:0];
          busy <= 1'b0;
          done <= 1'b1;
        end else if (steps == 6'd31) begin
          code  <= 5'd31;
          clamp <= 1'b1;
          busy  <= 1'b0;
          done  <= 1'b1;
        end else begin
          total <= total + step_size;
          steps <= steps + 6'd1;
        end
      end
    end

endmodule
