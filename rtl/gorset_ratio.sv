// Divider and slice codes, retimed to the falling edge of ref
`timescale 1ns/1ps

module gorset_ratio (
  input  logic       clk,
  input  logic       reset_n,
  input  logic [4:0] n,
  output logic [3:0] p,
  output logic       s,
  output logic [4:0] icp,
  output logic [9:0] cth
);

  // C1 thermometer: units 0 .. N-11 on
  function automatic logic [9:0] thermometer(input logic [4:0] ratio);
    logic [9:0] units;
    for (int k = 0; k < 10; k++)
      units[k] = (k + 10) < ratio;
    return units;
  endfunction

  // The counters load P and S at terminal count, which falls near ref's rising edge, so the
  // new values are launched half a cycle away from it.
  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) begin
      p   <= 4'd5;
      s   <= 1'b0;
      icp <= 5'd10;
      cth <= '0;
    end else begin
      p   <= n[4:1];
      s   <= n[0];
      icp <= n;
      cth <= thermometer(n);
    end
  end

endmodule
