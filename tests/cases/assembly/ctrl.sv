`timescale 1ps/1ps
// Control logic stand-in for the assembly tests

module ctrl #(
  parameter WIDTH = 2
) (
  input  logic       ref_clk,
  input  logic       fb_clk, rst_n,   // fb_clk takes the declaration before it
  input  logic [1:0] addr,
  output logic [1:0] rdata,
  output logic [2:0] band,
  output logic       pump_en,
  /* from the macro */
  input  logic       late
);
  assign rdata = addr;
  assign band = 3'd0;
  assign pump_en = late;
endmodule
