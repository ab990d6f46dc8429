// Test case: a buffer model with a continuous assignment, which passes a floating input through as z.
// Each specify delay is the Liberty's cell_rise and cell_fall at an input transition of 0.2 ns and a load of 0.08 pF.
`timescale 1ns / 1ps

module gbhv__clkbuf_8 (A, X, VGND, VNB, VPB, VPWR);
  input A;
  output X;
  inout VGND;
  inout VNB;
  inout VPB;
  inout VPWR;

  assign X = A;

  specify
    (A => X) = (0.3180, 0.3136);
  endspecify
endmodule
