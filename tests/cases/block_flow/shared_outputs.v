// A small block with both shared outputs, an input into lm_ cells and one kit cell
module prbs7 (clk, load, seed, oe_b, out_p, out_n);
  input clk, load, seed, oe_b;
  output out_p, out_n;
  wire next, q, qn, low;

  sg13g2_tielo tie (.L_LO(low));
  lm_mux2_1 pick (.A0(low), .A1(seed), .S(load), .X(next));
  lm_saff_1 stage (.CLK(clk), .D(next), .Q(q), .QN(qn));
  lm_einvn_1 drive_p (.A(qn), .TE_B(oe_b), .Z(out_p));
  lm_einvn_1 drive_n (.A(q), .TE_B(oe_b), .Z(out_n));
endmodule
