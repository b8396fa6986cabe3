// Feedback edge count for the clk domain, from two Gray counters on opposite fb4 edges.
`timescale 1ns / 1ps

module freq_counter (
    input  logic        clk,
    input  logic        rst_n,     // clk domain, released synchronously
    input  logic        fb_rst_n,  // fb4 domain, released on fb4
    input  logic        fb4,
    input  logic [1:0]  fbq,       // Johnson state q1 q0: 00 01 11 10
    output logic [13:0] count      // fb edges modulo 2^14
);

  // GRAY COUNTERS
  // rise_gray steps as the state enters 11. fall_gray copies it as the state enters 00, so the two
  // agree from the first fb4 cycle whatever state the divider left reset in.
  logic [11:0] rise_bin, rise_gray, fall_gray;

  always_ff @(posedge fb4 or negedge fb_rst_n)
    if (!fb_rst_n) begin
      rise_bin  <= '0;
      rise_gray <= '0;
    end else begin
      rise_bin  <= rise_bin + 12'd1;
      rise_gray <= (rise_bin + 12'd1) ^ ((rise_bin + 12'd1) >> 1);
    end

  always_ff @(negedge fb4 or negedge fb_rst_n)
    if (!fb_rst_n) fall_gray <= '0;
    else fall_gray <= rise_gray;

  // SAMPLE STATE AND COUNTERS AT ONE EDGE
  // Every bit passes the same two flops, so the state and the counters are read at one instant.
  logic [1:0]  state_s;
  logic [11:0] rise_s, fall_s;

  sync_bits #(.WIDTH(26)) sample (
      .clk(clk),
      .rst_n(rst_n),
      .d({fbq, rise_gray, fall_gray}),
      .q({state_s, rise_s, fall_s})
  );

  // PICK AND DECODE
  // The counter read is the one that steps neither on entering nor on leaving the sampled state: the
  // rising counter in 00 and 10, the copy in 01 and 11. It is then still for at least one fb period on
  // either side of the sample, so fb4 may lead or lag the state at the pins by up to that. In 10 the
  // rising counter has already stepped for the coming 00, hence the one taken off.
  logic [1:0]  phase;  // fb edges since the state last entered 00
  logic [11:0] picked_gray, picked_bin, picked;

  assign phase = {state_s[1], state_s[1] ^ state_s[0]};
  assign picked_gray = state_s[0] ? fall_s : rise_s;

  for (genvar bit_index = 0; bit_index < 12; bit_index++) begin : gray_to_binary
    assign picked_bin[bit_index] = ^(picked_gray >> bit_index);
  end

  assign picked = picked_bin - {11'd0, state_s == 2'b10};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) count <= '0;
    else count <= {picked, phase};

endmodule
