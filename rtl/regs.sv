// APB-style register file: control, status, band and trim codes, and the last counts.
`timescale 1ns / 1ps

module regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [3:0]  paddr,
    input  logic [7:0]  pwdata,
    output logic [7:0]  prdata,
    output logic        pready,
    // control
    output logic        enable,
    output logic        mode,
    output logic        manual,
    output logic [2:0]  manual_band,
    output logic [4:0]  manual_icp,
    output logic        rerun,        // pulse: start bit, or mode or manual changed
    output logic        clear_flags,  // pulse: start bit
    // status
    input  logic        lock,
    input  logic        lol,
    input  logic        cal_fail,
    input  logic        clamp,
    input  logic [3:0]  state_code,
    input  logic [2:0]  band,
    input  logic [4:0]  icp,
    input  logic [15:0] kcount,
    input  logic [15:0] fcount
);

  // ADDRESSES
  localparam logic [3:0] CTRL = 4'd0, STATUS = 4'd1, BAND = 4'd2, ICP = 4'd3;
  localparam logic [3:0] KCOUNT_LOW = 4'd4, KCOUNT_HIGH = 4'd5, FCOUNT_LOW = 4'd6, FCOUNT_HIGH = 4'd7;

  logic       write, read;
  logic [7:0] kcount_high, fcount_high;  // high bytes, caught when the low byte is read
  logic [7:0] kcount_low, fcount_low;

  assign kcount_low = kcount[7:0];
  assign fcount_low = fcount[7:0];

  assign pready = 1'b1;
  assign write  = psel && penable && pwrite;
  assign read   = psel && penable && !pwrite;

  // CONTROL
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enable      <= 1'b1;
      mode        <= 1'b0;
      manual      <= 1'b0;
      manual_band <= '0;
      manual_icp  <= 5'd16;
      rerun       <= 1'b0;
      clear_flags <= 1'b0;
    end else begin
      rerun       <= 1'b0;
      clear_flags <= 1'b0;
      if (write)
        case (paddr)
          CTRL: begin
            enable      <= pwdata[0];
            mode        <= pwdata[2];
            manual      <= pwdata[3];
            rerun       <= pwdata[1] || pwdata[2] != mode || pwdata[3] != manual;
            clear_flags <= pwdata[1];
          end
          BAND:    manual_band <= pwdata[2:0];
          ICP:     manual_icp <= pwdata[4:0];
          default: ;
        endcase
    end

  // COUNT HIGH BYTES
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      kcount_high <= '0;
      fcount_high <= '0;
    end else if (read) begin
      if (paddr == KCOUNT_LOW) kcount_high <= kcount[15:8];
      if (paddr == FCOUNT_LOW) fcount_high <= fcount[15:8];
    end

  // READ
  always_comb begin
    prdata = '0;
    if (psel)
      case (paddr)
        CTRL:        prdata = {4'd0, manual, mode, 1'b0, enable};
        STATUS:      prdata = {state_code, clamp, cal_fail, lol, lock};
        BAND:        prdata = {5'd0, band};
        ICP:         prdata = {3'd0, icp};
        KCOUNT_LOW:  prdata = kcount_low;
        KCOUNT_HIGH: prdata = kcount_high;
        FCOUNT_LOW:  prdata = fcount_low;
        FCOUNT_HIGH: prdata = fcount_high;
        default:     prdata = '0;
      endcase
  end

endmodule
