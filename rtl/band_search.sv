// Binary band search at vmid, then the neighbouring band across the target, nearest count kept.
`timescale 1ns / 1ps

module band_search #(
    parameter int FAR_COUNTS = 8  // two band steps: the kept band further from the target fails
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        begin_search,  // pulse: forget the last search
    input  logic [13:0] target,        // N x 64 / 8
    input  logic        measured,      // pulse: count holds the window on band
    input  logic [13:0] count,
    output logic [2:0]  band,          // band to measure, then the band kept
    output logic        more,          // another window is wanted
    output logic        far            // the band kept is more than FAR_COUNTS from the target
);

  logic [1:0]  step;       // 0-2 binary steps, 3 neighbour
  logic [2:0]  index;      // bands at or above the target so far
  logic [7:0]  seen;
  logic [2:0]  best_band;
  logic [13:0] best_error;
  logic [13:0] error;
  logic [2:0]  index_next;
  logic [7:0]  seen_next;
  logic        closer;

  // A set bank bit adds capacitance, so the count falls as the code rises (the measured tables: band
  // 0 is the highest at every corner). A band counting at or above the target sends the search to
  // higher codes.
  assign error = (count >= target) ? count - target : target - count;
  assign closer = error < best_error;
  assign seen_next = seen | (8'd1 << band);
  assign index_next = (count >= target) ? band : index;
  assign far = best_error > 14'(FAR_COUNTS);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      step       <= '0;
      index      <= '0;
      seen       <= '0;
      band       <= 3'd4;
      more       <= 1'b0;
      best_band  <= '0;
      best_error <= '1;
    end else if (begin_search) begin
      step       <= '0;
      index      <= '0;
      seen       <= '0;
      band       <= 3'd4;
      more       <= 1'b1;
      best_band  <= 3'd4;
      best_error <= '1;
    end else if (measured && more) begin
      seen <= seen_next;
      if (closer) begin
        best_band  <= band;
        best_error <= error;
      end
      case (step)
        2'd0: begin
          index <= index_next;
          band  <= index_next | 3'd2;
          step  <= 2'd1;
        end
        2'd1: begin
          index <= index_next;
          band  <= index_next | 3'd1;
          step  <= 2'd2;
        end
        2'd2: begin
          // the band left by the search or the one above it in code, whichever was not measured
          index <= index_next;
          step  <= 2'd3;
          if (!seen_next[index_next]) band <= index_next;
          else if (index_next != 3'd7 && !seen_next[index_next+3'd1]) band <= index_next + 3'd1;
          else begin
            band <= closer ? band : best_band;
            more <= 1'b0;
          end
        end
        default: begin
          band <= closer ? band : best_band;
          more <= 1'b0;
        end
      endcase
    end

endmodule
