// tiny: three cells in two rows

module tiny (a, y);
  input a;
  output y;

  wire [1:0] mid;

  gbhv__inv_1 u_a (.A(a), .Y(mid[0]));
  gbhv__inv_4 u_b (.A(mid[0]), .Y(mid[1]));

  /* the buffer's pins go over two lines */
  gbhv__clkbuf_8 u_c (
    .A(mid[1]),
    .X(y)
  );

endmodule
