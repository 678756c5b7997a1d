// Buffer between a three-state driver and out_p

module prbs7 (input clk, input a, input oe_b, output out_p, output out_n);
  wire driven;

  lm_einvn_1 drive_p (.A(a), .TE_B(oe_b), .Z(driven));
  sg13g2_buf_1 buffer (.A(driven), .X(out_p));
  lm_einvn_1 drive_n (.A(driven), .TE_B(oe_b), .Z(out_n));
endmodule
