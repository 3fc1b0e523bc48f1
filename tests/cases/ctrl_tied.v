module tied(a, y, flags);
  input a;
  output y;
  output [1:0] flags;
  sky130_fd_sc_hd__inv_1 _1_ (
    .A(a),
    .Y(y)
  );
  assign flags = 2'h2;
endmodule
