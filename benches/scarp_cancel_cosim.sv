// One input and one output vector for ngspice's d_cosim. The codes arrive inverted, through the
// logic's input gates in the deck.
`timescale 1ns/1ps

module scarp_cancel_cosim (
  input  logic [9:0] din,
  output logic [8:0] dout
);
  scarp_cancel cancel (
    .clk(din[0]), .pd(din[1]), .t1(~din[8:2]), .v2(~din[9]),
    .y(dout[6:0]), .valid(dout[7]), .rsti(dout[8])
  );
endmodule
