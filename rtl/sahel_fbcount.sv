`timescale 1ps/1ps
// Feedback edge counter

module sahel_fbcount (
  input  logic       ref_clk,
  input  logic       ref_rst_n,
  input  logic       fb_clk,
  input  logic       fb_rst_n,
  output logic [3:0] edges
);

  logic [3:0] count_fb;
  logic [3:0] gray_fb;
  logic [3:0] gray_meta;
  logic [3:0] gray_sync;
  logic [3:0] binary_now;
  logic [3:0] binary_last;

  // Count fb rising edges in Gray code
  always_ff @(posedge fb_clk or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      count_fb <= 4'd0;
      gray_fb  <= 4'd0;
    end else begin
      count_fb <= count_fb + 4'd1;
      gray_fb  <= (count_fb + 4'd1) ^ ((count_fb + 4'd1) >> 1);
    end
  end

  // Crossing into the reference domain. The samples are taken on the falling
  // reference edge because fb edges sit next to the rising edge in lock.
  always_ff @(negedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      gray_meta <= 4'd0;
      gray_sync <= 4'd0;
    end else begin
      gray_meta <= gray_fb;
      gray_sync <= gray_meta;
    end
  end

  // Convert to binary
  assign binary_now = {gray_sync[3], ^gray_sync[3:2], ^gray_sync[3:1], ^gray_sync[3:0]};

  // Edges since the last falling-edge sample
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      binary_last <= 4'd0;
      edges       <= 4'd0;
    end else begin
      binary_last <= binary_now;
      edges       <= binary_now - binary_last;
    end
  end

endmodule
