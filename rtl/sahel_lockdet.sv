`timescale 1ps/1ps
// Lock detector and reference watchdog

module sahel_lockdet #(
  parameter LOCK_CYCLES    = 32,
  parameter UNLOCK_CYCLES  = 4,
  parameter WATCHDOG_EDGES = 8
) (
  input  logic ref_clk,
  input  logic fb_clk,
  input  logic rst_n,
  input  logic enable,
  input  logic late,
  output logic lock,
  output logic ref_lost
);

  logic [1:0] ref_reset_chain;
  logic [1:0] fb_reset_chain;
  logic       ref_rst_n;
  logic       fb_rst_n;

  logic [3:0] count_fb;
  logic [3:0] gray_fb;
  logic [3:0] tick_meta;
  logic [3:0] tick_sync;
  logic [3:0] tick_last;
  logic       ack_meta;
  logic       ack_sync;
  logic [3:0] watchdog;
  logic       tick_seen;

  logic [3:0] ref_count;
  logic [3:0] ref_tick;
  logic       lost_meta;
  logic       lost_seen;
  logic       ack_ref;
  logic [3:0] gray_meta;
  logic [3:0] gray_sync;
  logic [3:0] binary_now;
  logic [3:0] binary_last;
  logic [3:0] edges;
  logic       late_fall_meta;
  logic       late_fall;
  logic       late_rise_meta;
  logic       late_rise;
  logic       in_window;
  logic [7:0] good_cycles;
  logic [7:0] bad_cycles;
  logic       lock_reg;

  // Reset synchronisers, one a domain. The fb domain stays in reset while
  // the ring is held, which is what its flops need.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) ref_reset_chain <= 2'b00;
    else        ref_reset_chain <= {ref_reset_chain[0], 1'b1};
  end
  assign ref_rst_n = ref_reset_chain[1];

  always_ff @(posedge fb_clk or negedge rst_n) begin
    if (!rst_n) fb_reset_chain <= 2'b00;
    else        fb_reset_chain <= {fb_reset_chain[0], 1'b1};
  end
  assign fb_rst_n = fb_reset_chain[1];

  // fb domain: Gray counter of fb rising edges
  always_ff @(posedge fb_clk or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      count_fb <= 4'd0;
      gray_fb  <= 4'd0;
    end else begin
      count_fb <= count_fb + 4'd1;
      gray_fb  <= (count_fb + 4'd1) ^ ((count_fb + 4'd1) >> 1);
    end
  end

  // Crossing: reference tick count and loss acknowledge into the fb domain.
  // The tick is a 4-bit Gray count rather than a toggle, because a toggle
  // aliases when fb runs slower than half the reference (slow bands).
  always_ff @(posedge fb_clk or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      tick_meta <= 4'd0;
      tick_sync <= 4'd0;
      tick_last <= 4'd0;
      ack_meta  <= 1'b0;
      ack_sync  <= 1'b0;
    end else begin
      tick_meta <= ref_tick;
      tick_sync <= tick_meta;
      tick_last <= tick_sync;
      ack_meta  <= ack_ref;
      ack_sync  <= ack_meta;
    end
  end
  assign tick_seen = tick_sync != tick_last;

  // Watchdog: fb edges since the last reference tick. ref_lost is held
  // until the reference domain has acknowledged it, so that lock_reg is
  // already clear when the gate on lock opens again.
  always_ff @(posedge fb_clk or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      watchdog <= 4'd0;
      ref_lost <= 1'b0;
    end else begin
      if (tick_seen)
        watchdog <= 4'd0;
      else if (watchdog != 4'(WATCHDOG_EDGES))
        watchdog <= watchdog + 4'd1;

      if (!tick_seen && watchdog == 4'(WATCHDOG_EDGES - 1))
        ref_lost <= 1'b1;
      else if (ack_sync && watchdog != 4'(WATCHDOG_EDGES))
        ref_lost <= 1'b0;
    end
  end

  // Reference domain: tick for the watchdog, loss seen and acknowledged
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      ref_count  <= 4'd0;
      ref_tick   <= 4'd0;
      lost_meta  <= 1'b0;
      lost_seen  <= 1'b0;
      ack_ref    <= 1'b0;
    end else begin
      ref_count  <= ref_count + 4'd1;
      ref_tick   <= (ref_count + 4'd1) ^ ((ref_count + 4'd1) >> 1);
      lost_meta  <= ref_lost;
      lost_seen  <= lost_meta;
      ack_ref    <= lost_seen & ~lock_reg;
    end
  end

  // Crossing: Gray count and late level sampled on the falling reference edge
  always_ff @(negedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      gray_meta      <= 4'd0;
      gray_sync      <= 4'd0;
      late_fall_meta <= 1'b1;
      late_fall      <= 1'b1;
    end else begin
      gray_meta      <= gray_fb;
      gray_sync      <= gray_meta;
      late_fall_meta <= late;
      late_fall      <= late_fall_meta;
    end
  end

  // Crossing: late level sampled on the rising reference edge
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      late_rise_meta <= 1'b1;
      late_rise      <= 1'b1;
    end else begin
      late_rise_meta <= late;
      late_rise      <= late_rise_meta;
    end
  end

  // Convert the count to binary
  assign binary_now = {gray_sync[3], ^gray_sync[3:2], ^gray_sync[3:1], ^gray_sync[3:0]};
  assign edges  = binary_now - binary_last;
  assign in_window = !late_fall && !late_rise && edges == 4'd1;

  // Lock rule: LOCK_CYCLES inside in a row to declare, UNLOCK_CYCLES outside
  // in a row to drop
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      binary_last <= 4'd0;
      good_cycles <= 8'd0;
      bad_cycles  <= 8'd0;
      lock_reg    <= 1'b0;
    end else begin
      binary_last <= binary_now;
      if (!enable || lost_seen) begin
        good_cycles <= 8'd0;
        bad_cycles  <= 8'd0;
        lock_reg    <= 1'b0;
      end else if (in_window) begin
        bad_cycles <= 8'd0;
        if (!lock_reg) begin
          if (good_cycles == 8'(LOCK_CYCLES - 1)) begin
            lock_reg    <= 1'b1;
            good_cycles <= 8'd0;
          end else begin
            good_cycles <= good_cycles + 8'd1;
          end
        end
      end else begin
        good_cycles <= 8'd0;
        if (lock_reg) begin
          if (bad_cycles == 8'(UNLOCK_CYCLES - 1)) begin
            lock_reg   <= 1'b0;
            bad_cycles <= 8'd0;
          end else begin
            bad_cycles <= bad_cycles + 8'd1;
          end
        end
      end
    end
  end

  // Loss of reference clears lock without waiting for a reference edge
  assign lock = lock_reg & ~ref_lost;

endmodule
