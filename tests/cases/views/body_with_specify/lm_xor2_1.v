// lm_xor2_1 whose body already holds a specify block, which the writer must refuse
`timescale 1ns/1ps
module lm_xor2_1 (A, B, X);
  input A, B;
  output X;

  xor (X, A, B);

  specify
    (A => X) = (0.1, 0.1);
  endspecify
endmodule
