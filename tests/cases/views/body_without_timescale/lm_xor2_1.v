// lm_xor2_1 without a timescale
module lm_xor2_1 (A, B, X);
  input A, B;
  output X;

  xor (X, A, B);
endmodule
