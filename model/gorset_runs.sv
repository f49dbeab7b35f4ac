// Model runs at one corner: sampled-loop sweep, deposit estimates, ratio steps, the phase step and the loop at one case

`timescale 1ps/1fs

module gorset_runs;
  import gorset_pkg::*;

  logic       ref_clk = 1'b0;
  logic [7:0] code = 8'd128;
  logic [4:0] icp = 5'd20;
  logic [9:0] cth = 10'h3ff;
  logic [3:0] p = 4'd10;
  logic       s = 1'b0;
  logic       pen = 1'b0, hold = 1'b0, en = 1'b0, clr = 1'b0;
  logic       fb, slip, vc_high, vc_low, vc_mid_high, vc_mid_low;

  gorset_model model (.*);

  always #10000 ref_clk = ~ref_clk;

  // Ratio controls as the logic drives them
  task automatic set_ratio(int n);
    p = n >> 1;
    s = n & 1;
    icp = n;
    for (int k = 0; k < 10; k++) cth[k] = (k + 10) < n;
  endtask

  // Start locked at ratio n on a code with vc and vcap at v; the next fb edge follows the next ref edge by lead
  task automatic start_locked(int n, int start_code, real v, real lead);
    real f;

    // Stop the oscillator for two cycles so that no edge of an earlier run is still on its way
    en = 0;
    pen = 0;
    repeat (2) @(posedge ref_clk);
    #1;
    code = start_code;
    set_ratio(n);
    en = 1;
    pen = 1;
    hold = 0;
    f = osc_freq(start_code, v, model.temperature);
    model.preset(v, v, f * (REF_PERIOD + lead - div_delay_s - 1e-15));
  endtask

  // Sampled-loop sweep over every ratio and every code that locks inside the window, with the pump's small-signal
  // gain at lock. The continuous figures are worked at the cases that set the sampled extremes.
  int worst_n [0:2];
  int worst_code [0:2];
  real worst_gain [0:2];

  task automatic sweep_loop();
    real v, gain, crossing, margin, band;
    real worst [0:2];
    int cases, codes_found;
    worst[0] = 1e30;
    worst[1] = 0.0;
    worst[2] = 1e30;
    cases = 0;
    for (int n = 10; n <= 20; n++) begin
      codes_found = 0;
      for (int c = 0; c < 256; c++) begin
        v = lock_vc_between(c, n / REF_PERIOD, temp, vl_v, vh_v);
        if (v < 0.0) continue;
        codes_found++;
        loop_at(n, c, v, temp);
        begin
          gain = pump_lock_a(n, v);
          crossing = crossover_hz(gain, 1);
          margin = margin_deg(crossing, gain, 1);
          band = bandwidth_hz(gain, 1);
          if (crossing <= 0.0 || band <= 0.0)
            $display("ERROR: no crossover at ratio %0d code %0d vc %0.4f", n, c, v);
          cases++;
          if (crossing < worst[0]) begin
            worst[0] = crossing;
            worst_n[0] = n; worst_code[0] = c; worst_gain[0] = gain;
          end
          if (band > worst[1]) begin
            worst[1] = band;
            worst_n[1] = n; worst_code[1] = c; worst_gain[1] = gain;
          end
          if (margin < worst[2]) begin
            worst[2] = margin;
            worst_n[2] = n; worst_code[2] = c; worst_gain[2] = gain;
          end
        end
      end
      if (codes_found == 0) $display("ERROR: no code locks ratio %0d inside the window", n);
    end
    $display("loop_cases = %0d", cases);
    $display("bw_min_mhz = %.6g", worst[0] / 1e6);
    $display("bw_max_mhz = %.6g", worst[1] / 1e6);
    $display("pm_min_deg = %.6g", worst[2]);

    for (int k = 0; k < 3; k++) begin
      v = lock_vc(worst_code[k], worst_n[k] / REF_PERIOD, temp);
      loop_at(worst_n[k], worst_code[k], v, temp);
      $display("worst %s at ratio %0d code %0d vc %0.4f pump %0.3g A",
               k == 0 ? "crossover" : k == 1 ? "bandwidth" : "margin", worst_n[k], worst_code[k], v, worst_gain[k]);
      crossing = crossover_hz(worst_gain[k], 0);
      if (k == 0) $display("bw_min_cont_mhz = %.6g", crossing / 1e6);
      if (k == 1) $display("bw_max_cont_mhz = %.6g", bandwidth_hz(worst_gain[k], 0) / 1e6);
      if (k == 2) $display("pm_min_cont_deg = %.6g", margin_deg(crossing, worst_gain[k], 0));
    end
  endtask

  // Code at ratio n whose lock vc lies nearest a target inside [low, high]; -1 if none
  function automatic int code_near(int n, real target, real low, real high);
    int best = -1;
    real v, distance = 1e30;
    for (int c = 0; c < 256; c++) begin
      v = lock_vc_between(c, n / REF_PERIOD, model.temperature, low, high);
      if (v < 0.0) continue;
      if ((v - target) * (v - target) < distance) begin
        distance = (v - target) * (v - target);
        best = c;
      end
    end
    return best;
  endfunction

  // The charge reaching vc lands this long after a reference edge, as in the loop runs
  localparam real DEPOSIT_AFTER = 5e-9;

  // Chapter IX's figures and the sampled loop's response for a charge that reaches vc, printed under a label
  task automatic deposit_estimates(real q, real v, real kv, string label);
    real gain;
    // Charge into the filter raises vc, so fb runs early and the dn side answers
    gain = q >= 0.0 ? pump_dn_a(20, v) : pump_up_a(20, v);
    chapter_ix(q, gain, 20 * c1_unit_f + c2_capacitance(20), kv, 20 / REF_PERIOD, 20);
    $display("%s_charge_fc = %.6g", label, q * 1e15);
    $display("%s_trec_est_ns = %.6g", label, ix_trec_s * 1e9);
    $display("%s_vc_step_est_mv = %.6g", label, ix_step_v * 1e3);
    $display("%s_period_error_est_fs = %.6g", label, ix_period_error_s * 1e15);
    $display("%s_tau_crit_est_us = %.6g", label, ix_tau_crit_s * 1e6);
    closed_response(q, 0.0, gain, 20, DEPOSIT_AFTER, 200);
    $display("%s_peak_est_ps = %.6g", label, deposit_peak_s * 1e12);
    $display("%s_recovery_est_cycles = %0d", label, $rtoi(deposit_settle_cycles));
  endtask

  // Deposit estimates at ratio 20 on the code nearest mid-window, for the charges that the characterisation saw
  // reach vc
  task automatic estimates();
    int c;
    real v;
    c = code_near(20, vmid_v, vl_v, vh_v);
    if (c < 0) begin
      $display("ERROR: no code locks ratio 20 inside the window");
      return;
    end
    v = lock_vc(c, 20 / REF_PERIOD, temp);
    loop_at(20, c, v, temp);
    $display("estimate code %0d vc %0.4f kv %0.4g", c, v, osc_slope(c, v, temp));
    deposit_estimates(set_charge_c, v, osc_slope(c, v, temp), "set");
    loop_at(20, c, v, temp);
    deposit_estimates(set200_charge_c, v, osc_slope(c, v, temp), "set200");

    // A 100 ps oscillator kick: the displacement is the kick itself (Table IX-2, trec = |Tc|), and the loop
    // starts from that phase error, answered by the up side
    loop_at(20, c, v, temp);
    closed_response(0.0, 100e-12, pump_up_a(20, v), 20, DEPOSIT_AFTER, 200);
    $display("osc_peak_est_ps = %.6g", deposit_peak_s * 1e12);
    $display("osc_recovery_est_cycles = %0d", $rtoi(deposit_settle_cycles));

    deposit_run(set_charge_c, 0.0, "set");
    deposit_run(set200_charge_c, 0.0, "set200");
    deposit_run(0.0, 100e-12, "osc");
  endtask

  // Peak output displacement of the sampled loop at ratio 20 on a code and vc, for a charge reaching vc
  task automatic deposit_peak();
    int c;
    real v, q;
    if (!$value$plusargs("code=%d", c)) $fatal(1, "deposit peak needs +code");
    if (!$value$plusargs("vc=%f", v)) $fatal(1, "deposit peak needs +vc");
    if (!$value$plusargs("charge=%f", q)) $fatal(1, "deposit peak needs +charge");
    loop_at(20, c, v, temp);
    closed_response(q, 0.0, q >= 0.0 ? pump_dn_a(20, v) : pump_up_a(20, v), 20, DEPOSIT_AFTER, 200);
    $display("deposit_peak_s = %.9e", deposit_peak_s);
    $display("deposit_recovery_cycles = %0d", $rtoi(deposit_settle_cycles));
  endtask

  // The same deposit or kick in the event model: a locked loop and its unstruck twin, run one after the other from
  // the same start, give the displacement cycle by cycle
  task automatic deposit_run(real q, real kick, string label);
    int c;
    real v, twin [0:99], struck [0:99], peak, size;
    int last_out;
    c = code_near(20, vmid_v, vl_v, vh_v);
    v = lock_vc(c, 20 / REF_PERIOD, model.temperature);
    for (int pass = 0; pass < 2; pass++) begin
      start_locked(20, c, v, 0.0);
      repeat (150) @(posedge ref_clk);
      #5000;
      if (pass == 1 && q != 0.0) model.inject_pump(q);
      if (pass == 1 && kick != 0.0) model.inject_osc(kick);
      for (int k = 0; k < 100; k++) begin
        @(posedge fb);
        #1;
        if (pass == 0) twin[k] = model.phase_error;
        else struck[k] = model.phase_error;
      end
    end
    peak = 0.0;
    for (int k = 0; k < 100; k++) begin
      size = struck[k] - twin[k] < 0.0 ? twin[k] - struck[k] : struck[k] - twin[k];
      if (size > peak) peak = size;
    end
    last_out = 0;
    for (int k = 0; k < 100; k++) begin
      size = struck[k] - twin[k] < 0.0 ? twin[k] - struck[k] : struck[k] - twin[k];
      if (size > 0.05 * peak) last_out = k + 1;
    end
    $display("%s_peak_model_ps = %.6g", label, peak * 1e12);
    $display("%s_recovery_model_cycles = %0d", label, last_out);
  endtask

  // One-step ratio changes that keep the code, from both ends of each half window that the logic accepts
  task automatic ratio_steps();
    int from, to, c;
    real low, high, t_step;
    for (int direction = 0; direction < 2; direction++)
      for (int n = 10; n <= 20; n++) begin
        from = n;
        to = direction == 0 ? n + 1 : n - 1;
        if (to < 10 || to > 20) continue;
        low = direction == 0 ? vl_v : vsh_v;
        high = direction == 0 ? vsl_v : vh_v;
        for (int end_point = 0; end_point < 2; end_point++) begin
          c = code_near(from, end_point == 0 ? low : high, low, high);
          if (c < 0) begin
            $display("ERROR: no code locks ratio %0d between %0.3f and %0.3f V", from, low, high);
            continue;
          end
          start_locked(from, c, lock_vc(c, from / REF_PERIOD, model.temperature), 0.0);
          repeat (20) @(posedge ref_clk);
          @(negedge ref_clk);
          set_ratio(to);
          t_step = $realtime * 1e-12;
          $display("step %0d %0d code %0d vcap %0.4f at %.9e", from, to, c, model.vcap, t_step);
          repeat (250) begin
            @(posedge fb);
            #1;
            $display("cycle %.9e %.9e", $realtime * 1e-12, model.cycle_freq);
          end
          $display("step end");
        end
      end
  endtask

  // Step response for the agreement rows and the gain check: ratio 20 unless +ratio says otherwise, vc and vcap
  // preset, the first fb edge lead after its reference edge. The phase error is taken at each fb edge, and vcap
  // late in each reference cycle, where the charge that the cycle's pulse put on C2 has mostly moved to C1.
  localparam real VCAP_SAMPLE = 0.9 * REF_PERIOD;

  task automatic step_response();
    int n, c, cycles;
    real v, lead;
    if (!$value$plusargs("ratio=%d", n)) n = 20;
    if (n < 10 || n > 20) $fatal(1, "step response at ratio %0d, outside 10 .. 20", n);
    if (!$value$plusargs("code=%d", c)) $fatal(1, "step response needs +code");
    if (!$value$plusargs("vc=%f", v)) $fatal(1, "step response needs +vc");
    if (!$value$plusargs("lead=%f", lead)) $fatal(1, "step response needs +lead");
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "step response needs +cycles");
    start_locked(n, c, v, lead);
    fork
      repeat (cycles) begin
        @(posedge fb);
        #1;
        $display("error %.9e", model.phase_error);
      end
      repeat (cycles) begin
        @(posedge ref_clk);
        #(VCAP_SAMPLE * 1e12);
        $display("vcap %.9e", model.vcap_at($realtime * 1e-12));
      end
    join
  endtask

  // The sampled loop's parts at a ratio and code, at the code's lock vc, as sweep_loop takes them
  task automatic gain_case();
    int n, c;
    real v;
    if (!$value$plusargs("ratio=%d", n)) $fatal(1, "gain case needs +ratio");
    if (!$value$plusargs("code=%d", c)) $fatal(1, "gain case needs +code");
    if (n < 10 || n > 20) $fatal(1, "gain case at ratio %0d, outside 10 .. 20", n);
    v = lock_vc_between(c, n / REF_PERIOD, temp, vl_v, vh_v);
    if (v < 0.0) $fatal(1, "code %0d does not lock ratio %0d inside the window", c, n);
    $display("case_lock_vc = %.9g", v);
    $display("case_kv_hz_per_v = %.9g", osc_slope(c, v, temp));
    $display("case_pump_lock_a = %.9g", pump_lock_a(n, v));
    $display("case_c1_f = %.9g", n * c1_unit_f);
    $display("case_c2_f = %.9g", c2_capacitance(n));
    $display("case_r2_ohm = %.9g", 1.0 / r2_conductance(n));
    $display("case_c_park_f = %.9g", (20 - n) * c1_unit_f);
    $display("case_tau_park_s = %.9g", park_tau_s);
  endtask

  // Oscillator table lookup at one point
  task automatic lookup();
    real c, v, temperature;
    if (!$value$plusargs("code=%f", c) || !$value$plusargs("vc=%f", v) || !$value$plusargs("temp=%f", temperature))
      $fatal(1, "lookup needs +code, +vc and +temp");
    $display("freq = %.9g", osc_freq(c, v, temperature));
    $display("slope = %.9g", osc_slope(c, v, temperature));
    $display("vh_v = %.9g", vh_v);
    $display("r2_leg0_ohm = %.9g", r2_leg_ohm[0]);
    for (int n = 10; n <= 20; n++) begin
      $display("r2_n%0d_ohm = %.9g", n, 1.0 / r2_conductance(n));
      $display("c2_n%0d_f = %.9g", n, c2_capacitance(n));
    end
  endtask

  // Frequency and Kv at evenly spaced vc from vc_low to vc_high on one code, a line each
  task automatic tuning();
    real c, low, high, temperature, v;
    int points;
    if (!$value$plusargs("code=%f", c) || !$value$plusargs("temp=%f", temperature) || !$value$plusargs("vc_low=%f", low)
        || !$value$plusargs("vc_high=%f", high) || !$value$plusargs("points=%d", points) || points < 2)
      $fatal(1, "tuning needs +code, +temp, +vc_low, +vc_high and two or more +points");
    for (int k = 0; k < points; k++) begin
      v = low + (high - low) * k / (points - 1);
      $display("tuning %.12g %.12g %.12g", v, osc_freq(c, v, temperature), osc_slope(c, v, temperature));
    end
  endtask

  // A loop given by its parts, without parked units, for checking the sampled and continuous figures
  task automatic loop_case();
    real c2, c1, r2, kv, gain, crossing;
    int n;
    if (!$value$plusargs("c2=%f", c2) || !$value$plusargs("c1=%f", c1) || !$value$plusargs("r2=%f", r2)
        || !$value$plusargs("kv=%f", kv) || !$value$plusargs("ratio=%d", n) || !$value$plusargs("icp=%f", gain))
      $fatal(1, "loop_case needs +c2, +c1, +r2, +kv, +ratio and +icp");
    loop_system(c2, c1, r2, 0.0, 1.0, kv, n / REF_PERIOD);
    expm(REF_PERIOD);
    crossing = crossover_hz(gain, 1);
    $display("crossover_hz = %.9g", crossing);
    $display("margin_deg = %.9g", margin_deg(crossing, gain, 1));
    $display("bandwidth_hz = %.9g", bandwidth_hz(gain, 1));
    crossing = crossover_hz(gain, 0);
    $display("crossover_cont_hz = %.9g", crossing);
    $display("margin_cont_deg = %.9g", margin_deg(crossing, gain, 0));
    $display("bandwidth_cont_hz = %.9g", bandwidth_hz(gain, 0));
  endtask

  initial begin
    string run;
    #1;
    if (!$value$plusargs("run=%s", run)) $fatal(1, "no +run given");
    if (run == "loop") sweep_loop();
    else if (run == "estimates") estimates();
    else if (run == "ratio_step") ratio_steps();
    else if (run == "step_response") step_response();
    else if (run == "gain_case") gain_case();
    else if (run == "deposit_peak") deposit_peak();
    else if (run == "lookup") lookup();
    else if (run == "loop_case") loop_case();
    else if (run == "tuning") tuning();
    else $fatal(1, "unknown run %s", run);
    $display("assertion_failures = %0d", model.assertion_failures);
    $finish;
  end

endmodule
