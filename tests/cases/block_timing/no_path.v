// A block with no timing path: the output is tied low
module prbs7 (clk, load, out_p);
  input clk, load;
  output out_p;

  sg13g2_tielo tie (.L_LO(out_p));
endmodule
