// tiny: ports and wires only

module tiny (a, y);
  input a;
  output y;

  assign y = a;

endmodule
