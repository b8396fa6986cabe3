// Pump trim code from the kept band's counts at the trim's two levels, with the range check behind cal_fail.
`timescale 1ns / 1ps

module icp_trim #(
    parameter int NUMERATOR = 1885,  // floor(2K) + 1, K of code = round(K / spread) - OFFSET
    parameter int OFFSET    = 24     // Icp = (OFFSET + code) x step
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        begin_trim,  // pulse, counts valid
    input  logic [13:0] count_low,   // window at vlo, 0.45 V
    input  logic [13:0] count_high,  // window at vhi, 0.70 V
    input  logic [13:0] target,      // N x TRIM_CYCLES / 8
    output logic [4:0]  code,
    output logic        clamp,       // the wanted code lay outside 0-31
    output logic        fail,        // target outside the counts extended by half their difference
    output logic        done,        // pulse
    output logic [13:0] spread       // count difference between vlo and vhi, the gain
);

  localparam int WIDTH = 24;

  logic [13:0]      lower, upper;
  logic [WIDTH-1:0] difference, total, step_size;
  logic [15:0]      twice_target, twice_lower, twice_upper, span;
  logic [5:0]       steps;
  logic             busy, outside;

  // The gain is negative on every table, so count_high is the lower count; only the difference's
  // size enters the rule.
  assign lower = (count_low < count_high) ? count_low : count_high;
  assign upper = (count_low < count_high) ? count_high : count_low;
  assign difference = WIDTH'(upper - lower);

  // RANGE CHECK: lower - d/2 <= target <= upper + d/2, doubled to stay in integers
  assign twice_target = 16'(target) << 1;
  assign twice_lower  = 16'(lower) << 1;
  assign twice_upper  = 16'(upper) << 1;
  assign span         = 16'(upper - lower);
  assign outside      = twice_target + span < twice_lower || twice_target > twice_upper + span;

  // The code is the smallest n - OFFSET with (2n + 1) spread >= NUMERATOR, that is n rounded from
  // K / spread: one add a clk cycle, 32 cycles at most.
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
        if (outside || upper == lower) begin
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
