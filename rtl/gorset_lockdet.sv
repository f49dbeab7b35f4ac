// Lock detector. slip from the lock window is sampled on every falling edge of clk, and clr then
// rises so that the lock window clears slip for the next cycle with a pulse it times itself. Four
// slips in a row drop lock and set the sticky lol, and 32 clean samples in a row raise lock again.
// While the mask is active the detector holds its state, and a band search drops lock at once.
`timescale 1ns/1ps

module gorset_lockdet (
  input  logic clk,
  input  logic reset_n,
  input  logic slip,
  input  logic active,       // tracking and outside the mask
  input  logic drop,         // band search starting or logic disabled
  input  logic lol_clear,
  output logic clr,
  output logic lock,
  output logic lol
);

  localparam int SLIPS_TO_LOSE = 4;
  localparam int CLEAN_TO_LOCK = 32;

  logic       slip_sample;
  logic       clr_launch;
  logic       clr_return;
  logic [2:0] slip_run;
  logic [5:0] clean_run;

  // Sample slip and launch clr on the falling edge
  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) begin
      slip_sample <= 1'b0;
      clr_launch  <= 1'b0;
    end else begin
      slip_sample <= slip;
      clr_launch  <= ~clr_launch;
    end
  end

  // Return clr on the rising edge
  // clr is high from each falling edge to the next rising edge. Only one input of the XOR moves
  // at a time, so clr cannot glitch.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n)
      clr_return <= 1'b0;
    else
      clr_return <= clr_launch;
  end

  assign clr = clr_launch ^ clr_return;

  // Count slips and clean cycles
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      slip_run  <= '0;
      clean_run <= '0;
      lock      <= 1'b0;
    end else if (drop) begin
      slip_run  <= '0;
      clean_run <= '0;
      lock      <= 1'b0;
    end else if (!active) begin
      slip_run <= '0;
    end else if (slip_sample) begin
      clean_run <= '0;
      if (slip_run < SLIPS_TO_LOSE)
        slip_run <= slip_run + 3'd1;
      if (slip_run == SLIPS_TO_LOSE - 1)
        lock <= 1'b0;
    end else begin
      slip_run <= '0;
      if (clean_run < CLEAN_TO_LOCK)
        clean_run <= clean_run + 6'd1;
      if (clean_run == CLEAN_TO_LOCK - 1)
        lock <= 1'b1;
    end
  end

  // Sticky loss of lock
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n)
      lol <= 1'b0;
    else if (active && slip_sample && slip_run == SLIPS_TO_LOSE - 1)
      lol <= 1'b1;
    else if (lol_clear)
      lol <= 1'b0;
  end

endmodule
