`timescale 1ps/1ps
// Directed checks of the control logic

module directed_test;

  localparam REF_PERIOD = 4000;

  logic       ref_clk = 1'b0;
  logic       fb_clk = 1'b0;
  logic       rst_n = 1'b1;
  logic [3:0] addr = 4'd4;
  logic [7:0] wdata = 8'd0;
  logic       we = 1'b0;
  logic       late;
  logic       vc_hi = 1'b0;
  logic       vc_lo = 1'b0;
  logic [7:0] rdata;
  logic       lock;
  logic [2:0] band;
  logic [2:0] gain;
  logic [1:0] nsel;
  logic       pump_en, preset, p25, p75, dcc_en, fast, ring_rst;
  logic [1:0] win;

  logic       ref_running = 1'b1;
  integer     fb_period_ps = 4000;
  integer     fb_offset_ps = 10;
  logic       fb_locked = 1'b0;
  logic       aligned = 1'b0;
  integer     period;
  integer     lock_rises = 0;
  logic       ring_dead = 1'b0;
  integer     ring_pulses = 0;
  integer     false_losses = 0;
  integer     failures = 0;
  integer     ref_cycles = 0;
  integer     window_ps = 80;
  realtime    last_ref_rise = 0;
  realtime    last_fb_rise = 0;
  logic       late_level = 1'b0;

  // Fixed fb period per band at the 50% preset: band 2 is nearest 250 MHz
  integer band_period [0:7] = '{3077, 3508, 4000, 4560, 5198, 5926, 6755, 7701};

  sahel_ctrl dut (.*);

  // Reference
  always begin
    #(REF_PERIOD / 2);
    if (ref_running) ref_clk = ~ref_clk;
  end
  always @(posedge ref_clk) ref_cycles = ref_cycles + 1;

  always @(posedge ring_rst) ring_pulses = ring_pulses + 1;
  always @(posedge dut.ref_lost) if (ref_running) false_losses = false_losses + 1;
  always @(posedge lock) lock_rises = lock_rises + 1;

  // Give up after a fixed number of reference cycles
  always @(posedge ref_clk) begin
    if (ref_cycles > 80000) begin
      $display("FAIL stuck at %0t ps", $time);
      $display("failures = %0d", failures + 1);
      $finish;
    end
  end

  // Feedback: free-running at the band's period, or at a set period with
  // a set offset from the reference once the loop is closed
  initial begin
    forever begin
      if (ring_rst !== 1'b0 || ring_dead) begin
        fb_clk = 1'b0;
        aligned = 1'b0;
        @(negedge ring_rst or negedge ring_dead);
      end else if (fb_locked && !aligned) begin
        fb_clk = 1'b0;
        @(posedge ref_clk);
        #(fb_offset_ps) fb_clk = 1'b1;
        aligned = 1'b1;
        #(fb_period_ps / 2) fb_clk = 1'b0;
        #(fb_period_ps / 2 - fb_offset_ps);
      end else if (fb_locked) begin
        fb_clk = 1'b1;
        #(fb_period_ps / 2) fb_clk = 1'b0;
        #(fb_period_ps / 2);
      end else begin
        aligned = 1'b0;
        period = band_period[band];
        if (p25) period = period * 1084 / 1000;
        if (p75) period = period * 1000 / 1084;
        #(period / 2) fb_clk = ~fb_clk;
      end
    end
  end

  // Lock window: late when the rising edges are further apart than the window
  always @(posedge ref_clk) last_ref_rise = $realtime;
  always @(posedge fb_clk) begin
    last_fb_rise = $realtime;
    #300 late_level = (last_fb_rise - last_ref_rise > window_ps) && (last_ref_rise + REF_PERIOD - last_fb_rise > window_ps);
  end
  assign late = late_level;

  task automatic check(input string name, input logic condition);
    if (!condition) begin
      failures = failures + 1;
      $display("FAIL %s at %0t ps", name, $time);
    end else begin
      $display("pass %s", name);
    end
  endtask

  task automatic write_register(input [3:0] address, input [7:0] value);
    @(negedge ref_clk);
    addr = address; wdata = value; we = 1'b1;
    @(negedge ref_clk);
    we = 1'b0; addr = 4'd4;
  endtask

  task automatic read_register(input [3:0] address, output [7:0] value);
    @(negedge ref_clk);
    addr = address;
    @(negedge ref_clk);
    value = rdata;
    addr = 4'd4;
  endtask

  integer start_cycle;
  integer fast_cycles, ring_cycles, dcc_cycle;
  logic [7:0] value;

  initial begin
    // Reset
    #100 rst_n = 1'b0;
    #(10 * REF_PERIOD) @(negedge ref_clk) rst_n = 1'b1;
    start_cycle = ref_cycles;
    check("reset state", fast && ring_rst && preset && !p25 && !p75 && !pump_en && !dcc_en && band == 4 && gain == 4 && nsel == 2'b01 && win == 2'd2);

    // Start-up timing
    @(negedge fast);
    fast_cycles = ref_cycles - start_cycle;
    @(negedge ring_rst);
    ring_cycles = ref_cycles - start_cycle;
    wait (dcc_en);
    dcc_cycle = ref_cycles - start_cycle;
    $display("fast falls after %0d cycles, ring_rst after %0d, dcc_en rises after %0d", fast_cycles, ring_cycles, dcc_cycle);

    // Band search and gain calibration
    @(negedge preset);
    $display("loop closed after %0d cycles, band %0d, gain %0d", ref_cycles - start_cycle, band, gain);
    check("band 2 chosen", band == 3'd2);
    check("pump enabled", pump_en);
    read_register(4'd4, value);
    $display("STATUS %b", value);
    check("calibration done, not failed", value[6] && !value[5]);

    // Lock on a matched feedback
    fb_period_ps = 4000;
    fb_locked = 1'b1;
    start_cycle = ref_cycles;
    @(posedge lock);
    $display("lock after %0d cycles", ref_cycles - start_cycle);

    // Loss of reference
    #(REF_PERIOD / 4) ref_running = 1'b0;
    start_cycle = $time;
    @(negedge lock);
    $display("lock dropped %0d ps after the reference stopped", $time - start_cycle);
    check("ref_lost", dut.ref_lost);
    #(20 * REF_PERIOD) ref_running = 1'b1;
    @(posedge ring_rst);
    $display("ring_rst pulse on the reference's return");
    read_register(4'd4, value);
    check("status shows the loss", value[4] && !value[7]);

    // Oscillator 0.5% off must not lock
    @(negedge preset);
    fb_period_ps = 4020;
    lock_rises = 0;
    repeat (2000) @(posedge ref_clk);
    check("no lock 0.5% off", lock_rises == 0);
    fb_period_ps = 4200;
    repeat (2000) @(posedge ref_clk);
    check("no lock 5% off", lock_rises == 0);
    fb_period_ps = 4000;
    aligned = 1'b0;
    repeat (100) @(posedge ref_clk);
    check("lock again", lock);

    // vctrl out of window
    vc_hi = 1'b1;
    start_cycle = ref_cycles;
    @(posedge preset);
    $display("restart %0d cycles after vc_hi", ref_cycles - start_cycle);
    vc_hi = 1'b0;
    fb_locked = 1'b0;

    // Band override and pump override
    write_register(4'd2, 8'h0b);
    write_register(4'd1, 8'h0e);
    @(negedge preset);
    check("band override", band == 3'd6 && gain == 3'd3);

    // N select 11 refused
    write_register(4'd0, 8'h0f);
    read_register(4'd0, value);
    check("nsel 11 refused", value == 8'h0b);

    // Band search ends: only band 0, only band 7, none, midway
    write_register(4'd2, 8'h04);
    write_register(4'd1, 8'h04);
    band_period = '{4100, 4674, 5328, 6074, 6925, 7894, 8999, 10259};
    write_register(4'd0, 8'h1b);
    @(negedge preset);
    read_register(4'd4, value);
    check("only band 0 reaches", band == 3'd0 && !value[5]);

    band_period = '{1598, 1822, 2077, 2368, 2699, 3077, 3508, 4050};
    write_register(4'd0, 8'h1b);
    @(negedge preset);
    read_register(4'd4, value);
    check("only band 7 reaches", band == 3'd7 && !value[5]);

    band_period = '{5000, 5700, 6498, 7408, 8445, 9627, 10975, 12511};
    write_register(4'd0, 8'h1b);
    @(negedge preset);
    read_register(4'd4, value);
    check("no band reaches, failed", band == 3'd0 && value[5]);

    band_period = '{800, 912, 1040, 1185, 1351, 1540, 1600, 1700};
    write_register(4'd0, 8'h1b);
    @(negedge preset);
    read_register(4'd4, value);
    check("every band too fast, failed", band == 3'd7 && value[5]);

    band_period = '{3120, 3557, 3690, 4354, 4964, 5659, 6451, 7354};
    write_register(4'd0, 8'h1b);
    @(negedge preset);
    read_register(4'd4, value);
    $display("midway between bands 2 and 3: band %0d, STATUS %b", band, value);
    check("midway not failed", (band == 3'd2 || band == 3'd3) && !value[5]);

    $display("ring start case");
    // Ring that does not start on the first trial
    band_period = '{3077, 3508, 4000, 4560, 5198, 5926, 6755, 7701};
    ring_dead = 1'b1;
    ring_pulses = 0;
    write_register(4'd0, 8'h1b);
    wait (dut.band_search.state == 3'd5);
    ring_dead = 1'b0;
    @(negedge preset);
    check("ring reset again after a zero count", ring_pulses == 2 && band == 3'd2);

    check("no false loss of reference", false_losses == 0);
    $display("failures = %0d", failures);
    $display("directed test done");
    $finish;
  end

endmodule
