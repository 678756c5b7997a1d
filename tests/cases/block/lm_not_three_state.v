// out_p driven by an lm_ cell whose output is not three-state

module prbs7(clk, a, oe_b, out_p, out_n);
  input clk;
  input a;
  input oe_b;
  output out_p;
  output out_n;
  lm_mux2_1 pick (.A0(a), .A1(clk), .S(oe_b), .X(out_p));
  lm_einvn_1 drive_n (.A(a), .TE_B(oe_b), .Z(out_n));
endmodule
