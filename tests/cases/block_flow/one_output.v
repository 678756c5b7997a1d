// A block without the out_n net
module prbs7 (clk, load, oe_b, out_p);
  input clk, load, oe_b;
  output out_p;

  lm_einvn_1 drive_p (.A(load), .TE_B(oe_b), .Z(out_p));
endmodule
