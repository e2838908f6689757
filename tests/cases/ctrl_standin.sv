// Stand-in control logic with its window code left undriven
`timescale 1ps/1ps
module sahel_ctrl (
  input  logic       ref_clk, fb_clk, rst_n,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       we, late, vc_hi, vc_lo,
  output logic [7:0] rdata,
  output logic       lock,
  output logic [2:0] band, gain,
  output logic [1:0] nsel,
  output logic       pump_en, preset, p25, p75, dcc_en, fast, ring_rst,
  output logic [1:0] win
);
  assign rdata = 8'd0;
  assign lock = 1'b0;
  assign band = 3'd4;
  assign gain = 3'd4;
  assign nsel = 2'd1;
  assign {pump_en, preset, p25, p75, dcc_en, fast, ring_rst} = 7'b0100011;
  `ifdef DRIVE_WINDOW
  assign win = 2'd2;
  `endif
  `ifdef CHATTER
  always @(posedge ref_clk) $display("stray line");
  `endif
endmodule
