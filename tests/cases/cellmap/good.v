/* Hand-written in the form that Yosys writes */

module divider(CLK, RESET_B, OUT);
  input CLK;
  wire CLK;
  input RESET_B;
  wire RESET_B;
  output OUT;
  wire OUT;
  wire _0_;
  wire [1:0] state;
  sky130_fd_sc_hd__inv_1 _1_ (
    .Y(_0_),
    .A(state[0])
  );
  sky130_fd_sc_hd__dfrtp_1 _2_ (
    .Q(state[0]),
    .RESET_B(RESET_B),
    .D(_0_),
    .CLK(CLK)
  );
  sky130_fd_sc_hd__dfrtp_1 _3_ (
    .CLK(CLK),
    .D(1'h1),
    .RESET_B(RESET_B),
    .Q(state[1])
  );
  sky130_fd_sc_hd__buf_2 _4_ (
    .A(state[1]),
    .X(OUT)
  );
  assign state[1] = \state_b ;
  wire \state_b ;
endmodule
