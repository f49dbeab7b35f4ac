// Real-number model of the Gorset analog top, seen from the logic.
//
// The model keeps the filter voltages and the oscillator phase as reals and moves them forward only at events
// (reference edges, pump pulse ends, terminal counts, input changes), solving the filter exactly over each interval
// and integrating the oscillator phase along the way. The divider's terminal count is predicted from that solution
// and rescheduled at every event, so fb edges fall at their exact times without one event per output edge.
// The pump is the voltage pump as R1 legs to the rails, the filter sums the R2 and C2 legs that icp turns on and
// carries the parked C1 units, and the comparators and lock window follow their cells' timing.

`timescale 1ps/1fs

module gorset_model
  import gorset_pkg::*;
(
  input  logic       ref_clk,
  input  logic [7:0] code,
  input  logic [4:0] icp,
  input  logic [9:0] cth,
  input  logic [3:0] p,
  input  logic       s,
  input  logic       pen,
  input  logic       hold,
  input  logic       en,
  input  logic       clr,
  output logic       fb,
  output logic       slip,
  output logic       vc_high,
  output logic       vc_low,
  output logic       vc_mid_high,
  output logic       vc_mid_low
);

  // Monitors
  real vc, vcap, vpark;
  real freq;
  real phase_error;
  real fb_period;
  real cycle_freq;
  real temperature;
  real detune = 1.0;
  int  fb_edges;
  int  pen_cycles;
  int  assertion_failures;

  // Filter and divider state
  real phase_left;
  real last_time;
  real last_ref, ref_period;
  real last_fb;
  int  ratio_loaded, completed_ratio;
  real c1, c2, c_park, g_r2;
  real pump_g, pump_i, hold_g, code_now;
  real state_f, state_k, state_temperature;
  bit  state_known;
  int  active_units;
  logic up, dn;

  // Scheduling
  int  count_generation, count_alarm;
  int  reset_generation, reset_alarm;
  real up_rise, dn_rise;

  // Lock window ramp: busy time since its last reset, which comes slip_hold_s after a pulse ends
  real ramp_s, busy_rise;
  bit  tripped;
  int  ramp_generation, trip_alarm, ramp_reset_alarm;

  function real now_s();
    return $realtime * 1e-12;
  endfunction

  function automatic int ones(logic [9:0] bits);
    int count = 0;
    for (int k = 0; k < 10; k++) count += (bits[k] === 1'b1);
    return count;
  endfunction

  function automatic real code_value();
    return (^code) === 1'bx ? 0.0 : real'(code);
  endfunction

  function automatic int slices();
    return (^icp) === 1'bx ? 0 : int'(icp);
  endfunction

  // Conductance and current into vc from the pump
  function automatic real pump_conductance();
    real g = 0.0;
    if (pen === 1'b1 && slices() > 0) begin
      if (up) g += pump_up_siemens(slices());
      if (dn) g += pump_dn_siemens(slices());
    end
    return g;
  endfunction

  function automatic real pump_current();
    real i = 0.0;
    if (pen === 1'b1 && slices() > 0 && up) i += vdd * pump_up_siemens(slices());
    return i;
  endfunction

  // The hold divider drives vcap, so nothing wide sits on vc
  function automatic real hold_conductance();
    return hold === 1'b1 ? 1.0 / hold_r_ohm : 0.0;
  endfunction

  // Oscillator frequency and slope at a control voltage, into osc_f and osc_k
  function void oscillator(real v);
    if (en === 1'b1) begin
      osc_eval(code_now, v, temperature);
      osc_f *= detune;
      osc_k *= detune;
    end else begin
      osc_f = 0.0;
      osc_k = 0.0;
    end
  endfunction

  // Frequency and slope at the present vc, kept until vc, the code, en or the temperature moves, because every
  // interval starts from it
  function void state_oscillator();
    if (!state_known || state_temperature != temperature) begin
      oscillator(vc);
      state_f = osc_f;
      state_k = osc_k;
      state_temperature = temperature;
      state_known = 1;
    end
  endfunction

  // Phase over an interval that propagate() has just solved from vc. The frequency is taken as linear in vc along
  // the chord from vc to the interval's mean, so that a pump pulse whose dip crosses a table point does not move
  // the phase by a step. The chord's slope is left in chord_k.
  real chord_k;

  function real interval_phase(real span);
    real mean;
    state_oscillator();
    mean = area_vc / span;
    chord_k = state_k;
    if (mean - vc > 1e-9 || mean - vc < -1e-9) begin
      oscillator(mean);
      chord_k = (osc_f - state_f) / (mean - vc);
    end
    return state_f * span + chord_k * (area_vc - vc * span);
  endfunction

  // Move the state from last_time to time t under the present inputs
  task advance(real t);
    real span, park_current;
    while (t > last_time) begin
      span = t - last_time;
      if (span > 10e-9) span = 10e-9;
      park_current = c_park > 0.0 ? c_park / park_tau_s * (vpark - vcap) : 0.0;
      propagate(vc, vcap, span, c2, c1, g_r2, pump_g, hold_g, pump_i, park_current + hold_g * vmid_v);
      phase_left -= interval_phase(span);
      if (c_park > 0.0) vpark += (vcap - vpark) * span / park_tau_s;
      vc = next_vc;
      vcap = next_vcap;
      state_known = 0;
      last_time += span;
    end
    last_time = t;

    if (vc < -0.05 || vc > vdd + 0.05 || vcap < -0.05 || vcap > vdd + 0.05) begin
      assertion_failures++;
      assert (0) else $error("filter outside the rails: vc %0.4f V, vcap %0.4f V", vc, vcap);
    end
  endtask

  // vcap at time t under the present inputs, read without moving the state
  function real vcap_at(real t);
    real v, v_cap, v_park, span, left;
    v = vc;
    v_cap = vcap;
    v_park = vpark;
    left = t - last_time;
    while (left > 0.0) begin
      span = left > 10e-9 ? 10e-9 : left;
      propagate(v, v_cap, span, c2, c1, g_r2, pump_g, hold_g, pump_i,
                (c_park > 0.0 ? c_park / park_tau_s * (v_park - v_cap) : 0.0) + hold_g * vmid_v);
      if (c_park > 0.0) v_park += (v_cap - v_park) * span / park_tau_s;
      v = next_vc;
      v_cap = next_vcap;
      left -= span;
    end
    vcap_at = v_cap;
  endfunction

  // Phase the oscillator runs through in a time span from now, and its frequency at the end
  real span_phase, span_freq;

  task look_ahead(real span);
    propagate(vc, vcap, span, c2, c1, g_r2, pump_g, hold_g, pump_i,
              (c_park > 0.0 ? c_park / park_tau_s * (vpark - vcap) : 0.0) + hold_g * vmid_v);
    span_phase = interval_phase(span);
    span_freq = state_f + chord_k * (next_vc - vc);
  endtask

  // Predict the terminal count by Newton steps on the phase and schedule it; stale alarms are ignored
  task schedule_count();
    real span, f0, correction;
    count_generation++;
    state_oscillator();
    f0 = state_f;
    if (f0 <= 0.0) return;
    if (phase_left <= 0.0) begin
      count_alarm <= #(0.001) count_generation;
      return;
    end
    span = phase_left / f0;
    // Newton converges quadratically from here, so a correction under 0.1 ps leaves an error far below 1 fs
    for (int k = 0; k < 6; k++) begin
      look_ahead(span);
      if (span_freq <= 0.0) break;
      correction = (span_phase - phase_left) / span_freq;
      span -= correction;
      if (span < 0.0) span = 0.0;
      if (correction < 1e-13 && correction > -1e-13) break;
    end
    count_alarm <= #(span * 1e12 + 0.001) count_generation;
  endtask

  // Pump and hold, refreshed whenever up, dn, pen, hold or the slices change
  function void set_pump();
    pump_g = pump_conductance();
    pump_i = pump_current();
    hold_g = hold_conductance();
    code_now = code_value();
    state_known = 0;
  endfunction

  // Filter capacitors from the slice code and the thermometer, sharing charge with units that move
  task automatic set_filter();
    int units, moved;
    units = 10 + ones(cth);
    if (units != active_units) begin
      moved = units - active_units;
      if (moved > 0) begin
        vcap = (active_units * vcap + moved * vpark) / units;
      end else if (20 - units > 0) begin
        vpark = ((20 - active_units) * vpark - moved * vcap) / (20 - units);
      end
      active_units = units;
    end
    c1 = units * c1_unit_f;
    c_park = (20 - units) * c1_unit_f;
    if (slices() > 0) begin
      c2 = c2_capacitance(slices());
      g_r2 = r2_conductance(slices());
    end else begin
      c2 = c2_legs_off_f > 10e-15 ? c2_legs_off_f : 10e-15;
      g_r2 = 1e-9;
    end
    set_pump();
  endtask

  task automatic settle_inputs();
    advance(now_s());
    set_filter();
    schedule_count();
  endtask

  // Start-up
  initial begin
    string path;
    temperature = temp;
    fb = 0;
    slip = 0;
    {vc_high, vc_low, vc_mid_high, vc_mid_low} = 4'b0;
    up = 0;
    dn = 0;
    fb_edges = 0;
    pen_cycles = 0;
    state_known = 0;
    freq = 0.0;
    assertion_failures = 0;
    count_generation = 0;
    reset_generation = 0;
    ramp_generation = 0;
    ramp_s = 0.0;
    tripped = 0;
    if ($value$plusargs("params=%s", path)) begin
      if (load_params(path) != 0) $fatal(1, "parameter file %s has %0d errors", path, load_errors);
    end
    temperature = temp;
    vc = 0.0;
    vcap = 0.0;
    vpark = 0.0;
    phase_left = 10.0;
    ratio_loaded = 10;
    completed_ratio = 10;
    cycle_freq = 0.0;
    last_time = 0.0;
    last_ref = -1.0;
    last_fb = -1.0;
    ref_period = REF_PERIOD;
    phase_error = 0.0;
    fb_period = 0.0;
    active_units = 10;
    set_filter();
  end

  // Benches start the loop through this task: filter voltages, cycles left to the next terminal count, and an
  // idle PFD
  task automatic preset(real vc_start, real vcap_start, real phase_cycles);
    advance(now_s());
    up = 0;
    dn = 0;
    slip = 0;
    ramp_generation++;
    ramp_s = 0.0;
    tripped = 0;
    last_fb = -1.0;
    vc = vc_start;
    vcap = vcap_start;
    vpark = vcap_start;
    state_known = 0;
    phase_left = phase_cycles;
    set_filter();
    schedule_count();
  endtask

  // Deposit of charge q (C) into vc, positive into the filter
  task automatic inject_pump(real q);
    advance(now_s());
    vc += q / c2;
    state_known = 0;
    schedule_count();
  endtask

  // Oscillator at a share of its table, for benches of a gross frequency error
  task automatic set_detune(real share);
    advance(now_s());
    detune = share;
    state_known = 0;
    schedule_count();
  endtask

  // Oscillator phase kick: the output edges move earlier by kick seconds
  task automatic inject_osc(real kick);
    advance(now_s());
    state_oscillator();
    phase_left -= kick * state_f;
    schedule_count();
  endtask

  // Terminal count: the counters reload from P and S and fb follows after the divider delay
  always @(count_alarm) begin
    if (count_alarm == count_generation) begin
      advance(now_s());
      completed_ratio = ratio_loaded;
      if ((^{p, s}) === 1'bx) ratio_loaded = 10;
      else ratio_loaded = 2 * int'(p) + int'(s);
      phase_left = ratio_loaded;
      state_oscillator();
      freq = state_f;
      fb <= #(div_delay_s * 1e12) 1'b1;
      fb <= #((div_delay_s + 0.5 * ratio_loaded / (freq > 0.0 ? freq : 1e9)) * 1e12) 1'b0;
      schedule_count();
    end
  end

  // Phase-frequency detector
  always @(posedge ref_clk) begin
    advance(now_s());
    if (last_ref >= 0.0) ref_period = now_s() - last_ref;
    pen_cycles = pen === 1'b1 ? pen_cycles + 1 : 0;
    last_ref = now_s();
    if (!up) begin
      if (!dn) ramp_start(slip_up_s);
      up = 1;
      up_rise = now_s();
    end
    set_pump();

    // With both pulses high the reset is only pfd_reset_s away and reschedules the count, so the prediction
    // made before this edge is kept until then
    if (dn) begin
      reset_generation++;
      reset_alarm <= #(pfd_reset_s * 1e12) reset_generation;
    end else
      schedule_count();

    if (en === 1'b1) begin
      if ((^{code, icp, cth, p, s, pen, hold}) === 1'bx) begin
        assertion_failures++;
        assert (0) else $error("unknown control input with en high");
      end
      if (pen === 1'b1 && (2 * int'(p) + int'(s) < 10 || 2 * int'(p) + int'(s) > 20)) begin
        assertion_failures++;
        assert (0) else $error("ratio %0d outside 10 .. 20 with the pump on", 2 * int'(p) + int'(s));
      end
    end
  end

  always @(posedge fb) begin
    advance(now_s());
    if (last_fb >= 0.0) begin
      fb_period = now_s() - last_fb;
      cycle_freq = completed_ratio / fb_period;
    end
    last_fb = now_s();
    fb_edges++;
    phase_error = now_s() - last_ref;
    if (phase_error > 0.5 * ref_period) phase_error -= ref_period;
    if (!dn) begin
      if (!up) ramp_start(slip_dn_s);
      dn = 1;
      dn_rise = now_s();
    end
    set_pump();
    if (up) begin
      reset_generation++;
      reset_alarm <= #(pfd_reset_s * 1e12) reset_generation;
    end else
      schedule_count();

    if (pen === 1'b1 && pen_cycles > 2 && (fb_period < 0.2 * REF_PERIOD || fb_period > 5.0 * REF_PERIOD)) begin
      assertion_failures++;
      assert (0) else $error("fb period %0.3g s outside the plausible range", fb_period);
    end
  end

  // The pulses end together. The charge that the pump's switches add beyond R1 and the pulse widths, fitted
  // against the phase lead, lands with them.
  always @(reset_alarm) begin
    advance(now_s());
    if (up || dn) ramp_stop();
    up = 0;
    dn = 0;
    set_pump();
    if (pen === 1'b1 && slices() > 0) inject_pump(pump_extra_c(dn_rise - up_rise, slices(), vc));
    else schedule_count();
  end

  // Lock window. The ramp runs while up or dn is high and keeps its level through a gap shorter than the hold, so
  // pulses that follow each other closely add up. The latch is set-dominant, so a clear that comes while the ramp
  // is past its trip point leaves slip set, and a pulse that spans the sample and the clear is seen again.
  task automatic ramp_start(real threshold);
    ramp_generation++;
    busy_rise = now_s();
    if (!tripped) trip_alarm <= #((threshold > ramp_s ? threshold - ramp_s : 0.0) * 1e12) ramp_generation;
  endtask

  task automatic ramp_stop();
    ramp_s += now_s() - busy_rise;
    ramp_generation++;
    ramp_reset_alarm <= #(slip_hold_s * 1e12) ramp_generation;
  endtask

  always @(trip_alarm) begin
    if (trip_alarm == ramp_generation && (up || dn)) begin
      tripped = 1;
      slip = 1;
    end
  end

  always @(ramp_reset_alarm) begin
    if (ramp_reset_alarm == ramp_generation && !up && !dn) begin
      ramp_s = 0.0;
      tripped = 0;
    end
  end

  always @(posedge clr) slip = tripped;

  // Window comparators, on vcap, valid about 1 ns after ref falls
  always @(negedge ref_clk) begin
    advance(now_s());
    vc_high <= #1000 (vcap + cmp_offset_v > vh_v);
    vc_low <= #1000 (vcap - cmp_offset_v < vl_v);
    vc_mid_high <= #1000 (vcap + cmp_offset_v > vsh_v);
    vc_mid_low <= #1000 (vcap - cmp_offset_v < vsl_v);
  end

  // Control inputs
  always @(code or icp or cth or pen or hold or en) settle_inputs();

endmodule
