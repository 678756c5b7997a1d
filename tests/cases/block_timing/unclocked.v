// first_slow with the clock pin of second on an input that is no clock
module prbs7 (clk, load, out_p);
  input clk, load;
  output out_p;
  wire low, a, x1, x2, x3, y1, y2, y3, q1;

  sg13g2_tielo tie (.L_LO(low));

  // input behind three muxes, so that its hold slack is the largest
  lm_mux2_1 in1 (.A0(load), .A1(load), .S(low), .X(y1));
  lm_mux2_1 in2 (.A0(y1), .A1(y1), .S(low), .X(y2));
  lm_mux2_1 in3 (.A0(y2), .A1(y2), .S(low), .X(y3));
  lm_saff_1 launch (.CLK(clk), .D(y3), .Q(a), .QN());

  lm_mux2_1 slow1 (.A0(a), .A1(a), .S(low), .X(x1));
  lm_mux2_1 slow2 (.A0(x1), .A1(x1), .S(low), .X(x2));
  lm_mux2_1 slow3 (.A0(x2), .A1(x2), .S(low), .X(x3));
  lm_saff_1 first (.CLK(clk), .D(x3), .Q(q1), .QN());
  lm_saff_1 second (.CLK(load), .D(a), .Q(), .QN());

  lm_einvn_1 drive_p (.A(q1), .TE_B(low), .Z(out_p));
endmodule
