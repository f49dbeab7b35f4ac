// Drift tracking: asks for one code step when a window flag has persisted, then holds off
`timescale 1ns/1ps

module gorset_drift (
  input  logic clk,
  input  logic reset_n,
  input  logic active,
  input  logic vc_high,
  input  logic vc_low,
  output logic step_down,
  output logic step_up
);

  localparam int PERSIST  = 8;
  localparam int HOLD_OFF = 64;

  logic [3:0] high_run;
  logic [3:0] low_run;
  logic [6:0] hold_off;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      high_run  <= '0;
      low_run   <= '0;
      hold_off  <= '0;
      step_down <= 1'b0;
      step_up   <= 1'b0;
    end else begin
      step_down <= 1'b0;
      step_up   <= 1'b0;

      if (!active) begin
        high_run <= '0;
        low_run  <= '0;
        hold_off <= '0;
      end else if (hold_off != 0) begin
        high_run <= '0;
        low_run  <= '0;
        hold_off <= hold_off - 7'd1;
      end else begin
        high_run <= vc_high ? high_run + 4'd1 : 4'd0;
        low_run  <= vc_low  ? low_run  + 4'd1 : 4'd0;

        // vc high means the code is too slow, so the code goes down
        if (vc_high && high_run == PERSIST - 1) begin
          step_down <= 1'b1;
          high_run  <= '0;
          hold_off  <= HOLD_OFF[6:0];
        end else if (vc_low && low_run == PERSIST - 1) begin
          step_up  <= 1'b1;
          low_run  <= '0;
          hold_off <= HOLD_OFF[6:0];
        end
      end
    end
  end

endmodule
