// lm_saff_1 sense-amplifier flip-flop
`timescale 1ns/1ps
`celldefine
module lm_saff_1 (CLK, D, Q, QN);
  input CLK, D;
  output Q, QN;
  reg state, clock_was;

  // a clean 0 to 1 edge stores D; an edge from or to an unknown CLK stores X
  always @(CLK) begin
    if (clock_was === 1'b0 && CLK === 1'b1)
      state <= (D === 1'b0 || D === 1'b1) ? D : 1'bx;
    else if ((clock_was === 1'b0 && CLK !== 1'b0) || (clock_was !== 1'b1 && CLK === 1'b1))
      state <= 1'bx;
    clock_was = CLK;
  end

  buf (Q, state);
  not (QN, state);
endmodule
`endcelldefine
