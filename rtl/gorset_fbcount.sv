// Free-running count of fb edges, carried into the clk domain in Gray code
`timescale 1ns/1ps

module gorset_fbcount (
  input  logic       clk,
  input  logic       reset_n,
  input  logic       fb,
  output logic [8:0] count
);

  logic [8:0] fb_binary;
  logic [8:0] fb_gray;
  logic [8:0] sync_first;
  logic [8:0] sync_second;

  // fb domain
  // Reset release is not synchronised to fb. That is harmless because only differences of the
  // count are used.
  always_ff @(posedge fb or negedge reset_n) begin
    if (!reset_n) begin
      fb_binary <= '0;
      fb_gray   <= '0;
    end else begin
      fb_binary <= fb_binary + 9'd1;
      fb_gray   <= (fb_binary + 9'd1) ^ ((fb_binary + 9'd1) >> 1);
    end
  end

  // Two-flop synchroniser; one bit moves per fb edge, so a sample is the old or the new count
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      sync_first  <= '0;
      sync_second <= '0;
    end else begin
      sync_first  <= fb_gray;
      sync_second <= sync_first;
    end
  end

  function automatic logic [8:0] gray_to_binary(input logic [8:0] gray);
    logic [8:0] binary;
    binary[8] = gray[8];
    for (int k = 7; k >= 0; k--)
      binary[k] = binary[k + 1] ^ gray[k];
    return binary;
  endfunction

  assign count = gray_to_binary(sync_second);

endmodule
