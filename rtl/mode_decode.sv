// Divider mode decode: {cal, mode} to the 2/3 chain's control bits.
`timescale 1ns / 1ps

module mode_decode (
    input  logic       cal,   // chain at N = 16 for the band search
    input  logic       mode,  // 0: N = 30, 1: N = 31
    output logic [3:0] p      // N = 16 + p0 + 2 p1 + 4 p2 + 8 p3
);

  // a conditional operator, not an if, so that an unknown cal reaches p
  assign p = cal ? 4'b0000 : {3'b111, mode};

endmodule
