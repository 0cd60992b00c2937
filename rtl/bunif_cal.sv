// Resonator trim calibration

module bunif_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       dout,
  output logic [4:0] trim,
  output logic       osc,
  output logic       cal_mode,
  output logic       cal_bit,
  output logic       done,
  output logic       error
);

  localparam logic [4:0] MID_SCALE = 5'd16;
  localparam int WAIT_CYCLES = 128;
  localparam int FILL_CYCLES = 8;
  localparam int HUNT_CYCLES = 1024;
  localparam int SETTLE_CYCLES = 64;
  localparam int WINDOW_CYCLES = 1024;
  localparam int RETURN_CYCLES = 256;
  localparam int PERIODS_NEEDED = 32;

  // An oscillator at exactly fs/4 gives 512 edges in a window
  localparam int TARGET = 512;
  localparam int COUNT_LOW = 333;
  localparam int COUNT_HIGH = 691;

  // Rising edges 3 to 6 cycles apart are a period near fs/4. Within 35% of
  // fs/4 the period is 2.96 to 6.15 cycles, and a slow corner's mid-scale
  // code (5.1 cycles at ss_hot) gives sampled spacings of 5 and 6.
  localparam int SPACING_MIN = 3;
  localparam int SPACING_MAX = 6;

  typedef enum logic [2:0] {
    WAIT, FILL, HUNT, SETTLE, COUNT, DECIDE, RETURN, FINISHED
  } state_t;

  state_t      state;
  logic [9:0]  cycle;
  logic        retry;
  logic        dout_last;
  logic [2:0]  spacing;
  logic [4:0]  periods;
  logic [4:0]  bit_mask;
  logic [10:0] edges;
  logic [9:0]  kept_count;
  logic [9:0]  rejected_count;

  logic        rising;
  logic        period_ok;
  logic [10:0] window_count;
  logic        in_range;
  logic        keep;
  logic [4:0]  trim_after;
  logic [4:0]  chosen;

  assign rising = dout && !dout_last;
  assign period_ok = spacing >= 3'(SPACING_MIN) && spacing <= 3'(SPACING_MAX);
  assign window_count = edges + 11'(dout != dout_last);
  assign in_range = window_count >= 11'(COUNT_LOW) && window_count <= 11'(COUNT_HIGH);
  assign keep = window_count > 11'(TARGET);
  assign trim_after = keep ? trim : trim & ~bit_mask;

  // Pick the nearer of the two codes around the crossing
  // The search ends on the last kept code, and the code above it was the last
  // one rejected. When the search ends on code 0, nothing was kept and
  // kept_count holds code 2's count, so code 0's count is taken as
  // 2 * count(1) - count(2).
  always_comb begin
    if (trim == 5'd31)
      chosen = 5'd31;
    else if (trim == 5'd0)
      chosen = (rejected_count > kept_count && 12'(3 * rejected_count) < 12'd1024 + 12'(kept_count))
               ? 5'd0 : 5'd1;
    else
      chosen = (11'(kept_count) + 11'(rejected_count) < 11'd1024) ? trim : trim + 5'd1;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= WAIT;
      cycle          <= '0;
      retry          <= 1'b0;
      dout_last      <= 1'b0;
      spacing        <= '1;
      periods        <= '0;
      bit_mask       <= 5'b10000;
      edges          <= '0;
      kept_count     <= '0;
      rejected_count <= '0;
      trim           <= MID_SCALE;
      osc            <= 1'b0;
      cal_mode       <= 1'b0;
      cal_bit        <= 1'b0;
      done           <= 1'b0;
      error          <= 1'b0;
    end else begin
      dout_last <= dout;
      cycle <= cycle + 10'd1;

      case (state)
        // Wait after reset, then enter oscillation mode
        WAIT:
          if (cycle == 10'(WAIT_CYCLES - 1)) begin
            osc      <= 1'b1;
            cal_mode <= 1'b1;
            cycle    <= '0;
            state    <= FILL;
          end

        // Kick once the delay line holds only cal_bit
        FILL:
          if (cycle == 10'(FILL_CYCLES - 1)) begin
            cal_bit <= ~cal_bit;
            cycle   <= '0;
            spacing <= '1;
            periods <= '0;
            state   <= HUNT;
          end

        // Wait for 32 periods in a row
        HUNT: begin
          if (rising)
            spacing <= 3'd1;
          else if (spacing != 3'd7)
            spacing <= spacing + 3'd1;

          if (rising)
            periods <= period_ok ? periods + 5'd1 : 5'd0;

          if (rising && period_ok && periods == 5'(PERIODS_NEEDED - 1)) begin
            cycle <= '0;
            state <= SETTLE;
          end else if (cycle == 10'(HUNT_CYCLES - 1)) begin
            cycle <= '0;
            if (!retry) begin
              retry   <= 1'b1;
              cal_bit <= ~cal_bit;
              spacing <= '1;
              periods <= '0;
            end else begin
              error    <= 1'b1;
              osc      <= 1'b0;
              cal_mode <= 1'b0;
              state    <= RETURN;
            end
          end
        end

        // Let the resonator settle on the trial code
        SETTLE:
          if (cycle == 10'(SETTLE_CYCLES - 1)) begin
            cycle <= '0;
            edges <= '0;
            state <= COUNT;
          end

        // Count both edges of dout, then take or drop the trial bit
        COUNT: begin
          edges <= window_count;
          if (cycle == 10'(WINDOW_CYCLES - 1)) begin
            cycle <= '0;
            if (!in_range) begin
              trim     <= MID_SCALE;
              error    <= 1'b1;
              osc      <= 1'b0;
              cal_mode <= 1'b0;
              state    <= RETURN;
            end else begin
              if (keep)
                kept_count <= window_count[9:0];
              else begin
                rejected_count <= window_count[9:0];
                if ((trim & ~bit_mask) == 5'd0)
                  kept_count <= rejected_count;
              end

              if (bit_mask[0]) begin
                trim  <= trim_after;
                state <= DECIDE;
              end else begin
                trim     <= trim_after | (bit_mask >> 1);
                bit_mask <= bit_mask >> 1;
                state    <= SETTLE;
              end
            end
          end
        end

        // Set the final code and return to modulator mode
        DECIDE: begin
          trim     <= chosen;
          osc      <= 1'b0;
          cal_mode <= 1'b0;
          cycle    <= '0;
          state    <= RETURN;
        end

        // Allow the loop to return before done
        RETURN:
          if (cycle == 10'(RETURN_CYCLES - 1)) begin
            done  <= 1'b1;
            state <= FINISHED;
          end

        FINISHED:
          cycle <= cycle;
      endcase
    end
  end

endmodule
