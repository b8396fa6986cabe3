// Lock and loss of lock from pherr and the lock windows' counts, with a reference watchdog on fb4.
`timescale 1ns / 1ps

module lock_detect #(
    parameter int LOCK_COUNT = 128  // fb edges in 64 clk cycles at fb = ref
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        fb_rst_n,
    input  logic        fb4,
    input  logic        pherr,
    input  logic        closed,        // loop closed, counting lock windows
    input  logic        window_done,   // pulse
    input  logic [13:0] window_count,
    output logic        lock,          // to the pins: dropped at once by the watchdog
    output logic        lock_state,    // clk domain, for the sequencer and STATUS
    output logic        lol_event,     // pulse: lock lost, or the reference came back after a stop
    output logic        ref_lost,      // fb4 domain: clk has stopped
    output logic        ref_lost_s     // ref_lost synchronised to clk
);

  // PHERR HOLD
  // pherr can last one 5 ns reference cycle, shorter than clk, so a set-only flop holds it until the
  // synchronised copy has been counted. The two samples already in the synchroniser when it clears are
  // skipped, so one pherr counts once.
  logic       held, held_s, counted;
  logic [1:0] skip;

  // Its reset is synchronous: the kit's flops take one asynchronous load, and pherr has it.
  always_ff @(posedge clk or posedge pherr)
    if (pherr) held <= 1'b1;
    else if (counted || !rst_n) held <= 1'b0;

  sync_bits #(.WIDTH(1)) pherr_sync (
      .clk(clk),
      .rst_n(rst_n),
      .d(held),
      .q(held_s)
  );

  assign counted = held_s && skip == 2'd0;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) skip <= '0;
    else if (counted) skip <= 2'd2;
    else if (skip != 2'd0) skip <= skip - 2'd1;

  // PHERR HISTORY
  logic [15:0] history;
  logic [6:0]  quiet;   // cycles since the last pherr, held at 64
  logic [4:0]  recent;  // pherr counted over the last 16 cycles

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      history <= '0;
      quiet   <= '0;
    end else begin
      history <= {history[14:0], counted};
      if (counted || !closed) quiet <= '0;
      else if (quiet != 7'd64) quiet <= quiet + 7'd1;
    end

  always_comb begin
    recent = '0;
    for (int slot = 0; slot < 16; slot++) recent += 5'(history[slot]);
  end

  // LOCK
  logic lock_held, exact, count_bad, lost_s, lost_seen;

  assign count_bad = window_count > 14'(LOCK_COUNT + 1) || window_count < 14'(LOCK_COUNT - 1);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      lock_held <= 1'b0;
      exact     <= 1'b0;
      lol_event <= 1'b0;
    end else begin
      lol_event <= 1'b0;
      if (!closed) begin
        lock_held <= 1'b0;
        exact     <= 1'b0;
      end else begin
        if (window_done) exact <= window_count == 14'(LOCK_COUNT);
        if (lock_held && (recent >= 5'd4 || (window_done && count_bad))) begin
          lock_held <= 1'b0;
          lol_event <= 1'b1;
        end else if (!lock_held && quiet == 7'd64 && exact && !held_s) lock_held <= 1'b1;
      end
      if (lost_s && !lost_seen) begin
        lock_held <= 1'b0;
        lol_event <= 1'b1;
      end
    end

  // ref_lost reaches the pins directly, because clk may be stopped; the clk domain reads its synchronised
  // copy only.
  assign lock       = lock_held & ~ref_lost;
  assign lock_state = lock_held & ~lost_s;
  assign ref_lost_s = lost_s;

  // REFERENCE WATCHDOG
  // A clk-domain bit that toggles every 4 cycles is watched from fb4 (50 MHz in lock, so the beat is
  // seen at every fb4 rate). Sixteen fb4 cycles without a change set ref_lost until the clk domain
  // acknowledges it.
  logic [2:0] beat;
  logic       beat_s, beat_last, acknowledge_s;
  logic [4:0] idle;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) beat <= '0;
    else beat <= beat + 3'd1;

  sync_bits #(.WIDTH(2)) watch_sync (
      .clk(fb4),
      .rst_n(fb_rst_n),
      .d({beat[2], lost_seen}),
      .q({beat_s, acknowledge_s})
  );

  always_ff @(posedge fb4 or negedge fb_rst_n)
    if (!fb_rst_n) begin
      beat_last <= 1'b0;
      idle      <= '0;
      ref_lost  <= 1'b0;
    end else begin
      beat_last <= beat_s;
      if (beat_s != beat_last) idle <= '0;
      else if (idle != 5'd16) idle <= idle + 5'd1;
      if (acknowledge_s) ref_lost <= 1'b0;
      else if (idle == 5'd16) ref_lost <= 1'b1;
    end

  sync_bits #(.WIDTH(1)) lost_sync (
      .clk(clk),
      .rst_n(rst_n),
      .d(ref_lost),
      .q(lost_s)
  );

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) lost_seen <= 1'b0;
    else lost_seen <= lost_s;

endmodule
