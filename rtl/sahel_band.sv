`timescale 1ps/1ps
// Band search

module sahel_band #(
  parameter TARGET_COUNT  = 64,
  parameter WINDOW_CYCLES = 64,
  parameter SETTLE_CYCLES = 16,
  parameter HOLD_CYCLES   = 16,
  parameter START_CYCLES  = 64,
  // Fail only beyond half the largest band step plus two counts. The widest
  // step is 18% of 64 counts (11.5), half of it 5.8, so a target midway
  // between two bands is at most 6 counts from the nearer one. The two
  // counts cover a count off by one at each end of the window.
  parameter MISS_LIMIT    = 8
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       run,
  input  logic [3:0] edges,
  output logic [2:0] band,
  output logic       ring_hold,
  output logic       done,
  output logic       failed
);

  localparam B_IDLE   = 3'd0;
  localparam B_SETTLE = 3'd1;
  localparam B_COUNT  = 3'd2;
  localparam B_DECIDE = 3'd3;
  localparam B_NEXT   = 3'd4;
  localparam B_HOLD   = 3'd5;
  localparam B_DONE   = 3'd6;

  logic [2:0] state;
  logic [7:0] cycle;
  logic [7:0] settle_length;
  logic [2:0] trial;
  logic [1:0] step;
  logic [7:0] tried;
  logic [9:0] count;
  logic [9:0] miss;
  logic       have_best;
  logic [2:0] best_band;
  logic [9:0] best_miss;
  logic       best_fast;
  logic       best_slow;
  logic [2:0] result_band;

  // Distance of this trial from the target
  assign miss = count > 10'(TARGET_COUNT) ? count - 10'(TARGET_COUNT)
                                          : 10'(TARGET_COUNT) - count;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= B_IDLE;
      cycle         <= 8'd0;
      settle_length <= 8'(SETTLE_CYCLES);
      trial         <= 3'd4;
      step          <= 2'd0;
      tried         <= 8'd0;
      count         <= 10'd0;
      have_best     <= 1'b0;
      best_band     <= 3'd4;
      best_miss     <= 10'd0;
      best_fast     <= 1'b0;
      best_slow     <= 1'b0;
      result_band   <= 3'd4;
      failed        <= 1'b0;
    end else if (!run) begin
      state <= B_IDLE;
    end else begin
      case (state)
        // Start from band 4
        B_IDLE: begin
          state         <= B_SETTLE;
          cycle         <= 8'd0;
          settle_length <= 8'(SETTLE_CYCLES);
          trial         <= 3'd4;
          step          <= 2'd0;
          tried         <= 8'd0;
          have_best     <= 1'b0;
          failed        <= 1'b0;
        end

        // Let the band settle
        B_SETTLE: begin
          if (cycle == settle_length - 8'd1) begin
            state <= B_COUNT;
            cycle <= 8'd0;
            count <= 10'd0;
          end else begin
            cycle <= cycle + 8'd1;
          end
        end

        // Count fb edges over the window
        B_COUNT: begin
          count <= count + 10'(edges);
          if (cycle == 8'(WINDOW_CYCLES - 1))
            state <= B_DECIDE;
          else
            cycle <= cycle + 8'd1;
        end

        // Keep the nearest band and pick the next trial
        B_DECIDE: begin
          cycle <= 8'd0;
          if (count == 10'd0) begin
            state <= B_HOLD;
          end else begin
            tried[trial] <= 1'b1;
            if (!have_best || miss < best_miss) begin
              have_best <= 1'b1;
              best_band <= trial;
              best_miss <= miss;
              best_fast <= count > 10'(TARGET_COUNT);
              best_slow <= count < 10'(TARGET_COUNT);
            end
            if (step == 2'd0 || step == 2'd1) begin
              if (count > 10'(TARGET_COUNT))
                trial <= trial + (step == 2'd0 ? 3'd2 : 3'd1);
              else
                trial <= trial - (step == 2'd0 ? 3'd2 : 3'd1);
              step          <= step + 2'd1;
              settle_length <= 8'(SETTLE_CYCLES);
              state         <= B_SETTLE;
            end else begin
              state <= B_NEXT;
            end
          end
        end

        // Count the untried neighbour of the best band on the side of the
        // target, so that bands 0 and 7 can be reached
        B_NEXT: begin
          if (step == 2'd2 && best_fast && best_band != 3'd7 && !tried[best_band + 3'd1]) begin
            trial         <= best_band + 3'd1;
            step          <= 2'd3;
            settle_length <= 8'(SETTLE_CYCLES);
            state         <= B_SETTLE;
          end else if (step == 2'd2 && best_slow && best_band != 3'd0 && !tried[best_band - 3'd1]) begin
            trial         <= best_band - 3'd1;
            step          <= 2'd3;
            settle_length <= 8'(SETTLE_CYCLES);
            state         <= B_SETTLE;
          end else begin
            result_band <= best_band;
            failed      <= best_miss > 10'(MISS_LIMIT);
            state       <= B_DONE;
          end
        end

        // Ring that did not start: hold it in reset, then count again
        B_HOLD: begin
          if (cycle == 8'(HOLD_CYCLES - 1)) begin
            state         <= B_SETTLE;
            cycle         <= 8'd0;
            settle_length <= 8'(START_CYCLES);
          end else begin
            cycle <= cycle + 8'd1;
          end
        end

        default: state <= B_DONE;
      endcase
    end
  end

  assign band      = (state == B_IDLE || state == B_DONE) ? result_band : trial;
  assign ring_hold = state == B_HOLD;
  assign done      = state == B_DONE;

endmodule
