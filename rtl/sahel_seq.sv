`timescale 1ps/1ps
// Start-up sequencer

module sahel_seq #(
  parameter FAST_CYCLES    = 64,
  parameter SETTLE_CYCLES  = 512,
  parameter CORRECT_CYCLES = 256,
  parameter RESTART_CYCLES = 192,
  parameter HOLD_CYCLES    = 16,
  parameter VCTRL_CYCLES   = 64
) (
  input  logic clk,
  input  logic rst_n,
  input  logic enable,
  input  logic write_restart,
  input  logic vctrl_out,
  input  logic ref_lost,
  input  logic band_override,
  input  logic pump_override,
  input  logic band_done,
  input  logic band_failed,
  input  logic gain_done,
  input  logic gain_failed,
  output logic fast,
  output logic ring_rst,
  output logic corrector_on,
  output logic band_run,
  output logic gain_run,
  output logic closed,
  output logic cal_done,
  output logic cal_failed
);

  localparam S_FAST    = 3'd0;
  localparam S_SETTLE  = 3'd1;
  localparam S_CORRECT = 3'd2;
  localparam S_BAND    = 3'd3;
  localparam S_GAIN    = 3'd4;
  localparam S_CLOSED  = 3'd5;
  localparam S_RESTART = 3'd6;

  logic [2:0] state;
  logic [9:0] cycle;
  logic [6:0] vctrl_cycles;
  logic       lost_last;
  logic       vctrl_timeout;
  logic       restart;
  logic       calibrating;

  // Restart sources, taken once the ring has been released
  assign vctrl_timeout = state == S_CLOSED && vctrl_out && vctrl_cycles == 7'(VCTRL_CYCLES - 1);
  assign calibrating   = state == S_BAND || state == S_GAIN || state == S_CLOSED || state == S_RESTART;
  assign restart       = calibrating && (write_restart || vctrl_timeout || (ref_lost && !lost_last));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= S_FAST;
      cycle        <= 10'd0;
      vctrl_cycles <= 7'd0;
      lost_last    <= 1'b0;
      corrector_on <= 1'b0;
      cal_done     <= 1'b0;
      cal_failed   <= 1'b0;
    end else begin
      lost_last <= ref_lost;

      // Count cycles with vctrl outside its window in closed loop
      if (state == S_CLOSED && vctrl_out && !vctrl_timeout)
        vctrl_cycles <= vctrl_cycles + 7'd1;
      else
        vctrl_cycles <= 7'd0;

      if (!enable) begin
        state        <= S_FAST;
        cycle        <= 10'd0;
        corrector_on <= 1'b0;
        cal_done     <= 1'b0;
        cal_failed   <= 1'b0;
      end else if (restart) begin
        state      <= S_RESTART;
        cycle      <= 10'd0;
        cal_done   <= 1'b0;
        cal_failed <= 1'b0;
      end else begin
        case (state)
          // Regulator fast start
          S_FAST: begin
            if (cycle == 10'(FAST_CYCLES - 1)) begin
              state <= S_SETTLE;
              cycle <= 10'd0;
            end else begin
              cycle <= cycle + 10'd1;
            end
          end

          // Regulator settling with the ring held
          S_SETTLE: begin
            if (cycle == 10'(SETTLE_CYCLES - 1)) begin
              state        <= S_CORRECT;
              cycle        <= 10'd0;
              corrector_on <= 1'b1;
            end else begin
              cycle <= cycle + 10'd1;
            end
          end

          // Duty corrector settling
          S_CORRECT: begin
            if (cycle == 10'(CORRECT_CYCLES - 1)) begin
              state <= S_BAND;
              cycle <= 10'd0;
            end else begin
              cycle <= cycle + 10'd1;
            end
          end

          S_BAND: begin
            if (band_override || band_done) begin
              state      <= S_GAIN;
              cal_failed <= !band_override && band_failed;
            end
          end

          S_GAIN: begin
            if (pump_override || gain_done) begin
              state      <= S_CLOSED;
              cal_done   <= 1'b1;
              cal_failed <= cal_failed || (!pump_override && gain_failed);
            end
          end

          // Ring pulsed into reset, then vctrl back to the 50% preset
          S_RESTART: begin
            if (cycle == 10'(RESTART_CYCLES - 1)) begin
              state <= S_BAND;
              cycle <= 10'd0;
            end else begin
              cycle <= cycle + 10'd1;
            end
          end

          default: state <= S_CLOSED;
        endcase
      end
    end
  end

  assign fast     = state == S_FAST;
  assign ring_rst = state == S_FAST || state == S_SETTLE
                 || (state == S_RESTART && cycle < 10'(HOLD_CYCLES));
  assign band_run = state == S_BAND && !band_override;
  assign gain_run = state == S_GAIN && !pump_override;
  assign closed   = state == S_CLOSED;

endmodule
