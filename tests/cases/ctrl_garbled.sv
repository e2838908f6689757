// Stand-in control logic that does not compile
`timescale 1ps/1ps
module sahel_ctrl (input logic ref_clk
  assign
endmodule
