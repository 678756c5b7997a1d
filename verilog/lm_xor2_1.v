// lm_xor2_1 2-input exclusive OR
`timescale 1ns/1ps
`celldefine
module lm_xor2_1 (A, B, X);
  input A, B;
  output X;

  xor (X, A, B);
endmodule
`endcelldefine
