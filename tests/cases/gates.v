module pulse_keeper(clk, reset_n, a, y, q);
  input clk;
  input reset_n;
  input a;
  output y;
  output q;
  wire _0_;
  sky130_fd_sc_hd__nand2_1 _1_ (
    .A(a),
    .B(clk),
    .Y(_0_)
  );
  sky130_fd_sc_hd__dfrtp_1 \state_reg[0] (
    .CLK(clk),
    .D(_0_),
    .RESET_B(reset_n),
    .Q(q)
  );
  sky130_fd_sc_hd__inv_1 _2_ (
    .A(_0_),
    .Y(y)
  );
  sky130_fd_sc_hd__conb_1 _3_ (
    .LO(unused_low)
  );
endmodule
