// PRBS7 block with three faults: feedback from q2, a pattern flop that load does not clear, out_p never floats
module prbs7 (clk, load, seed, mode, oe_b, \strong , out_p, out_n);
  input clk, load, oe_b, \strong ;
  input [7:1] seed;
  input [1:0] mode;
  output out_p, out_n;

  reg [7:1] q = 7'd0;
  reg toggle = 1'b0;
  reg retimed = 1'b0;
  wire pattern;

  assign pattern = mode[1] ? (mode[0] | ~toggle) : (q[7] ^ mode[0]);

  always @(posedge clk) begin
    q <= load ? seed : {q[6:1], q[2] ^ q[7]};
    toggle <= ~toggle;
    retimed <= pattern;
  end

  assign out_p = retimed;
  assign out_n = oe_b ? 1'bz : ~retimed;
endmodule
