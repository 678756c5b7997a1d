// out_p and out_n joined, each three-state driver on the one net

module prbs7(clk, a, oe_b, out_p, out_n);
  input clk;
  input a;
  input oe_b;
  output out_p;
  output out_n;
  lm_einvn_1 drive_p (.A(a), .TE_B(oe_b), .Z(out_p));
  lm_einvn_1 drive_n (.A(a), .TE_B(oe_b), .Z(out_n));
  assign out_n = out_p;
endmodule
