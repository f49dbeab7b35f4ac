// Ratio-change sequencer and band search. A ratio write keeps the bank code only for a one-step
// change from lock with vcap on the side of the window that the step moves away from; every other
// write opens the loop, holds the filter at vmid and finds the code by binary search, counting fb
// edges against 64 over 64 reference cycles for each trial and once more for the result. The mask
// covers the lock detector and drift tracking from a ratio write until 128 cycles after pen rises.
`timescale 1ns/1ps

module gorset_seq (
  input  logic       clk,
  input  logic       reset_n,

  // Requests from the register block
  input  logic       enable,
  input  logic       override,
  input  logic       start_search,
  input  logic       ratio_write,
  input  logic [4:0] ratio_value,
  input  logic       code_write,
  input  logic [7:0] code_value,

  // Loop state
  input  logic [8:0] fb_count,
  input  logic       lock,
  input  logic       vc_mid_high,
  input  logic       vc_mid_low,
  input  logic       step_down,
  input  logic       step_up,

  output logic [4:0] n,
  output logic [7:0] code,
  output logic       pen,
  output logic       hold,
  output logic       search_start,
  output logic       tracking,
  output logic       masked,
  output logic       first_lock_seen,
  output logic       cal_done,
  output logic       cal_fail,
  output logic       code_limit
);

  localparam int HOLD_CYCLES   = 200;
  localparam int SETTLE_CYCLES = 16;
  localparam int COUNT_CYCLES  = 64;
  localparam int TARGET        = 64;
  localparam int TOLERANCE     = 3;
  localparam int MASK_CYCLES   = 128;

  typedef enum logic [2:0] {OFF, HOLD, SETTLE, COUNT, TRACK} state_t;

  state_t     state;
  logic [7:0] wait_count;
  logic [3:0] trial;         // 0 to 7 are the bits from the MSB down, 8 checks the result
  logic [7:0] result;        // code built by the search so far
  logic [8:0] count_start;
  logic [7:0] best_code;
  logic [8:0] best_error;
  logic [7:0] mask_count;

  logic [8:0] edges;
  logic [8:0] error;
  logic       one_step_up;
  logic       one_step_down;
  logic       keep_code;

  // Trial result
  assign edges = fb_count - count_start;
  assign error = (edges > TARGET) ? edges - TARGET : TARGET - edges;

  // One-step writes that keep the code
  assign one_step_up   = ratio_value == n + 5'd1;
  assign one_step_down = ratio_value == n - 5'd1;
  assign keep_code     = state == TRACK && lock && !masked
                         && ((one_step_up && vc_mid_low) || (one_step_down && vc_mid_high));

  assign search_start = enable && (start_search || (ratio_write && !keep_code));

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state       <= OFF;
      n           <= 5'd10;
      code        <= 8'd128;
      wait_count  <= '0;
      trial       <= '0;
      result      <= '0;
      count_start <= '0;
      best_code   <= 8'd128;
      best_error  <= '1;
      cal_done    <= 1'b0;
      cal_fail    <= 1'b0;
      code_limit  <= 1'b0;
      pen         <= 1'b0;
      hold        <= 1'b0;
      first_lock_seen <= 1'b0;
    end else begin
      if (ratio_write)
        n <= ratio_value;
      if (code_write && override)
        code <= code_value;

      if (!enable) begin
        state <= OFF;
        pen   <= 1'b0;
        hold  <= 1'b0;
        first_lock_seen <= 1'b0;

      // Open the loop and start from the middle code
      end else if (search_start) begin
        state      <= HOLD;
        pen        <= 1'b0;
        hold       <= 1'b1;
        wait_count <= HOLD_CYCLES - 1;
        trial      <= '0;
        result     <= '0;
        best_error <= '1;
        cal_done   <= 1'b0;
        cal_fail   <= 1'b0;
        code_limit <= 1'b0;
        first_lock_seen <= 1'b0;
        if (!override)
          code <= 8'd128;

      end else begin
        case (state)
          OFF: ;

          // Filter held at vmid until the hold path has settled
          HOLD, SETTLE: begin
            if (wait_count != 0) begin
              wait_count <= wait_count - 8'd1;
            end else if (override) begin
              state <= TRACK;
              pen   <= 1'b1;
              hold  <= 1'b0;
            end else if (state == HOLD) begin
              state      <= SETTLE;
              wait_count <= SETTLE_CYCLES - 1;
            end else begin
              state       <= COUNT;
              wait_count  <= COUNT_CYCLES - 1;
              count_start <= fb_count;
            end
          end

          // Count fb edges, then decide the bit
          COUNT: begin
            if (wait_count != 0) begin
              wait_count <= wait_count - 8'd1;
            end else begin
              if (error < best_error) begin
                best_error <= error;
                best_code  <= code;
              end

              if (trial < 8) begin
                // A high count means the trial code runs fast, so its bit stays set to add capacitance
                if (edges > TARGET)
                  result <= code;
                else
                  result <= code & ~(8'h80 >> trial);

                if (trial < 7)
                  code <= (edges > TARGET ? code : code & ~(8'h80 >> trial)) | (8'h40 >> trial);
                else
                  code <= edges > TARGET ? code : code & ~8'h01;
                trial      <= trial + 4'd1;
                state      <= SETTLE;
                wait_count <= SETTLE_CYCLES - 1;
              end else begin
                cal_done <= 1'b1;
                state    <= TRACK;
                pen      <= 1'b1;
                hold     <= 1'b0;
                if (error > TOLERANCE) begin
                  cal_fail <= 1'b1;
                  code     <= (error < best_error) ? code : best_code;
                end
              end
            end
          end

          // Closed loop with drift tracking; codes saturate and say so
          TRACK: begin
            if (lock)
              first_lock_seen <= 1'b1;
            if (step_down) begin
              if (code == 8'd0)
                code_limit <= 1'b1;
              else begin
                code       <= code - 8'd1;
                code_limit <= 1'b0;
              end
            end else if (step_up) begin
              if (code == 8'd255)
                code_limit <= 1'b1;
              else begin
                code       <= code + 8'd1;
                code_limit <= 1'b0;
              end
            end
          end

          default: state <= OFF;
        endcase
      end
    end
  end

  // Mask from a ratio write until 128 cycles after pen is high again
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n)
      mask_count <= MASK_CYCLES[7:0];
    else if (!pen || ratio_write || search_start)
      mask_count <= MASK_CYCLES[7:0];
    else if (mask_count != 0)
      mask_count <= mask_count - 8'd1;
  end

  assign masked   = mask_count != 0;
  assign tracking = state == TRACK;

endmodule
