// Block netlist cut off inside an instance
module prbs7(clk, load, seed, mode, oe_b, \strong , out_p, out_n);
  input clk;
  input load;
  input [7:1] seed;
  input [1:0] mode;
  input oe_b;
  input \strong ;
  output out_p;
  output out_n;
  wire q3;
  wire q7;
  wire feedback;
  lm_xor2_1 feedback_xor (
    .A(q3),
    .B(q7
