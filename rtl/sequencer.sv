// Calibration and lock sequence: bias, band search, trim, close at vmid, wait for lock.
`timescale 1ns / 1ps

module sequencer #(
    parameter int BIAS_CYCLES,          // nesko_ctrl's, the one product value
    parameter int TRIM_CYCLES,          // a multiple of 8, so the target is whole
    parameter int SETTLE_CYCLES = 20,   // forced vtune step, 0.2 us
    parameter int FLUSH_CYCLES  = 4,    // band change at the same vsel: the count's pipeline and the bank
    parameter int SEARCH_CYCLES = 64,
    parameter int LOCK_CYCLES   = 64,
    parameter int LOCK_WINDOWS  = 32,   // lock windows before calibration starts again
    parameter int RETRIES       = 2     // failed calibrations run again from the bias wait
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        manual,
    input  logic        mode,
    input  logic        rerun,        // pulse: start bit or mode change
    input  logic        clear_flags,  // pulse: start bit
    input  logic [2:0]  manual_band,
    input  logic [4:0]  manual_icp,
    input  logic [13:0] count,
    input  logic        lol_event,
    input  logic        lock,         // lock_held and the synchronised ref_lost
    // band search
    output logic        begin_search,
    output logic        measured,
    input  logic [2:0]  search_band,
    input  logic        search_more,
    input  logic        search_far,
    output logic [13:0] search_target,
    // trim
    output logic        begin_trim,
    output logic [13:0] trim_target,
    output logic [13:0] count_low,
    output logic [13:0] count_high,
    input  logic [4:0]  trim_code,
    input  logic        trim_fail,
    input  logic        trim_done,
    // analog controls
    output logic        bias_en,
    output logic        force_loop,
    output logic [1:0]  vsel,
    output logic        cal,
    output logic [2:0]  band,
    output logic [4:0]  icp,
    // status
    output logic [3:0]  state_code,
    output logic        closed,
    output logic        window_done,
    output logic [13:0] last_count,   // the last window's count, with measured and window_done
    output logic        lol,
    output logic        cal_fail
);

  typedef enum logic [3:0] {
    IDLE      = 4'd0,
    BIAS      = 4'd1,
    SEARCH    = 4'd2,
    NEIGHBOUR = 4'd3,
    TRIM      = 4'd4,
    CLOSE     = 4'd5,
    WAIT      = 4'd6,
    LOCKED    = 4'd7,
    FAIL      = 4'd8
  } state_t;

  localparam logic [1:0] VMID = 2'b00, VLO = 2'b01, VHI = 2'b10;

  localparam int LONGEST = BIAS_CYCLES > TRIM_CYCLES ? BIAS_CYCLES : TRIM_CYCLES;
  localparam int TIMER_BITS = $clog2(LONGEST + 1);

  state_t                state;
  logic [TIMER_BITS-1:0] timer;
  logic        settling;   // forced step or pipeline flush before a window
  logic        flush;      // the settle is a flush: vsel has not moved
  logic [1:0]  retries;
  logic [1:0]  deciding;   // two cycles for band_search to take a result
  logic [1:0]  trim_step;  // window at vlo, window at vhi, code
  logic [1:0]  searched;   // windows of the binary search done
  logic [5:0]  windows;    // lock windows since the loop closed
  logic [13:0] start_count;
  logic [13:0] window_count;

  assign state_code    = state;
  assign search_target = 14'((mode ? 31 : 30) * SEARCH_CYCLES / 8);
  assign trim_target   = 14'((mode ? 31 : 30) * TRIM_CYCLES / 8);
  assign window_count  = count - start_count;
  assign closed        = state == WAIT || state == LOCKED;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state        <= IDLE;
      timer        <= '0;
      settling     <= 1'b0;
      flush        <= 1'b0;
      retries      <= '0;
      deciding     <= '0;
      trim_step    <= '0;
      searched     <= '0;
      windows      <= '0;
      start_count  <= '0;
      last_count   <= '0;
      begin_search <= 1'b0;
      measured     <= 1'b0;
      begin_trim   <= 1'b0;
      count_low    <= '0;
      count_high   <= '0;
      window_done  <= 1'b0;
      bias_en      <= 1'b0;
      force_loop   <= 1'b1;
      vsel         <= VMID;
      cal          <= 1'b1;
      band         <= '0;
      icp          <= 5'd16;
      lol          <= 1'b0;
      cal_fail     <= 1'b0;
    end else begin
      begin_search <= 1'b0;
      measured     <= 1'b0;
      begin_trim   <= 1'b0;
      window_done  <= 1'b0;
      timer        <= timer + 1'b1;
      if (clear_flags) begin
        lol      <= 1'b0;
        cal_fail <= 1'b0;
      end
      if (lol_event) lol <= 1'b1;

      if (!enable) begin
        state      <= IDLE;
        bias_en    <= 1'b0;
        force_loop <= 1'b1;
        vsel       <= VMID;
        cal        <= 1'b1;
        retries    <= '0;
      end else if ((rerun || lol_event) && state != IDLE && state != BIAS) begin
        // calibrate again from the band search, the bias being up
        force_loop <= 1'b1;
        vsel       <= VMID;
        cal        <= 1'b1;
        timer      <= '0;
        settling   <= 1'b1;
        flush      <= 1'b0;
        retries    <= '0;
        deciding   <= '0;
        searched   <= '0;
        if (manual) state <= CLOSE;
        else begin
          state        <= SEARCH;
          begin_search <= 1'b1;
        end
      end else begin
        case (state)
          IDLE: begin
            state   <= BIAS;
            bias_en <= 1'b1;
            timer   <= '0;
          end

          // vtune has been forced to vmid throughout the wait
          BIAS:
          if (timer == TIMER_BITS'(BIAS_CYCLES - 1)) begin
            timer    <= '0;
            settling <= 1'b1;
            flush    <= 1'b1;
            searched <= '0;
            if (manual) state <= CLOSE;
            else begin
              state        <= SEARCH;
              begin_search <= 1'b1;
            end
          end

          SEARCH, NEIGHBOUR: begin
            band <= search_band;
            if (deciding == 2'd2) deciding <= 2'd1;
            else if (deciding == 2'd1) begin
              deciding <= '0;
              timer    <= '0;
              if (search_more) begin
                settling <= 1'b1;
                flush    <= 1'b1;
                if (searched == 2'd3) state <= NEIGHBOUR;
              end else if (search_far && retries != 2'(RETRIES)) begin
                // no band near the target: a late oscillator, or a target outside every band
                state   <= BIAS;
                retries <= retries + 2'd1;
              end else if (search_far) begin
                state    <= FAIL;
                cal_fail <= 1'b1;
              end else begin
                state     <= TRIM;
                settling  <= 1'b1;
                flush     <= 1'b0;
                trim_step <= '0;
                vsel      <= VLO;
              end
            end else if (settling) begin
              if (timer == TIMER_BITS'((flush ? FLUSH_CYCLES : SETTLE_CYCLES) - 1)) begin
                settling    <= 1'b0;
                timer       <= '0;
                start_count <= count;
              end
            end else if (timer == TIMER_BITS'(SEARCH_CYCLES - 1)) begin
              measured   <= 1'b1;
              last_count <= window_count;
              deciding <= 2'd2;
              if (searched != 2'd3) searched <= searched + 2'd1;
            end
          end

          TRIM:
          if (settling) begin
            if (timer == TIMER_BITS'(SETTLE_CYCLES - 1)) begin
              settling    <= 1'b0;
              timer       <= '0;
              start_count <= count;
            end
          end else if (trim_step == 2'd0) begin
            if (timer == TIMER_BITS'(TRIM_CYCLES - 1)) begin
              count_low  <= window_count;
              last_count <= window_count;
              trim_step <= 2'd1;
              settling  <= 1'b1;
              timer     <= '0;
              vsel      <= VHI;
            end
          end else if (trim_step == 2'd1) begin
            if (timer == TIMER_BITS'(TRIM_CYCLES - 1)) begin
              count_high <= window_count;
              last_count <= window_count;
              begin_trim <= 1'b1;
              trim_step  <= 2'd2;
              vsel       <= VMID;
              timer      <= '0;
            end
          end else if (trim_done) begin
            trim_step <= '0;
            if (trim_fail && retries != 2'(RETRIES)) begin
              state   <= BIAS;
              timer   <= '0;
              retries <= retries + 2'd1;
            end else if (trim_fail) begin
              state    <= FAIL;
              cal_fail <= 1'b1;
            end else begin
              // the timer runs on from the return to vmid, so CLOSE waits only what the code left
              state   <= CLOSE;
              icp     <= trim_code;
              retries <= '0;
            end
          end

          CLOSE: begin
            vsel <= VMID;
            if (manual) begin
              band <= manual_band;
              icp  <= manual_icp;
            end
            if (timer >= TIMER_BITS'(SETTLE_CYCLES - 1)) begin
              state       <= WAIT;
              force_loop  <= 1'b0;
              cal         <= 1'b0;
              timer       <= '0;
              windows     <= '0;
              start_count <= count;
            end
          end

          WAIT, LOCKED: begin
            if (timer == TIMER_BITS'(LOCK_CYCLES - 1)) begin
              timer       <= '0;
              window_done <= 1'b1;
              last_count  <= window_count;
              start_count <= count;
              if (windows != 6'(LOCK_WINDOWS)) windows <= windows + 6'd1;
            end
            if (lock) state <= LOCKED;
            else if (state == LOCKED) state <= WAIT;
            else if (windows == 6'(LOCK_WINDOWS)) begin
              // no lock: calibrate again
              if (manual) state <= CLOSE;
              else state <= SEARCH;
              begin_search <= !manual;
              force_loop   <= 1'b1;
              cal          <= 1'b1;
              settling     <= 1'b1;
              flush        <= 1'b0;
              searched     <= '0;
              timer        <= '0;
            end
          end

          FAIL: begin
            force_loop <= 1'b1;
            vsel       <= VMID;
            cal        <= 1'b1;
          end

          default: state <= IDLE;
        endcase
      end
    end

endmodule
