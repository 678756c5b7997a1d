// lm_einvn_1 three-state inverter
`timescale 1ns/1ps
`celldefine
module lm_einvn_1 (A, TE_B, Z);
  input A, TE_B;
  output Z;

  notif0 (Z, A, TE_B);
endmodule
`endcelldefine
