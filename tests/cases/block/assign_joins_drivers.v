// Two flip-flop outputs joined through assigns, in the form OpenROAD writes

module prbs7 (clk,
    oe_b,
    out_n,
    out_p,
    \strong ,
    seed);
 input clk;
 input oe_b;
 output out_n;
 output out_p;
 input \strong ;
 input [7:1] seed;

 wire \q[2] ;
 wire [7:1] q;
 wire _04_;

 lm_saff_1 stage1 (.CLK(clk),
    .D(seed[1]),
    .Q(q[1]),
    .QN());
 lm_saff_1 stage2 (.CLK(clk),
    .D(seed[2]),
    .Q(_04_),
    .QN());
 lm_einvn_1 drive_p (.A(q[1]),
    .TE_B(oe_b),
    .Z(out_p));
 lm_einvn_1 drive_n (.A(q[2]),
    .TE_B(oe_b),
    .Z(out_n));
 assign q[3:2] = {_04_, q[1]};
 assign \q[2]  = q[3];
endmodule
