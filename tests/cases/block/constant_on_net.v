// An inverter output and a constant on one net

module prbs7(clk, a, oe_b, out_p, out_n);
  input clk;
  input a;
  input oe_b;
  output out_p;
  output out_n;
  wire level;
  sg13g2_inv_1 invert (.A(a), .Y(level));
  assign level = 1'b0;
  lm_einvn_1 drive_p (.A(level), .TE_B(oe_b), .Z(out_p));
  lm_einvn_1 drive_n (.A(a), .TE_B(oe_b), .Z(out_n));
endmodule
