`timescale 1ps/1ps
// SAHEL control logic

module sahel_ctrl (
  input  logic       ref_clk,
  input  logic       fb_clk,
  input  logic       rst_n,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  input  logic       late,
  input  logic       vc_hi,
  input  logic       vc_lo,
  output logic [7:0] rdata,
  output logic       lock,
  output logic [2:0] band,
  output logic [2:0] gain,
  output logic [1:0] nsel,
  output logic       pump_en,
  output logic       preset,
  output logic       p25,
  output logic       p75,
  output logic       dcc_en,
  output logic       fast,
  output logic       ring_rst,
  output logic [1:0] win
);

  logic       ref_rst_n;
  logic       fb_rst_n;

  logic       enable;
  logic       dcc_enable;
  logic       band_override;
  logic [2:0] band_value;
  logic       pump_override;
  logic [2:0] pump_value;
  logic       write_restart;
  logic [7:0] status;

  logic       vc_hi_sync;
  logic       vc_lo_sync;
  logic       vctrl_out;
  logic       ref_lost;
  logic       ref_lost_sync;
  logic       lost_flag;

  logic [3:0] edges;

  logic       seq_fast;
  logic       seq_ring_rst;
  logic       corrector_on;
  logic       band_run;
  logic       gain_run;
  logic       closed;
  logic       cal_done;
  logic       cal_failed;

  logic [2:0] search_band;
  logic       band_hold;
  logic       band_done;
  logic       band_failed;
  logic       gain_p25;
  logic       gain_p75;
  logic       gain_done;
  logic       gain_failed;
  logic [2:0] gain_code;

  // Reset synchronisers
  sahel_reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .rst_sync_n(ref_rst_n));
  sahel_reset_sync fb_reset  (.clk(fb_clk),  .rst_n(rst_n), .rst_sync_n(fb_rst_n));

  // Registers
  sahel_regs registers (
    .clk(ref_clk), .rst_n(ref_rst_n),
    .addr(addr), .wdata(wdata), .we(we),
    .status(status), .rdata(rdata),
    .enable(enable), .nsel(nsel), .dcc_enable(dcc_enable),
    .band_override(band_override), .band_value(band_value),
    .pump_override(pump_override), .pump_value(pump_value),
    .window(win), .restart(write_restart)
  );

  // Crossing: comparator levels into the reference domain
  sahel_sync #(.WIDTH(2)) vctrl_sync (
    .clk(ref_clk), .rst_n(ref_rst_n),
    .d({vc_hi, vc_lo}), .q({vc_hi_sync, vc_lo_sync})
  );
  assign vctrl_out = vc_hi_sync | vc_lo_sync;

  // Crossing: fb edge count, Gray coded
  sahel_fbcount fb_count (
    .ref_clk(ref_clk), .ref_rst_n(ref_rst_n),
    .fb_clk(fb_clk), .fb_rst_n(fb_rst_n),
    .edges(edges)
  );

  // Lock detector and watchdog
  sahel_lockdet lock_detector (
    .ref_clk(ref_clk), .fb_clk(fb_clk), .rst_n(rst_n),
    .enable(closed), .late(late),
    .lock(lock), .ref_lost(ref_lost)
  );

  // Crossing: watchdog flag into the reference domain
  sahel_sync #(.WIDTH(1)) lost_sync (
    .clk(ref_clk), .rst_n(ref_rst_n), .d(ref_lost), .q(ref_lost_sync)
  );

  // Sequence
  sahel_seq sequencer (
    .clk(ref_clk), .rst_n(ref_rst_n),
    .enable(enable), .write_restart(write_restart),
    .vctrl_out(vctrl_out), .ref_lost(ref_lost_sync),
    .band_override(band_override), .pump_override(pump_override),
    .band_done(band_done), .band_failed(band_failed),
    .gain_done(gain_done), .gain_failed(gain_failed),
    .fast(seq_fast), .ring_rst(seq_ring_rst), .corrector_on(corrector_on),
    .band_run(band_run), .gain_run(gain_run), .closed(closed),
    .cal_done(cal_done), .cal_failed(cal_failed)
  );

  sahel_band band_search (
    .clk(ref_clk), .rst_n(ref_rst_n), .run(band_run), .edges(edges),
    .band(search_band), .ring_hold(band_hold),
    .done(band_done), .failed(band_failed)
  );

  sahel_gaincal gain_calibration (
    .clk(ref_clk), .rst_n(ref_rst_n), .run(gain_run), .edges(edges),
    .p25(gain_p25), .p75(gain_p75),
    .done(gain_done), .failed(gain_failed), .code(gain_code)
  );

  // Reference loss flag, held until lock is declared again
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n)
      lost_flag <= 1'b0;
    else if (ref_lost_sync)
      lost_flag <= 1'b1;
    else if (lock)
      lost_flag <= 1'b0;
  end

  assign status = {lock, cal_done, cal_failed, lost_flag, vctrl_out,
                   band_override ? band_value : search_band};

  // Register the analog controls so that none of them can glitch
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      band     <= 3'd4;
      gain     <= 3'd4;
      pump_en  <= 1'b0;
      preset   <= 1'b1;
      p25      <= 1'b0;
      p75      <= 1'b0;
      dcc_en   <= 1'b0;
      fast     <= 1'b1;
      ring_rst <= 1'b1;
    end else begin
      band     <= band_override ? band_value : search_band;
      gain     <= pump_override ? pump_value : gain_code;
      pump_en  <= closed;
      preset   <= !closed;
      p25      <= gain_p25;
      p75      <= gain_p75;
      dcc_en   <= corrector_on && dcc_enable;
      fast     <= seq_fast;
      ring_rst <= seq_ring_rst || band_hold;
    end
  end

endmodule
