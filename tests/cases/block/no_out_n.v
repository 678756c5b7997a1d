// out_n left undriven

module prbs7(clk, a, oe_b, out_p, out_n);
  input clk;
  input a;
  input oe_b;
  output out_p;
  output out_n;
  lm_einvn_1 drive_p (.A(a), .TE_B(oe_b), .Z(out_p));
endmodule
