// lm_mux2_1 2-input multiplexer
`timescale 1ns/1ps
`celldefine
module lm_mux2_1 (A0, A1, S, X);
  input A0, A1, S;
  output X;
  wire s_n, pick0, pick1, agree;

  // keep the consensus term so that an unknown S gives a known X when A0 equals A1
  not (s_n, S);
  and (pick0, A0, s_n);
  and (pick1, A1, S);
  and (agree, A0, A1);
  or (X, pick0, pick1, agree);
endmodule
`endcelldefine
