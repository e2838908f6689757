`timescale 1ps/1ps
// Pump gain calibration

module sahel_gaincal #(
  parameter SETTLE_CYCLES = 192,
  parameter WINDOW_CYCLES = 1024
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       run,
  input  logic [3:0] edges,
  output logic       p25,
  output logic       p75,
  output logic       done,
  output logic       failed,
  output logic [2:0] code
);

  // Code boundaries on the count difference D. The pump gives
  // I(k) = 25 uA * 1.12^(k-4), the target is I * D = 10 uA GHz/V * 1024 *
  // 4 ns * 0.105 V = 4300.8 uA counts, and codes k and k+1 are equally near
  // it at D = 2 * 4300.8 / (I(k) + I(k+1)), rounded up here.
  localparam [13:0] LIMIT_0 = 14'd256;
  localparam [13:0] LIMIT_1 = 14'd229;
  localparam [13:0] LIMIT_2 = 14'd204;
  localparam [13:0] LIMIT_3 = 14'd182;
  localparam [13:0] LIMIT_4 = 14'd163;
  localparam [13:0] LIMIT_5 = 14'd145;
  localparam [13:0] LIMIT_6 = 14'd130;

  localparam G_IDLE        = 3'd0;
  localparam G_SETTLE_LOW  = 3'd1;
  localparam G_COUNT_LOW   = 3'd2;
  localparam G_SETTLE_HIGH = 3'd3;
  localparam G_COUNT_HIGH  = 3'd4;
  localparam G_DECIDE      = 3'd5;
  localparam G_DONE        = 3'd6;

  logic [2:0]  state;
  logic [10:0] cycle;
  logic [13:0] count_low;
  logic [13:0] count_high;
  logic [13:0] difference;
  logic [2:0]  limits_met;

  // Count how many boundaries the difference reaches
  assign difference = count_high - count_low;
  assign limits_met = 3'(difference >= LIMIT_0) + 3'(difference >= LIMIT_1)
                    + 3'(difference >= LIMIT_2) + 3'(difference >= LIMIT_3)
                    + 3'(difference >= LIMIT_4) + 3'(difference >= LIMIT_5)
                    + 3'(difference >= LIMIT_6);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= G_IDLE;
      cycle      <= 11'd0;
      count_low  <= 14'd0;
      count_high <= 14'd0;
      failed     <= 1'b0;
      code       <= 3'd4;
    end else if (!run) begin
      state <= G_IDLE;
    end else begin
      case (state)
        G_IDLE: begin
          state  <= G_SETTLE_LOW;
          cycle  <= 11'd0;
          failed <= 1'b0;
        end

        // Hold the 25% preset and count
        G_SETTLE_LOW: begin
          if (cycle == 11'(SETTLE_CYCLES - 1)) begin
            state     <= G_COUNT_LOW;
            cycle     <= 11'd0;
            count_low <= 14'd0;
          end else begin
            cycle <= cycle + 11'd1;
          end
        end

        G_COUNT_LOW: begin
          count_low <= count_low + 14'(edges);
          if (cycle == 11'(WINDOW_CYCLES - 1)) begin
            state <= G_SETTLE_HIGH;
            cycle <= 11'd0;
          end else begin
            cycle <= cycle + 11'd1;
          end
        end

        // Hold the 75% preset and count
        G_SETTLE_HIGH: begin
          if (cycle == 11'(SETTLE_CYCLES - 1)) begin
            state      <= G_COUNT_HIGH;
            cycle      <= 11'd0;
            count_high <= 14'd0;
          end else begin
            cycle <= cycle + 11'd1;
          end
        end

        G_COUNT_HIGH: begin
          count_high <= count_high + 14'(edges);
          if (cycle == 11'(WINDOW_CYCLES - 1))
            state <= G_DECIDE;
          else
            cycle <= cycle + 11'd1;
        end

        // Choose the code, or fail on a difference of zero or less
        G_DECIDE: begin
          if (count_high <= count_low) begin
            failed <= 1'b1;
            code   <= 3'd4;
          end else begin
            code <= 3'd7 - limits_met;
          end
          state <= G_DONE;
        end

        default: state <= G_DONE;
      endcase
    end
  end

  assign p25  = state == G_SETTLE_LOW || state == G_COUNT_LOW;
  assign p75  = state == G_SETTLE_HIGH || state == G_COUNT_HIGH;
  assign done = state == G_DONE;

endmodule
