// lm_saff_1 model testbench
`timescale 1ns/1ps
module lm_saff_1_tb;
  reg CLK, D;
  wire Q, QN;
  integer errors;

  lm_saff_1 dut (.CLK(CLK), .D(D), .Q(Q), .QN(QN));

  // compare both outputs with the expected Q
  task expect(input expected, input [8*24-1:0] label);
    begin
      #0.1;
      if (Q !== expected || QN !== ~expected) begin
        errors = errors + 1;
        $display("FAIL %0s: Q=%b QN=%b, expected Q=%b", label, Q, QN, expected);
      end else
        $display("ok %0s: Q=%b QN=%b", label, Q, QN);
    end
  endtask

  initial begin
    errors = 0;
    CLK = 0; D = 1;
    #1 expect(1'bx, "before any edge");
    #1 CLK = 1; expect(1'b1, "capture 1");
    #1 D = 0; expect(1'b1, "hold, D falls, CLK high");
    #1 CLK = 0; expect(1'b1, "hold, CLK falls");
    #1 CLK = 1; expect(1'b0, "capture 0");
    #1 CLK = 0; D = 1; expect(1'b0, "hold, D rises, CLK low");
    #1 D = 1'bx; CLK = 1; expect(1'bx, "capture unknown D");
    #1 CLK = 0; D = 1; #1 CLK = 1; expect(1'b1, "capture 1 again");
    #1 CLK = 0; D = 0; #1 CLK = 1'bx; expect(1'bx, "CLK 0 to x");
    #1 CLK = 0; #1 CLK = 1; expect(1'b0, "capture 0 after x");
    #1 CLK = 1'bx; #1 D = 1; CLK = 1; expect(1'bx, "CLK x to 1");
    #1 CLK = 0; #1 CLK = 1; expect(1'b1, "capture 1 after x");
    #1 CLK = 1'bx; #1 CLK = 0; expect(1'b1, "CLK 1 to x to 0 keeps Q");
    if (errors == 0) $display("PASS"); else $display("FAILED %0d", errors);
    $finish;
  end
endmodule
