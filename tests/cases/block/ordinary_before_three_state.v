// out_p driven by a kit buffer and, listed after it, lm_einvn_1

module prbs7(clk, a, oe_b, out_p, out_n);
  input clk;
  input a;
  input oe_b;
  output out_p;
  output out_n;
  sg13g2_buf_1 buffer (.A(a), .X(out_p));
  lm_einvn_1 drive_p (.A(a), .TE_B(oe_b), .Z(out_p));
  lm_einvn_1 drive_n (.A(a), .TE_B(oe_b), .Z(out_n));
endmodule
