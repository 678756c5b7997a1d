// PRBS7 block testbench

`timescale 1ns/1ps

module tb_prbs7;
  localparam real HALF = 5.0;
  localparam real GUARD = 0.1;

  reg clk = 1'b0;
  reg load = 1'b0;
  reg [7:1] seed = 7'd0;
  reg [1:0] mode = 2'd0;
  reg oe_b = 1'b1;
  reg strong = 1'b0;
  wire out_p, out_n;

  always #(HALF) clk = ~clk;

  prbs7 dut (
    .clk(clk), .load(load), .seed(seed), .mode(mode),
    .oe_b(oe_b), .strong(strong), .out_p(out_p), .out_n(out_n)
  );

  reg [1023:0] plan_name;
  integer plan, fields, entry, clock, count;
  reg [7:1] plan_seed;
  integer plan_mode, plan_oe_b, plan_strong;

  initial begin
    if (!$value$plusargs("plan=%s", plan_name)) begin
      $display("error: no +plan=FILE");
      $fatal;
    end
    plan = $fopen(plan_name, "r");
    if (plan == 0) begin
      $display("error: cannot open plan %0s", plan_name);
      $fatal;
    end

    // read seed[7:1] in binary, mode, oe_b, strong and clock count from each line
    entry = 0;
    fields = $fscanf(plan, "%b %d %d %d %d\n", plan_seed, plan_mode, plan_oe_b, plan_strong, count);
    while (fields == 5) begin
      // load the seed on one rising edge, changing inputs only at falling edges
      @(negedge clk);
      seed = plan_seed;
      mode = plan_mode;
      oe_b = plan_oe_b;
      strong = plan_strong;
      load = 1'b1;
      @(negedge clk);
      load = 1'b0;

      // print the output after each edge, sampled just before the next one
      $write("entry %0d %b %0d %0d %0d %0d:", entry, plan_seed, plan_mode, plan_oe_b, plan_strong, count);
      for (clock = 0; clock < count; clock = clock + 1) begin
        @(negedge clk);
        #(HALF - GUARD);
        $write(" %b%b", out_p, out_n);
      end
      $write("\n");

      entry = entry + 1;
      fields = $fscanf(plan, "%b %d %d %d %d\n", plan_seed, plan_mode, plan_oe_b, plan_strong, count);
    end

    if (!$feof(plan)) begin
      $display("error: plan line %0d is not seed, mode, oe_b, strong and clock count", entry + 1);
      $fatal;
    end
    $display("done %0d entries", entry);
    $finish;
  end
endmodule
