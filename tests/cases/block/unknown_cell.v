// A cell that neither Liberty file holds

module prbs7(clk, a, oe_b, out_p, out_n);
  input clk;
  input a;
  input oe_b;
  output out_p;
  output out_n;
  wire a_n;
  sg13g2_inv_3 invert (.A(a), .Y(a_n));
  lm_einvn_1 drive_p (.A(a_n), .TE_B(oe_b), .Z(out_p));
  lm_einvn_1 drive_n (.A(a), .TE_B(oe_b), .Z(out_n));
endmodule
