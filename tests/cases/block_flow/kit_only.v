// A block of kit cells alone
module prbs7 (clk, load, out_p, out_n);
  input clk, load;
  output out_p, out_n;

  sg13g2_buf_1 drive_p (.A(load), .X(out_p));
  sg13g2_inv_1 drive_n (.A(load), .Y(out_n));
endmodule
