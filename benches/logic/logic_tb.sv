// Self-checking testbench of gorset_ctrl, closed around the real-number model gorset_model
`timescale 1ns/1ps

module logic_tb;

  localparam real REF_HZ = 50e6;

  // Register map
  localparam logic [2:0] RATIO = 3'd0;
  localparam logic [2:0] CTRL = 3'd1;
  localparam logic [2:0] CODE = 3'd2;
  localparam logic [2:0] ICP = 3'd3;
  localparam logic [2:0] STATUS = 3'd4;

  localparam logic [7:0] ENABLE = 8'h01;
  localparam logic [7:0] START = 8'h02;
  localparam logic [7:0] DRIFT = 8'h04;
  localparam logic [7:0] OVERRIDE = 8'h08;

  // Search timing
  localparam int HOLD_CYCLES = 200;
  localparam int TRIAL_CYCLES = 80;
  localparam int SEARCH_CYCLES = HOLD_CYCLES + 9 * TRIAL_CYCLES;
  localparam int MASK_CYCLES = 128;

  logic       clk = 1'b0;
  logic       rst_n;
  logic [2:0] reg_addr = 3'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_we = 1'b0;
  logic [7:0] reg_rdata;
  logic       fb;
  logic       slip;
  logic       vc_high;
  logic       vc_low;
  logic       vc_mid_high;
  logic       vc_mid_low;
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

  gorset_ctrl dut (.*);

  gorset_model model (
    .ref_clk     (clk),
    .code        (code),
    .icp         (icp),
    .cth         (cth),
    .p           (p),
    .s           (s),
    .pen         (pen),
    .hold        (hold),
    .en          (en),
    .clr         (clr),
    .fb          (fb),
    .slip        (slip),
    .vc_high     (vc_high),
    .vc_low      (vc_low),
    .vc_mid_high (vc_mid_high),
    .vc_mid_low  (vc_mid_low)
  );

  always #10 clk = ~clk;

  // Results
  int    checks = 0;
  int    failures = 0;
  string case_name = "start";
  int    cases_expected = 0;
  int    cases_finished = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s: %s (t = %0.3f us)", case_name, what, $realtime / 1000.0);
    end
  endtask

  function automatic string hex(input logic [7:0] value);
    return $sformatf("0x%02h", value);
  endfunction

  // Bench state seen by the monitors
  int cycle = 0;
  int last_ratio_write = -1000;
  int last_write = -1000;
  int pen_rise = -1000;
  bit override_on = 1'b0;
  bit drift_on = 1'b0;
  bit monitors_on = 1'b0;

  always @(posedge clk) cycle++;

  always @(posedge pen) pen_rise = cycle;

  // Release of hold, on the clk cycle that caused it
  int hold_fall = -1000;

  always @(negedge hold) hold_fall = cycle;

  // Wait to the falling edge after a given rising edge of clk
  task automatic to_cycle(input int target);
    do
      @(negedge clk);
    while (cycle < target);
  endtask

  // Register access, driven on the falling edge
  // The cycle counter moves on the rising edge, so the bench reads it on the falling edge after.
  task automatic write_reg(input logic [2:0] address, input logic [7:0] data);
    @(negedge clk);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1'b1;
    @(negedge clk);
    last_write = cycle;
    if (address == RATIO && data >= 10 && data <= 20)
      last_ratio_write = cycle;
    if (address == CTRL) begin
      override_on = data[3];
      drift_on = data[2];
    end
    reg_we = 1'b0;
    reg_addr = STATUS;
  endtask

  task automatic read_reg(input logic [2:0] address, output logic [7:0] data);
    @(negedge clk);
    reg_addr = address;
    #1;
    data = reg_rdata;
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  // Wait for a condition a limited number of cycles; false on time-out
  task automatic wait_lock(input int limit, output bit seen);
    seen = 1'b0;
    for (int k = 0; k < limit && !seen; k++) begin
      @(negedge clk);
      seen = lock === 1'b1;
    end
  endtask

  function automatic real target_hz(input int ratio);
    return ratio * REF_HZ;
  endfunction

  function automatic real frequency_error(input int ratio);
    return model.freq / target_hz(ratio) - 1.0;
  endfunction

  function automatic real abs_real(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // Ratio outputs change only on the falling edge
  int ratio_changes = 0;

  always @(p or s or icp or cth) begin
    if (monitors_on) begin
      ratio_changes++;
      if (clk !== 1'b0) begin
        failures++;
        $display("FAIL %s: P, S, icp or cth changed while clk is high (t = %0.3f us)", case_name,
                 $realtime / 1000.0);
      end
    end
  end

  // Loop open and lock low while the filter is held
  always @(negedge clk) begin
    if (monitors_on && hold === 1'b1 && (pen !== 1'b0 || lock !== 1'b0)) begin
      failures++;
      $display("FAIL %s: pen %b, lock %b while hold is high (t = %0.3f us)", case_name, pen, lock,
               $realtime / 1000.0);
    end
  end

  // Lock rules from the slip samples
  // The bench judges only where it is sure of the mask: more than 140 cycles after pen rose and
  // after the last ratio write counts as active, less than 120 as masked. The cycles between are
  // not judged, so the checks never depend on the exact cycle the mask ends.
  int  slip_run = 0;
  int  active_slip_run = 0;
  int  clean_run = 0;
  int  active_clean_run = 0;
  bit  lock_before = 1'b0;
  bit  lol_before = 1'b0;
  int  lol_rises = 0;
  int  lock_losses = 0;
  int  rule_samples = 0;
  bit  saw_late_slip = 1'b0;
  bit  saw_early_slip = 1'b0;

  function automatic bit surely_active();
    return en === 1'b1 && pen === 1'b1 && hold === 1'b0
           && cycle - pen_rise > 140 && cycle - last_ratio_write > 140;
  endfunction

  function automatic bit surely_masked();
    return en !== 1'b1 || pen !== 1'b1 || hold !== 1'b0
           || cycle - pen_rise < 120 || cycle - last_ratio_write < 120;
  endfunction

  task automatic rule_failure(input string what);
    failures++;
    $display("FAIL %s: lock detector: %s (slip run %0d, clean run %0d, t = %0.3f us)", case_name, what,
             slip_run, clean_run, $realtime / 1000.0);
  endtask

  always @(negedge clk) begin
    if (monitors_on) begin
      rule_samples++;

      // Judge the outputs against the samples taken so far
      if (lol === 1'b1 && !lol_before) begin
        lol_rises++;
        if (surely_masked())
          rule_failure("lol set inside the mask");
        else if (slip_run < 4)
          rule_failure("lol set after fewer than four slips in a row");
        else if (active_slip_run > 4)
          rule_failure("lol set after more than four slips in a row");
      end
      if (lol !== 1'b1 && active_slip_run == 4 && surely_active())
        rule_failure("four slips in a row did not set lol");
      if (lock === 1'b1 && !lock_before && clean_run < 32)
        rule_failure("lock rose after fewer than 32 clean cycles");
      if (lock !== 1'b1 && active_clean_run >= 32 && surely_active())
        rule_failure("lock low after 32 clean cycles");
      if (lock !== 1'b1 && lock_before) begin
        lock_losses++;
        if (hold !== 1'b1 && en === 1'b1 && slip_run < 4)
          rule_failure("lock dropped without four slips or a search");
      end
      lock_before = lock === 1'b1;
      lol_before = lol === 1'b1;

      // Take this cycle's sample, as the logic does
      if (slip === 1'b1) begin
        slip_run++;
        clean_run = 0;
        active_clean_run = 0;
        if (surely_active())
          active_slip_run++;
        else
          active_slip_run = 0;
        if (model.up)
          saw_late_slip = 1'b1;
        if (model.dn)
          saw_early_slip = 1'b1;
      end else begin
        slip_run = 0;
        active_slip_run = 0;
        clean_run++;
        if (surely_active())
          active_clean_run++;
        else
          active_clean_run = 0;
      end
    end
  end

  // Lol is cleared by the bench only through this task, so the monitor follows it
  task automatic clear_lol();
    write_reg(STATUS, 8'h02);
    lol_before = 1'b0;
  endtask

  // Drift tracking rules: a step follows eight samples of one flag and comes 72 cycles after the last
  logic [9:0] high_history = '0;
  logic [9:0] low_history = '0;
  int         last_drift_step = -1000;
  int         drift_steps_down = 0;
  int         drift_steps_up = 0;
  logic [7:0] code_before = 8'd128;

  always @(posedge clk) begin
    high_history <= {high_history[8:0], vc_high === 1'b1};
    low_history <= {low_history[8:0], vc_low === 1'b1};
  end

  function automatic bit eight_in_row(input logic [9:0] history);
    int run = 0;
    for (int k = 0; k < 10; k++) begin
      run = history[k] ? run + 1 : 0;
      if (run >= 8) return 1'b1;
    end
    return 1'b0;
  endfunction

  always @(negedge clk) begin
    // The search leaves its best trial on the cycle that closes the loop, which is not a drift step
    if (monitors_on && code !== code_before && pen === 1'b1 && hold === 1'b0 && !override_on
        && cycle != hold_fall) begin
      if (code == code_before - 8'd1) begin
        drift_steps_down++;
        if (!eight_in_row(high_history))
          rule_failure("code stepped down without eight vc_high samples");
      end else if (code == code_before + 8'd1) begin
        drift_steps_up++;
        if (!eight_in_row(low_history))
          rule_failure("code stepped up without eight vc_low samples");
      end else begin
        rule_failure($sformatf("code jumped from %0d to %0d while tracking", code_before, code));
      end
      if (!drift_on)
        rule_failure("code stepped with drift tracking off");
      if (surely_masked())
        rule_failure("code stepped inside the mask");
      if (cycle - last_drift_step < 72)
        rule_failure("code stepped again within 72 cycles");
      last_drift_step = cycle;
    end
    code_before = code;
  end

  // Band search, followed from the cycle hold rises
  // The bench counts fb edges over each trial's window itself and predicts every decision. The
  // logic counts through a synchroniser, so a count within one edge of the target may go either way.
  int  search_codes [0:8];
  int  search_counts [0:8];
  bit  search_followed;

  task automatic follow_search(input string label, input int start);
    int edges;
    int best_error;
    int error;
    bit ambiguous;
    logic [7:0] expected;

    // Cycle 0 is the rising edge of clk that started the search
    search_followed = 1'b0;
    to_cycle(start);
    if (hold !== 1'b1 || pen !== 1'b0) begin
      check(1'b0, $sformatf("%s: no search started on cycle %0d", label, start));
      return;
    end

    // Hold wait, then eight trials and the check of the result
    to_cycle(start + HOLD_CYCLES - 1);
    check(hold === 1'b1 && pen === 1'b0, {label, ": filter held and pump off for the hold wait"});
    check(code == 8'd128, {label, ": search starts from the middle code"});
    for (int trial = 0; trial <= 8; trial++) begin
      to_cycle(start + HOLD_CYCLES + TRIAL_CYCLES * trial + 16);
      search_codes[trial] = code;
      edges = 0;
      fork
        begin : count_edges
          forever begin
            @(posedge fb);
            edges++;
          end
        end
      join_none
      to_cycle(start + HOLD_CYCLES + TRIAL_CYCLES * (trial + 1) - 1);
      check(code == search_codes[trial], $sformatf("%s: trial %0d code held over its count", label, trial));
      to_cycle(start + HOLD_CYCLES + TRIAL_CYCLES * (trial + 1));
      disable count_edges;
      search_counts[trial] = edges;

      // Predict the next trial from the bench's own count
      if (trial < 8) begin
        ambiguous = edges >= 63 && edges <= 65;
        expected = edges > 64 ? search_codes[trial] : search_codes[trial] & ~(8'h80 >> trial);
        if (trial < 7)
          expected = expected | (8'h40 >> trial);
        check(code == expected || (ambiguous && (code ^ expected) == (8'h80 >> trial)),
              $sformatf("%s: trial %0d at code %0d counted %0d, next code %0d, expected %0d", label,
                        trial, search_codes[trial], edges, code, expected));
      end
    end

    // Result: the checked code if within three edges, else the best trial
    check(hold === 1'b0 && pen === 1'b1 && hold_fall - start == SEARCH_CYCLES,
          $sformatf("%s: loop closed after %0d cycles, expected %0d", label, hold_fall - start, SEARCH_CYCLES));
    check(dut.cal_done === 1'b1, {label, ": cal_done set"});
    error = search_counts[8] > 64 ? search_counts[8] - 64 : 64 - search_counts[8];
    if (error <= 2) begin
      check(dut.cal_fail === 1'b0, $sformatf("%s: cal_fail clear with the result %0d edges off", label, error));
      check(code == search_codes[8], {label, ": code left at the result"});
    end else if (error >= 5) begin
      check(dut.cal_fail === 1'b1, $sformatf("%s: cal_fail set with the result %0d edges off", label, error));
      best_error = 1000;
      for (int trial = 0; trial <= 8; trial++) begin
        error = search_counts[trial] > 64 ? search_counts[trial] - 64 : 64 - search_counts[trial];
        if (error < best_error) best_error = error;
      end
      error = 1000;
      for (int trial = 0; trial <= 8; trial++)
        if (search_codes[trial] == code)
          error = search_counts[trial] > 64 ? search_counts[trial] - 64 : 64 - search_counts[trial];
      check(error <= best_error + 1, $sformatf("%s: code %0d left at a trial %0d edges off, best %0d", label,
                                               code, error, best_error));
    end
    search_followed = 1'b1;
  endtask

  // Lock and frequency after a search or a kept step
  task automatic expect_lock(input string label, input int ratio, input int limit);
    bit seen;
    wait_lock(limit, seen);
    check(seen, $sformatf("%s: lock within %0d cycles", label, limit));
    cycles(100);
    check(lock === 1'b1, {label, ": lock held"});
    check(abs_real(frequency_error(ratio)) < 1e-3,
          $sformatf("%s: output at %0.4f GHz, expected %0.3f GHz", label, model.freq / 1e9,
                    target_hz(ratio) / 1e9));
  endtask

  task automatic expect_ratio_outputs(input string label, input int ratio);
    logic [7:0] data;
    logic [9:0] units;
    for (int k = 0; k < 10; k++)
      units[k] = k < ratio - 10;
    check(icp == ratio && p == ratio / 2 && s == ratio % 2 && cth == units,
          $sformatf("%s: icp %0d, P %0d, S %0d, cth %b for N = %0d", label, icp, p, s, cth, ratio));
    read_reg(RATIO, data);
    check(data == ratio, $sformatf("%s: RATIO reads %0d", label, data));
    read_reg(ICP, data);
    check(data == ratio, $sformatf("%s: ICP reads %0d", label, data));
  endtask

  // Start from reset with the logic disabled
  task automatic restart_logic();
    monitors_on = 1'b0;
    @(negedge clk);
    rst_n = 1'b0;
    cycles(4);
    @(negedge clk);
    rst_n = 1'b1;
    cycles(4);
    override_on = 1'b0;
    drift_on = 1'b0;
    lock_before = 1'b0;
    lol_before = 1'b0;
    slip_run = 0;
    active_slip_run = 0;
    clean_run = 0;
    active_clean_run = 0;
    code_before = code;
    monitors_on = 1'b1;
  endtask

  task automatic cold_start(input int ratio, input bit drift);
    string label;
    label = $sformatf("cold start at N = %0d", ratio);
    restart_logic();
    write_reg(RATIO, ratio[7:0]);
    check(hold === 1'b0 && pen === 1'b0, {label, ": a ratio write with the logic disabled starts nothing"});
    write_reg(CTRL, drift ? ENABLE | DRIFT : ENABLE);
    follow_search(label, last_write + 1);
    expect_ratio_outputs(label, ratio);
    expect_lock(label, ratio, MASK_CYCLES + 600);
    check(lol === 1'b0, {label, ": no lol"});
    check(vc_high === 1'b0 && vc_low === 1'b0, $sformatf("%s: vcap %0.3f V inside the window", label, model.vcap));
    $display("  %s: code %0d, vcap %0.3f V", label, code, model.vcap);
  endtask

  task automatic begin_case(input string name);
    case_name = name;
    $display("case: %s", name);
  endtask

  task automatic end_case();
    cases_finished++;
  endtask

  // Move vcap to one side of the window with the code override, then hand the code back
  task automatic park(input bit upper, output bit parked);
    logic [7:0] trial_code;
    bit         settled;
    parked = 1'b0;
    write_reg(CTRL, ENABLE | OVERRIDE);
    trial_code = code;
    for (int step = 0; step < 12 && !parked; step++) begin
      cycles(150);
      settled = upper ? vc_mid_high === 1'b1 : vc_mid_low === 1'b1;
      if (settled && vc_high !== 1'b1 && vc_low !== 1'b1 && lock === 1'b1) begin
        parked = 1'b1;
      end else begin
        // A higher code runs slower, so vc rises
        trial_code = upper ? trial_code + 8'd1 : trial_code - 8'd1;
        write_reg(CODE, trial_code);
      end
    end
    write_reg(CTRL, ENABLE);
    cycles(MASK_CYCLES + 20);
    check(parked && lock === 1'b1, $sformatf("vcap parked in the %s half of the window (vcap %0.3f V)",
                                             upper ? "upper" : "lower", model.vcap));
  endtask

  // One-step write: kept from the side the step moves away from, else a search
  task automatic one_step(input int from_ratio, input int to_ratio, input bit from_upper);
    string      label;
    bit         parked;
    bit         keep;
    logic [7:0] code_at_write;
    label = $sformatf("N = %0d to %0d from the %s half", from_ratio, to_ratio, from_upper ? "upper" : "lower");
    park(from_upper, parked);
    keep = to_ratio > from_ratio ? !from_upper : from_upper;
    code_at_write = code;
    $display("  %s: vcap %0.3f V at the write, %s expected", label, model.vcap, keep ? "kept code" : "search");
    write_reg(RATIO, to_ratio[7:0]);
    if (keep) begin
      cycles(4);
      check(hold === 1'b0 && pen === 1'b1 && code == code_at_write, {label, ": code kept, no search"});
      cycles(300);
      check(abs_real(frequency_error(to_ratio)) < 1e-3,
            $sformatf("%s: settled to %0.4f GHz", label, model.freq / 1e9));
      expect_ratio_outputs(label, to_ratio);
      cycles(MASK_CYCLES + 100);
      check(lock === 1'b1 && lol === 1'b0, {label, ": lock held and no lol after the mask"});
    end else begin
      check(hold === 1'b1 && pen === 1'b0, {label, ": search started"});
      follow_search(label, last_write);
      expect_ratio_outputs(label, to_ratio);
      expect_lock(label, to_ratio, MASK_CYCLES + 600);
      check(lol === 1'b0, {label, ": no lol"});
    end
  endtask

  // Phase kicks on the oscillator, one a cycle, until the loop slips
  task automatic lose_lock(input string label, input real kick);
    logic [7:0] status;
    bit         seen;
    check(lock === 1'b1 && lol === 1'b0, {label, ": locked before the kicks"});
    for (int k = 0; k < 12; k++) begin
      @(posedge clk);
      model.inject_osc(kick);
    end
    cycles(20);
    $display("  %s: lol has risen %0d times in this case", label, lol_rises);
    check(lol === 1'b1, {label, ": lol set"});
    read_reg(STATUS, status);
    check(status[1] === 1'b1, {label, ": STATUS shows lol"});
    wait_lock(400, seen);
    check(seen, {label, ": lock returns once the kicks end"});
    cycles(50);
    check(lol === 1'b1, {label, ": lol stays set after lock returns"});
    clear_lol();
    cycles(2);
    check(lol === 1'b0, {label, ": lol cleared by writing 1"});
    read_reg(STATUS, status);
    check(status[1:0] == 2'b01, {label, ": STATUS shows lock without lol"});
  endtask

  // The oscillator jumps to a share of its frequency after a sample. From the first sample that sees slip, lol must
  // be set within four samples, so slip must be seen in every one of them although PFD pulses now span the sample
  // and the clear. The first sample may come before the phase error has grown past the window.
  task automatic lose_frequency(input string label, input real share);
    bit seen;
    int first;
    check(lock === 1'b1 && lol === 1'b0, {label, ": locked before the frequency error"});
    @(negedge clk);
    model.set_detune(share);
    first = 0;
    for (int k = 1; k <= 2 && first == 0; k++) begin
      @(negedge clk);
      if (slip === 1'b1) first = k;
    end
    check(first != 0, {label, ": slip seen in one of the first two samples"});
    repeat (3) @(negedge clk);
    @(posedge clk);
    #1;
    check(lol === 1'b1, $sformatf("%s: lol set within four samples of the first slip (sample %0d, %0.2f of the target)",
                                  label, first, frequency_error(20) + 1.0));
    model.set_detune(1.0);
    wait_lock(400, seen);
    check(seen, {label, ": lock returns at the right frequency"});
    clear_lol();
    cycles(2);
    check(lol === 1'b0, {label, ": lol cleared by writing 1"});
  endtask

  // Main suite, on a bank that covers 0.5 to 1.0 GHz
  task automatic main_suite();
    logic [7:0] regs_first [0:7];
    logic [7:0] status;
    logic [7:0] data;
    int         ratio_before;
    bit         seen;
    real        step_c;
    int         down_before;
    int         up_before;
    int         ratio_14_write;

    cases_expected = 10;

    for (int ratio = 10; ratio <= 20; ratio += 5) begin
      begin_case($sformatf("cold start N=%0d", ratio));
      cold_start(ratio, 1'b1);
      check(search_followed, "search followed to its end");
      end_case();
    end

    // Bad writes from lock at N = 20
    begin_case("bad writes");
    for (int address = 0; address < 8; address++) begin
      read_reg(address[2:0], data);
      regs_first[address] = data;
    end
    ratio_before = regs_first[RATIO];
    for (int k = 0; k < 5; k++) begin
      data = k == 0 ? 8'd9 : k == 1 ? 8'd21 : k == 2 ? 8'd0 : k == 3 ? 8'd42 : 8'd255;
      write_reg(RATIO, data);
      cycles(2);
      read_reg(STATUS, status);
      check(status[4] === 1'b1, $sformatf("RATIO = %0d flagged in STATUS", data));
      read_reg(RATIO, data);
      check(data == ratio_before && hold === 1'b0 && icp == ratio_before,
            $sformatf("RATIO = %0d refused, N stays %0d", data, ratio_before));
    end
    write_reg(ICP, 8'd3);
    write_reg(CODE, 8'd7);
    write_reg(3'd5, 8'hff);
    write_reg(3'd6, 8'hff);
    write_reg(3'd7, 8'hff);
    cycles(2);
    for (int address = 0; address < 4; address++) begin
      read_reg(address[2:0], data);
      check(data == regs_first[address],
            $sformatf("register %0d unchanged by writes it refuses (%s, was %s)", address, hex(data),
                      hex(regs_first[address])));
    end
    for (int address = 5; address < 8; address++) begin
      read_reg(address[2:0], data);
      check(data == 8'h00, $sformatf("address %0d reads zero", address));
    end
    check(hold === 1'b0 && lock === 1'b1, "no search started by a refused write");
    write_reg(STATUS, 8'h10);
    read_reg(STATUS, status);
    check(status[4] === 1'b0 && status[0] === 1'b1, "bad_ratio cleared by writing 1");
    write_reg(RATIO, 8'd13);
    write_reg(RATIO, 8'd30);
    read_reg(STATUS, status);
    check(status[4] === 1'b1, "bad_ratio set again");
    write_reg(RATIO, 8'd14);
    ratio_14_write = last_write;
    read_reg(STATUS, status);
    check(status[4] === 1'b0, "bad_ratio cleared by a good ratio");
    read_reg(CTRL, data);
    check(data == (ENABLE | DRIFT), $sformatf("CTRL reads %s with the start bit self-clearing", hex(data)));
    follow_search("search after the last good ratio", ratio_14_write);
    expect_lock("N = 14", 14, MASK_CYCLES + 600);
    end_case();

    // One-step writes from both halves of the window
    begin_case("one-step writes");
    one_step(14, 15, 1'b0);
    one_step(15, 16, 1'b1);
    one_step(16, 15, 1'b1);
    one_step(15, 14, 1'b0);
    end_case();

    // Two one-step writes on consecutive cycles: the second lands inside the mask
    begin_case("back-to-back writes");
    begin
      bit parked;
      logic [7:0] kept_code;
      park(1'b0, parked);
      kept_code = code;
      @(negedge clk);
      reg_addr = RATIO;
      reg_wdata = 8'd15;
      reg_we = 1'b1;
      @(negedge clk);
      last_ratio_write = cycle;
      check(hold === 1'b0 && code == kept_code, "first write kept the code");
      reg_wdata = 8'd16;
      @(negedge clk);
      last_ratio_write = cycle;
      last_write = cycle;
      reg_we = 1'b0;
      check(hold === 1'b1 && pen === 1'b0, "second write inside the mask started a search");
      follow_search("after back-to-back writes", last_write);
      expect_ratio_outputs("after back-to-back writes", 16);
      expect_lock("after back-to-back writes", 16, MASK_CYCLES + 600);
      check(lol === 1'b0, "no lol after back-to-back writes");
    end
    end_case();

    // A write during a search restarts it with the new ratio
    begin_case("write during search");
    write_reg(CTRL, ENABLE | START | DRIFT);
    @(negedge clk);
    check(hold === 1'b1, "start bit began a search");
    cycles(400);
    write_reg(RATIO, 8'd18);
    follow_search("restarted search", last_write);
    expect_ratio_outputs("restarted search", 18);
    expect_lock("restarted search", 18, MASK_CYCLES + 600);
    check(lol === 1'b0, "no lol after the restarted search");
    end_case();

    // Real loss of lock with late and with early feedback, at 1.0 GHz
    begin_case("loss of lock");
    write_reg(RATIO, 8'd20);
    follow_search("N = 20", last_write);
    expect_lock("N = 20", 20, MASK_CYCLES + 600);
    cycles(200);
    saw_late_slip = 1'b0;
    lol_rises = 0;
    lose_lock("late feedback", -4e-9);
    check(saw_late_slip, "late feedback tripped slip on up pulses");
    cycles(200);
    saw_early_slip = 1'b0;
    lose_lock("early feedback", 4e-9);
    check(saw_early_slip, "early feedback tripped slip on dn pulses");
    check(lol_rises == 2, $sformatf("lol rose once for each loss of lock (%0d)", lol_rises));
    end_case();

    // A loop running 40 % off frequency, both ways
    begin_case("frequency loss");
    cycles(200);
    lol_rises = 0;
    lose_frequency("40 % slow", 0.6);
    cycles(200);
    lose_frequency("40 % fast", 1.4);
    check(lol_rises == 2, $sformatf("lol rose once for each frequency loss (%0d)", lol_rises));
    end_case();

    // Drift tracking through -40 to 125 C at 100 C per ms, from a cold start at -40 C
    begin_case("temperature ramp");
    model.temperature = -40.0;
    cold_start(20, 1'b1);
    cycles(200);
    down_before = drift_steps_down;
    up_before = drift_steps_up;
    lol_rises = 0;
    seen = 1'b1;
    step_c = 100.0 / 1e-3 / REF_HZ;
    while (model.temperature < 125.0) begin
      @(posedge clk);
      model.temperature = model.temperature + step_c;
      if (lock !== 1'b1 && seen) begin
        check(1'b0, $sformatf("lock held through the ramp (lost at %0.1f C)", model.temperature));
        seen = 1'b0;
      end
    end
    cycles(1000);
    $display("  ramp: %0d steps down, %0d up, code %0d at the end, vcap %0.3f V", drift_steps_down - down_before,
             drift_steps_up - up_before, code, model.vcap);
    check(lol === 1'b0 && lol_rises == 0, "no lol through the ramp");
    check(lock === 1'b1, "lock at the end of the ramp");
    check(drift_steps_down > down_before && drift_steps_up == up_before,
          $sformatf("drift stepped the code down as the ring slowed (%0d down, %0d up)", drift_steps_down - down_before,
                    drift_steps_up - up_before));
    check(vc_high === 1'b0 && vc_low === 1'b0, $sformatf("vcap back in the window (%0.3f V)", model.vcap));
    check(abs_real(frequency_error(20)) < 1e-3, $sformatf("output at %0.4f GHz", model.freq / 1e9));
    end_case();
  endtask

  // Narrow bank: 1.0 GHz above the bank at code 0 and 0.5 GHz below it at code 255
  task automatic narrow_suite();
    logic [7:0] status;
    bit         seen;

    cases_expected = 2;

    begin_case("calibration fails at N=20");
    cold_start_failing(20, 8'd0, 1'b1);
    end_case();

    begin_case("calibration fails at N=10");
    cold_start_failing(10, 8'd255, 1'b0);
    end_case();
  endtask

  // The loop still locks beyond the window, and drift tracking then runs into the end of the bank
  task automatic cold_start_failing(input int ratio, input logic [7:0] end_code, input bit vc_above);
    string      label;
    logic [7:0] status;
    bit         seen;
    label = $sformatf("N = %0d", ratio);
    restart_logic();
    write_reg(RATIO, ratio[7:0]);
    write_reg(CTRL, ENABLE | DRIFT);
    follow_search(label, last_write + 1);
    check(dut.cal_fail === 1'b1, {label, ": cal_fail set"});
    // Near the end of this bank a few codes give the same count, and the search keeps the first
    check(end_code == 8'd0 ? code < 8'd8 : code > 8'd247,
          $sformatf("%s: code left at %0d, in the last trial bits at the end of the bank", label, code));
    read_reg(STATUS, status);
    check(status[3:2] == 2'b11, $sformatf("%s: STATUS shows cal_done and cal_fail (%s)", label, hex(status)));
    wait_lock(MASK_CYCLES + 1000, seen);
    check(seen, {label, ": locks outside the window"});
    // Drift tracking needs at least 72 cycles a code to walk from the search's code to the end of the bank
    cycles(MASK_CYCLES + 300 + 80 * (end_code == 8'd0 ? int'(code) : 255 - int'(code)));
    check(vc_above ? vc_high === 1'b1 : vc_low === 1'b1,
          $sformatf("%s: vcap %s the window (%0.3f V)", label, vc_above ? "above" : "below", model.vcap));
    check(code == end_code, $sformatf("%s: code saturates at %0d", label, end_code));
    read_reg(STATUS, status);
    check(status[7] === 1'b1, $sformatf("%s: STATUS shows the code at its limit (%s)", label, hex(status)));
    check(vc_above ? status[5] === 1'b1 : status[6] === 1'b1, {label, ": STATUS shows the window flag"});
  endtask

  // Run the suite named by +suite=, with a limit on simulated time
  initial begin
    string suite;
    if (!$value$plusargs("suite=%s", suite))
      suite = "main";
    rst_n = 1'b1;
    #1 rst_n = 1'b0;
    if (suite == "main")
      main_suite();
    else if (suite == "narrow")
      narrow_suite();
    else
      $fatal(1, "unknown suite %s", suite);
    finish_run();
  end

  initial begin
    #(6e6);
    $display("FAIL %s: time limit reached", case_name);
    failures++;
    finish_run();
  end

  task automatic finish_run();
    check(rule_samples > 0 && ratio_changes > 0, "monitors sampled the run");
    if (cases_finished != cases_expected) begin
      failures += cases_expected - cases_finished;
      $display("FAIL %s: %0d of %0d cases finished", case_name, cases_finished, cases_expected);
    end
    if (model.assertion_failures != 0) begin
      failures++;
      $display("FAIL model: %0d assertion failures", model.assertion_failures);
    end
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    if (failures != 0)
      $fatal(1, "%0d failures", failures);
    $finish;
  endtask

endmodule
