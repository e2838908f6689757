// Toggle flip-flop for the d_cosim tests
`timescale 1ps/1ps
module toggle(input clk, input rst_n, output reg q, output qb);
  assign qb = ~q;

  always @(posedge clk or negedge rst_n)
    if (!rst_n)
      q <= 1'b0;
    else
      q <= ~q;
endmodule
