// RTL in place of a gate-level netlist

module prbs7(clk, a, oe_b, out_p, out_n);
  input clk;
  input a;
  input oe_b;
  output out_p;
  output out_n;
  reg held;
  always @(posedge clk) held <= a;
  lm_einvn_1 drive_p (.A(held), .TE_B(oe_b), .Z(out_p));
  lm_einvn_1 drive_n (.A(a), .TE_B(oe_b), .Z(out_n));
endmodule
