// Toggle flip-flop with a syntax error, for the d_cosim tests
`timescale 1ps/1ps
module toggle(input clk, input rst_n, output reg q);
  always @(posedge clk or negedge rst_n
    q <= ~q;
endmodule
