// Gorset control logic. It holds the register block, the ratio-change sequencer with its band
// search, the lock detector and drift tracking, all clocked by the reference. fb is counted in its
// own domain and reaches the search through a Gray-code synchroniser.
`timescale 1ns/1ps

module gorset_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  input  logic       fb,
  input  logic       slip,
  input  logic       vc_high,
  input  logic       vc_low,
  input  logic       vc_mid_high,
  input  logic       vc_mid_low,
  output logic       clr,
  output logic [7:0] code,
  output logic [4:0] icp,
  output logic [9:0] cth,
  output logic [3:0] p,
  output logic       s,
  output logic       pen,
  output logic       hold,
  output logic       en,
  output logic       lock,
  output logic       lol
);

  localparam logic [2:0] ADDR_RATIO  = 3'd0;
  localparam logic [2:0] ADDR_CTRL   = 3'd1;
  localparam logic [2:0] ADDR_CODE   = 3'd2;
  localparam logic [2:0] ADDR_ICP    = 3'd3;
  localparam logic [2:0] ADDR_STATUS = 3'd4;

  localparam int N_MIN = 10;
  localparam int N_MAX = 20;

  logic [1:0] reset_sync;
  logic       reset_n;

  logic       enable;
  logic       drift_enable;
  logic       override;
  logic       bad_ratio;

  logic       write_ratio;
  logic       write_ctrl;
  logic       write_code;
  logic       write_status;
  logic       ratio_valid;
  logic       start_search;
  logic       search_request;

  logic [4:0] n;
  logic [8:0] fb_count;
  logic       search_start;
  logic       tracking;
  logic       masked;
  logic       first_lock_seen;
  logic       cal_done;
  logic       cal_fail;
  logic       code_limit;
  logic       step_down;
  logic       step_up;

  // Reset: asynchronous assert, synchronous release
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // Register writes
  assign write_ratio  = reg_we && reg_addr == ADDR_RATIO;
  assign write_ctrl   = reg_we && reg_addr == ADDR_CTRL;
  assign write_code   = reg_we && reg_addr == ADDR_CODE;
  assign write_status = reg_we && reg_addr == ADDR_STATUS;
  assign ratio_valid  = reg_wdata >= N_MIN && reg_wdata <= N_MAX;

  // A search starts on the start bit, or when the logic is first enabled. The request is passed
  // on a cycle later, once enable is set.
  assign start_search = write_ctrl && reg_wdata[0] && (reg_wdata[1] || !enable);

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      enable       <= 1'b0;
      drift_enable <= 1'b0;
      override     <= 1'b0;
      bad_ratio    <= 1'b0;
      search_request <= 1'b0;
    end else begin
      search_request <= start_search;

      if (write_ctrl) begin
        enable       <= reg_wdata[0];
        drift_enable <= reg_wdata[2];
        override     <= reg_wdata[3];
      end

      if (write_ratio)
        bad_ratio <= !ratio_valid;
      else if (write_status && reg_wdata[4])
        bad_ratio <= 1'b0;
    end
  end

  // Register reads
  always_comb begin
    case (reg_addr)
      ADDR_RATIO:  reg_rdata = {3'b000, n};
      ADDR_CTRL:   reg_rdata = {4'b0000, override, drift_enable, 1'b0, enable};
      ADDR_CODE:   reg_rdata = code;
      ADDR_ICP:    reg_rdata = {3'b000, icp};
      ADDR_STATUS: reg_rdata = {code_limit, vc_low, vc_high, bad_ratio, cal_fail, cal_done, lol, lock};
      default:     reg_rdata = 8'h00;
    endcase
  end

  // Blocks
  gorset_fbcount u_fbcount (
    .clk     (clk),
    .reset_n (reset_n),
    .fb      (fb),
    .count   (fb_count)
  );

  gorset_seq u_seq (
    .clk             (clk),
    .reset_n         (reset_n),
    .enable          (enable),
    .override        (override),
    .start_search    (search_request),
    .ratio_write     (write_ratio && ratio_valid),
    .ratio_value     (reg_wdata[4:0]),
    .code_write      (write_code),
    .code_value      (reg_wdata),
    .fb_count        (fb_count),
    .lock            (lock),
    .vc_mid_high     (vc_mid_high),
    .vc_mid_low      (vc_mid_low),
    .step_down       (step_down),
    .step_up         (step_up),
    .n               (n),
    .code            (code),
    .pen             (pen),
    .hold            (hold),
    .search_start    (search_start),
    .tracking        (tracking),
    .masked          (masked),
    .first_lock_seen (first_lock_seen),
    .cal_done        (cal_done),
    .cal_fail        (cal_fail),
    .code_limit      (code_limit)
  );

  gorset_ratio u_ratio (
    .clk     (clk),
    .reset_n (reset_n),
    .n       (n),
    .p       (p),
    .s       (s),
    .icp     (icp),
    .cth     (cth)
  );

  gorset_lockdet u_lockdet (
    .clk       (clk),
    .reset_n   (reset_n),
    .slip      (slip),
    .active    (tracking && !masked),
    .drop      (search_start || !enable),
    .lol_clear (write_status && reg_wdata[1]),
    .clr       (clr),
    .lock      (lock),
    .lol       (lol)
  );

  gorset_drift u_drift (
    .clk       (clk),
    .reset_n   (reset_n),
    .active    (tracking && !masked && first_lock_seen && drift_enable && !override),
    .vc_high   (vc_high),
    .vc_low    (vc_low),
    .step_down (step_down),
    .step_up   (step_up)
  );

  assign en = enable;

endmodule
