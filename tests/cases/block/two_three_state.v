// Two lm_einvn_1 on each shared output, as an X1 and X2 pair would be

module prbs7(clk, a, oe_b, strong_b, out_p, out_n);
  input clk;
  input a;
  input oe_b;
  input strong_b;
  output out_p;
  output out_n;
  wire a_n;
  sg13g2_inv_1 invert (.A(a), .Y(a_n));
  lm_einvn_1 drive_p (.A(a_n), .TE_B(oe_b), .Z(out_p));
  lm_einvn_1 drive_p_strong (.A(a_n), .TE_B(strong_b), .Z(out_p));
  lm_einvn_1 drive_n (.A(a), .TE_B(oe_b), .Z(out_n));
  lm_einvn_1 drive_n_strong (.A(a), .TE_B(strong_b), .Z(out_n));
endmodule
