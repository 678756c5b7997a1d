// Two kit inverters on one inner net

module prbs7(clk, a, b, oe_b, out_p, out_n);
  input clk;
  input a;
  input b;
  input oe_b;
  output out_p;
  output out_n;
  wire shared;
  sg13g2_inv_1 first (.A(a), .Y(shared));
  sg13g2_inv_1 second (.A(b), .Y(shared));
  lm_einvn_1 drive_p (.A(shared), .TE_B(oe_b), .Z(out_p));
  lm_einvn_1 drive_n (.A(a), .TE_B(oe_b), .Z(out_n));
endmodule
