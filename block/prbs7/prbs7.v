// PRBS7 pattern block

// strong is a SystemVerilog keyword, so the port name is escaped
module prbs7 (
  input clk,
  input load,
  input [7:1] seed,
  input [1:0] mode,
  input oe_b,
  input \strong ,
  output out_p,
  output out_n
);

  wire q1, q2, q3, q4, q5, q6, q7, q7_n;
  wire next1, next2, next3, next4, next5, next6, next7;
  wire feedback;
  wire toggle_n, toggle_next;
  wire prbs_pick, fixed_pick, pattern;
  wire retimed, retimed_n;

  // feedback x^7 + x^3 + 1
  lm_xor2_1 feedback_xor (.A(q3), .B(q7), .X(feedback));

  // seed load in front of every stage
  lm_mux2_1 load1 (.A0(feedback), .A1(seed[1]), .S(load), .X(next1));
  lm_mux2_1 load2 (.A0(q1), .A1(seed[2]), .S(load), .X(next2));
  lm_mux2_1 load3 (.A0(q2), .A1(seed[3]), .S(load), .X(next3));
  lm_mux2_1 load4 (.A0(q3), .A1(seed[4]), .S(load), .X(next4));
  lm_mux2_1 load5 (.A0(q4), .A1(seed[5]), .S(load), .X(next5));
  lm_mux2_1 load6 (.A0(q5), .A1(seed[6]), .S(load), .X(next6));
  lm_mux2_1 load7 (.A0(q6), .A1(seed[7]), .S(load), .X(next7));

  // Shift toward q7, which is the pattern bit. The rising edge that samples
  // load = 1 stores seed[k] in qk.
  lm_saff_1 stage1 (.CLK(clk), .D(next1), .Q(q1), .QN());
  lm_saff_1 stage2 (.CLK(clk), .D(next2), .Q(q2), .QN());
  lm_saff_1 stage3 (.CLK(clk), .D(next3), .Q(q3), .QN());
  lm_saff_1 stage4 (.CLK(clk), .D(next4), .Q(q4), .QN());
  lm_saff_1 stage5 (.CLK(clk), .D(next5), .Q(q5), .QN());
  lm_saff_1 stage6 (.CLK(clk), .D(next6), .Q(q6), .QN());
  lm_saff_1 stage7 (.CLK(clk), .D(next7), .Q(q7), .QN(q7_n));

  // Clear the toggle flop while load is high and take the clock pattern from its
  // QN, so that the first bit after a load is 1 and a simulation never holds X.
  lm_mux2_1 toggle_clear (.A0(toggle_n), .A1(1'b0), .S(load), .X(toggle_next));
  lm_saff_1 toggle_flop (.CLK(clk), .D(toggle_next), .Q(), .QN(toggle_n));

  // Select the pattern: mode 0 gives q7, 1 its complement, 2 the clock pattern
  // (1010) and 3 a static high level on out_p.
  lm_mux2_1 prbs_select (.A0(q7), .A1(q7_n), .S(mode[0]), .X(prbs_pick));
  lm_mux2_1 fixed_select (.A0(toggle_n), .A1(1'b1), .S(mode[0]), .X(fixed_pick));
  lm_mux2_1 mode_select (.A0(prbs_pick), .A1(fixed_pick), .S(mode[1]), .X(pattern));

  // Retime the pattern, so that out_p shows after edge n the bit that q7 held
  // after edge n - 1. After a load out_p gives seed[7], seed[6], ..., seed[1]
  // and then the feedback bits.
  lm_saff_1 retime (.CLK(clk), .D(pattern), .Q(retimed), .QN(retimed_n));

  // One lm_einvn_1 drives each output until the X2 drivers exist, and strong has
  // no load until then.
  lm_einvn_1 drive_p (.A(retimed_n), .TE_B(oe_b), .Z(out_p));
  lm_einvn_1 drive_n (.A(retimed), .TE_B(oe_b), .Z(out_n));

endmodule
