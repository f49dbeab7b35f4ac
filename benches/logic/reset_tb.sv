// Reset test: every output of gorset_ctrl must be known after reset
`timescale 1ns/1ps

module reset_tb;

  logic       clk = 1'b0;
  logic       rst_n;
  logic [2:0] reg_addr = 3'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_we = 1'b0;
  logic       fb = 1'b0;
  logic       slip = 1'b0;
  logic       vc_high = 1'b0;
  logic       vc_low = 1'b0;
  logic       vc_mid_high = 1'b0;
  logic       vc_mid_low = 1'b0;

  logic [7:0] reg_rdata;
  logic       clr;
  logic [7:0] code;
  logic [4:0] icp;
  logic [9:0] cth;
  logic [3:0] p;
  logic       s;
  logic       pen;
  logic       hold;
  logic       en;
  logic       lock;
  logic       lol;

  int unknown_bits = 0;
  int checks = 0;

  gorset_ctrl dut (.*);

  // 50 MHz reference and an unrelated fb
  always #10 clk = ~clk;
  always #9.3 fb = ~fb;

  task automatic check(input string name, input logic [9:0] value, input int width);
    for (int k = 0; k < width; k++) begin
      checks++;
      if (value[k] !== 1'b0 && value[k] !== 1'b1) begin
        unknown_bits++;
        $display("unknown: %s[%0d] = %b at %0t", name, k, value[k], $time);
      end
    end
  endtask

  task automatic check_outputs;
    check("clr", clr, 1);
    check("code", code, 8);
    check("icp", icp, 5);
    check("cth", cth, 10);
    check("p", p, 4);
    check("s", s, 1);
    check("pen", pen, 1);
    check("hold", hold, 1);
    check("en", en, 1);
    check("lock", lock, 1);
    check("lol", lol, 1);
    for (int address = 0; address < 8; address++) begin
      reg_addr = address[2:0];
      #0.1;
      check($sformatf("reg_rdata@%0d", address), reg_rdata, 8);
    end
  endtask

  initial begin
    // Reset asserted from power-up before the first clock edge, checked while held
    #1 rst_n = 1'b0;
    #1;
    check_outputs();
    repeat (3) @(posedge clk);
    #1;
    check_outputs();

    // Released between clock edges, checked after release
    #3 rst_n = 1'b1;
    repeat (4) @(posedge clk);
    #1;
    check_outputs();
    @(negedge clk);
    #1;
    check_outputs();

    // Reset again in the middle of a search, between clock edges
    @(negedge clk);
    reg_addr = 3'd0;
    reg_wdata = 8'd17;
    reg_we = 1'b1;
    @(negedge clk);
    reg_addr = 3'd1;
    reg_wdata = 8'h05;
    @(negedge clk);
    reg_we = 1'b0;
    repeat (300) @(posedge clk);
    #4 rst_n = 1'b0;
    #1;
    check_outputs();
    #30 rst_n = 1'b1;
    repeat (4) @(posedge clk);
    #1;
    check_outputs();

    $display("reset_checks = %0d", checks);
    $display("reset_unknown_outputs = %0d", unknown_bits);
    if (unknown_bits != 0)
      $fatal(1, "outputs unknown after reset");
    $finish;
  end

endmodule
