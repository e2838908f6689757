`timescale 1ps/1ps
// Reset test: no unknown output during or after reset

module reset_test;

  localparam REF_PERIOD   = 4000;
  localparam FB_PERIOD    = 3330;
  localparam RESET_CYCLES = 20;
  localparam AFTER_CYCLES = 4000;
  localparam CTRL_BITS    = 26;
  localparam LOCKDET_BITS = 2;

  logic       ref_clk = 1'b0;
  logic       fb_clk = 1'b0;
  logic       fb_stopped = 1'b0;
  logic       rst_n = 1'b1;
  logic [3:0] addr = 4'd0;
  logic [7:0] wdata = 8'h5a;
  logic       we = 1'b1;
  logic       late = 1'b0;
  logic       vc_hi = 1'b0;
  logic       vc_lo = 1'b1;
  logic       checking = 1'b0;

  logic [CTRL_BITS-1:0]    running_bits;
  logic [CTRL_BITS-1:0]    held_bits;
  logic [LOCKDET_BITS-1:0] lockdet_running_bits;
  logic [LOCKDET_BITS-1:0] lockdet_held_bits;
  logic [CTRL_BITS-1:0]    running_unknown = '0;
  logic [CTRL_BITS-1:0]    held_unknown = '0;
  logic [LOCKDET_BITS-1:0] lockdet_running_unknown = '0;
  logic [LOCKDET_BITS-1:0] lockdet_held_unknown = '0;

  // Control logic with fb running, and with fb stopped as when the ring is held
  sahel_ctrl running (
    .ref_clk(ref_clk), .fb_clk(fb_clk), .rst_n(rst_n),
    .addr(addr), .wdata(wdata), .we(we), .late(late), .vc_hi(vc_hi), .vc_lo(vc_lo),
    .rdata(running_bits[7:0]), .lock(running_bits[8]), .band(running_bits[11:9]),
    .gain(running_bits[14:12]), .nsel(running_bits[16:15]), .pump_en(running_bits[17]),
    .preset(running_bits[18]), .p25(running_bits[19]), .p75(running_bits[20]),
    .dcc_en(running_bits[21]), .fast(running_bits[22]), .ring_rst(running_bits[23]),
    .win(running_bits[25:24])
  );

  sahel_ctrl held (
    .ref_clk(ref_clk), .fb_clk(fb_stopped), .rst_n(rst_n),
    .addr(addr), .wdata(wdata), .we(we), .late(late), .vc_hi(vc_hi), .vc_lo(vc_lo),
    .rdata(held_bits[7:0]), .lock(held_bits[8]), .band(held_bits[11:9]),
    .gain(held_bits[14:12]), .nsel(held_bits[16:15]), .pump_en(held_bits[17]),
    .preset(held_bits[18]), .p25(held_bits[19]), .p75(held_bits[20]),
    .dcc_en(held_bits[21]), .fast(held_bits[22]), .ring_rst(held_bits[23]),
    .win(held_bits[25:24])
  );

  // Lock detector alone, both ways
  sahel_lockdet lockdet_running (
    .ref_clk(ref_clk), .fb_clk(fb_clk), .rst_n(rst_n), .enable(1'b1), .late(late),
    .lock(lockdet_running_bits[0]), .ref_lost(lockdet_running_bits[1])
  );

  sahel_lockdet lockdet_held (
    .ref_clk(ref_clk), .fb_clk(fb_stopped), .rst_n(rst_n), .enable(1'b1), .late(late),
    .lock(lockdet_held_bits[0]), .ref_lost(lockdet_held_bits[1])
  );

  // Clocks
  always #(REF_PERIOD / 2) ref_clk = ~ref_clk;
  always #(FB_PERIOD / 2) fb_clk = ~fb_clk;

  // Drive the inputs: writes to every address, late and the comparators
  // changing, on the falling reference edge
  always @(negedge ref_clk) begin
    addr  <= addr + 4'd1;
    wdata <= {wdata[6:0], wdata[7] ^ wdata[5]};
    we    <= rst_n ? 1'b0 : ~we;
    late  <= ~late;
    vc_lo <= 1'b0;
  end

  // Record every output bit that is ever X or Z while checking
  always #50 begin
    if (checking) begin
      running_unknown         = running_unknown         | (running_bits ^ running_bits);
      held_unknown            = held_unknown            | (held_bits ^ held_bits);
      lockdet_running_unknown = lockdet_running_unknown | (lockdet_running_bits ^ lockdet_running_bits);
      lockdet_held_unknown    = lockdet_held_unknown    | (lockdet_held_bits ^ lockdet_held_bits);
    end
  end

  function automatic integer unknown_count(input logic [CTRL_BITS-1:0] bits);
    integer total;
    total = 0;
    for (integer i = 0; i < CTRL_BITS; i = i + 1)
      if (bits[i] !== 1'b0) total = total + 1;
    return total;
  endfunction

  initial begin
    integer total;

    // Assert reset with the clocks running and the inputs driven
    $display("asserting reset");
    #1000 rst_n = 1'b0;
    #100 checking = 1'b1;
    repeat (RESET_CYCLES) @(posedge ref_clk);

    // Release it and keep checking
    $display("releasing reset");
    #(REF_PERIOD / 4) rst_n = 1'b1;
    repeat (AFTER_CYCLES) @(posedge ref_clk);
    checking = 1'b0;

    total = unknown_count(running_unknown) + unknown_count(held_unknown)
          + unknown_count({{(CTRL_BITS - LOCKDET_BITS){1'b0}}, lockdet_running_unknown})
          + unknown_count({{(CTRL_BITS - LOCKDET_BITS){1'b0}}, lockdet_held_unknown});
    $display("sahel_ctrl fb running: %0d unknown bits (%b)", unknown_count(running_unknown), running_unknown);
    $display("sahel_ctrl fb stopped: %0d unknown bits (%b)", unknown_count(held_unknown), held_unknown);
    $display("sahel_lockdet fb running: %b, fb stopped: %b", lockdet_running_unknown, lockdet_held_unknown);
    $display("checked %0d output bits over %0d reset and %0d later reference cycles",
             2 * CTRL_BITS + 2 * LOCKDET_BITS, RESET_CYCLES, AFTER_CYCLES);
    $display("unknown_outputs = %0d", total);
    $display("reset test done");
    $finish;
  end

endmodule
