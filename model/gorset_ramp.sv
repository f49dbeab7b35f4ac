// Model with the logic: cold start at 1.0 GHz from -40 C, then a ramp to 125 C at 100 C per ms

`timescale 1ps/1fs

module gorset_ramp;
  import gorset_pkg::*;

  localparam real RAMP_C_PER_S = 100e3;
  localparam real COLD_C = -40.0;
  localparam real HOT_C = 125.0;

  logic       ref_clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [2:0] reg_addr = '0;
  logic [7:0] reg_wdata = '0;
  logic       reg_we = 1'b0;
  logic [7:0] reg_rdata;
  logic       fb, slip, vc_high, vc_low, vc_mid_high, vc_mid_low;
  logic       clr, pen, hold, en, lock, lol, s;
  logic [7:0] code;
  logic [4:0] icp;
  logic [9:0] cth;
  logic [3:0] p;

  gorset_ctrl logic_block (.clk(ref_clk), .*);
  gorset_model model (.*);

  always #10000 ref_clk = ~ref_clk;

  // Register writes launched from the falling edge, as the tile's register port does
  task automatic write(logic [2:0] address, logic [7:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1'b1;
    @(negedge ref_clk);
    reg_we = 1'b0;
  endtask

  int lol_flags = 0;
  int code_steps = 0;
  bit ramping = 0;
  real worst_error = 0.0;

  always @(posedge lol) if (ramping) lol_flags++;
  always @(code) if (ramping) code_steps++;
  always @(posedge fb)
    if (ramping) begin
      #1;
      if ((model.phase_error < 0.0 ? -model.phase_error : model.phase_error) > worst_error)
        worst_error = model.phase_error < 0.0 ? -model.phase_error : model.phase_error;
    end

  initial begin
    real start;
    int waited;
    #1;
    model.temperature = COLD_C;
    repeat (4) @(posedge ref_clk);
    rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);

    // Ratio 20, then enable with band search and drift tracking
    write(3'd0, 8'd20);
    write(3'd1, 8'b0000_0111);
    waited = 0;
    while (lock !== 1'b1 && waited < 5000) begin
      @(posedge ref_clk);
      waited++;
    end
    if (lock !== 1'b1) begin
      $display("ERROR: no lock within %0d cycles of enable at %0g C", waited, COLD_C);
      $finish;
    end
    $display("locked after %0d cycles on code %0d, vcap %0.4f V", waited, code, model.vcap);
    $display("ramp_lock_cycles = %0d", waited);
    repeat (100) @(posedge ref_clk);
    write(3'd4, 8'b0000_0010);

    // A flag still standing would hide every later one from the edge count
    @(posedge ref_clk);
    if (lol !== 1'b0) begin
      $display("ERROR: lol is %b after it was cleared, before the ramp", lol);
      $finish;
    end

    // Temperature ramp, in steps of 8 cycles (0.016 C)
    ramping = 1;
    start = $realtime * 1e-12;
    while (model.temperature < HOT_C) begin
      repeat (8) @(posedge ref_clk);
      model.temperature = COLD_C + RAMP_C_PER_S * ($realtime * 1e-12 - start);
      if (model.temperature > HOT_C) model.temperature = HOT_C;
    end
    repeat (200) @(posedge ref_clk);
    ramping = 0;
    $display("ramp ends on code %0d, vcap %0.4f V, lock %b", code, model.vcap, lock);
    $display("ramp_code_steps = %0d", code_steps);
    $display("ramp_peak_error_ps = %.6g", worst_error * 1e12);
    if (lol !== 1'b0 && lol_flags == 0) $display("ERROR: lol is %b at the end of the ramp with no rising edge seen", lol);
    $display("ramp_lol_flags = %0d", lol_flags);
    $display("assertion_failures = %0d", model.assertion_failures);
    $finish;
  end

endmodule
