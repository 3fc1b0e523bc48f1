module small(clk, rst_n, d, q, dbg);
  input clk;
  input rst_n;
  input [1:0] d;
  output [1:0] q;
  output dbg;
  wire _0_;
  wire \inner.bit ;
  wire lo;
  sky130_fd_sc_hd__conb_1 _1_ (
    .LO(lo)
  );
  sky130_fd_sc_hd__dfrtp_1 _2_ (
    .CLK(clk),
    .D(d[0]),
    .Q(q[0]),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__dfstp_1 _3_ (
    .CLK(clk),
    .D(_0_),
    .Q(\inner.bit ),
    .SET_B(rst_n)
  );
  sky130_fd_sc_hd__nand2_1 _4_ (
    .A(d[1]),
    .B(1'h1),
    .Y(_0_)
  );
  sky130_fd_sc_hd__and2_1 _5_ (
    .A(lo),
    .B(q[0]),
    .X(dbg)
  );
  assign q[1] = \inner.bit ;
endmodule
