// Loop-bench wrapper of gorset_ctrl for ngspice's d_cosim, preset at time zero to track at N = 20.
//
// Build it with:
//   iverilog -g2012 -s loop_ctrl -o loop_ctrl.vvp benches/loop_ctrl.sv rtl/*.sv
// and instantiate it with one bridge bit per port bit, inputs first and vectors MSB first:
//   Actrl [d_ref d_fb d_slip d_vhigh d_vlow d_vmid_high d_vmid_low]
//   + [d_clr d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_icp4 d_icp3 d_icp2 d_icp1
//   +  d_icp0 d_cth9 d_cth8 d_cth7 d_cth6 d_cth5 d_cth4 d_cth3 d_cth2 d_cth1 d_cth0 d_p3 d_p2 d_p1 d_p0
//   +  d_s d_pen d_hold d_en d_lock d_lol] ctrl
//   .model ctrl d_cosim delay=50p simulation="ivlng" sim_args=["loop_ctrl.vvp" "+code=35" "+locked=1"]
// sim_args is the vvp command line: the compiled image first, then plusargs. +code=N sets the bank
// code (default the CODE parameter), +ratio=N the ratio (default 20), and +locked=1 loads the lock
// detector's clean count so lock is high from time zero. d_cosim's own output delay is 1 ns unless
// delay is given. Its outputs sit at 0 in the operating point and take the preset values at the first
// time step plus that delay, so en, pen and the codes are low during the .op.
`timescale 1ps/1ps

module loop_ctrl #(
  parameter int CODE = 128,
  parameter int RATIO = 20
) (
  input  logic       clk,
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

  logic [7:0] reg_rdata;
  logic       clk_known;
  logic       fb_known;
  logic       slip_known;
  logic [3:0] flags_known;

  // Inputs hold their last known level
  // adc_bridge gives an unknown level while an input crosses between in_low and in_high, and
  // 1 to x to 0 would clock the falling-edge flops twice.
  always @(clk) if (clk === 1'b0 || clk === 1'b1) clk_known = clk;
  always @(fb) if (fb === 1'b0 || fb === 1'b1) fb_known = fb;
  always @(slip) if (slip === 1'b0 || slip === 1'b1) slip_known = slip;
  always @(vc_high or vc_low or vc_mid_high or vc_mid_low) begin
    if (vc_high === 1'b0 || vc_high === 1'b1) flags_known[3] = vc_high;
    if (vc_low === 1'b0 || vc_low === 1'b1) flags_known[2] = vc_low;
    if (vc_mid_high === 1'b0 || vc_mid_high === 1'b1) flags_known[1] = vc_mid_high;
    if (vc_mid_low === 1'b0 || vc_mid_low === 1'b1) flags_known[0] = vc_mid_low;
  end

  gorset_ctrl u_ctrl (
    .clk         (clk_known),
    .rst_n       (1'b1),
    .reg_addr    (3'd0),
    .reg_wdata   (8'd0),
    .reg_we      (1'b0),
    .reg_rdata   (reg_rdata),
    .fb          (fb_known),
    .slip        (slip_known),
    .vc_high     (flags_known[3]),
    .vc_low      (flags_known[2]),
    .vc_mid_high (flags_known[1]),
    .vc_mid_low  (flags_known[0]),
    .clr         (clr),
    .code        (code),
    .icp         (icp),
    .cth         (cth),
    .p           (p),
    .s           (s),
    .pen         (pen),
    .hold        (hold),
    .en          (en),
    .lock        (lock),
    .lol         (lol)
  );

  // Preset: tracking with drift on, no mask, reset already released
  // The values are deposited before the first clock edge and the flops keep them from there. rst_n
  // is tied high, so no reset edge ever overwrites them.
  initial begin
    int preset_code;
    int preset_ratio;
    int locked;

    if (!$value$plusargs("code=%d", preset_code))
      preset_code = CODE;
    if (!$value$plusargs("ratio=%d", preset_ratio))
      preset_ratio = RATIO;
    if (!$value$plusargs("locked=%d", locked))
      locked = 0;
    if (preset_code < 0 || preset_code > 255 || preset_ratio < 10 || preset_ratio > 20)
      $fatal(1, "loop_ctrl: preset code %0d or ratio %0d out of range", preset_code, preset_ratio);

    clk_known = 1'b0;
    fb_known = 1'b0;
    slip_known = 1'b0;
    flags_known = 4'b0000;

    u_ctrl.reset_sync = 2'b11;
    u_ctrl.enable = 1'b1;
    u_ctrl.drift_enable = 1'b1;
    u_ctrl.override = 1'b0;
    u_ctrl.bad_ratio = 1'b0;
    u_ctrl.search_request = 1'b0;

    u_ctrl.u_seq.state = u_ctrl.u_seq.TRACK;
    u_ctrl.u_seq.n = preset_ratio[4:0];
    u_ctrl.u_seq.code = preset_code[7:0];
    u_ctrl.u_seq.wait_count = '0;
    u_ctrl.u_seq.trial = '0;
    u_ctrl.u_seq.result = preset_code[7:0];
    u_ctrl.u_seq.count_start = '0;
    u_ctrl.u_seq.best_code = preset_code[7:0];
    u_ctrl.u_seq.best_error = '0;
    u_ctrl.u_seq.mask_count = '0;
    u_ctrl.u_seq.pen = 1'b1;
    u_ctrl.u_seq.hold = 1'b0;
    u_ctrl.u_seq.cal_done = 1'b1;
    u_ctrl.u_seq.cal_fail = 1'b0;
    u_ctrl.u_seq.code_limit = 1'b0;
    u_ctrl.u_seq.first_lock_seen = 1'b1;

    u_ctrl.u_ratio.p = preset_ratio[4:1];
    u_ctrl.u_ratio.s = preset_ratio[0];
    u_ctrl.u_ratio.icp = preset_ratio[4:0];
    u_ctrl.u_ratio.cth = u_ctrl.u_ratio.thermometer(preset_ratio[4:0]);

    u_ctrl.u_lockdet.slip_sample = 1'b0;
    u_ctrl.u_lockdet.clr_launch = 1'b0;
    u_ctrl.u_lockdet.clr_return = 1'b0;
    u_ctrl.u_lockdet.slip_run = '0;
    u_ctrl.u_lockdet.clean_run = locked != 0 ? 6'd32 : 6'd0;
    u_ctrl.u_lockdet.lock = locked != 0;
    u_ctrl.u_lockdet.lol = 1'b0;

    u_ctrl.u_drift.high_run = '0;
    u_ctrl.u_drift.low_run = '0;
    u_ctrl.u_drift.hold_off = '0;
    u_ctrl.u_drift.step_down = 1'b0;
    u_ctrl.u_drift.step_up = 1'b0;

    u_ctrl.u_fbcount.fb_binary = '0;
    u_ctrl.u_fbcount.fb_gray = '0;
    u_ctrl.u_fbcount.sync_first = '0;
    u_ctrl.u_fbcount.sync_second = '0;
  end

endmodule
