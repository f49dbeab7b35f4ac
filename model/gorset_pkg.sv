// Gorset model parameters, oscillator table, filter propagation, sampled loop and deposit estimates

package gorset_pkg;

  localparam real REF_PERIOD = 20e-9;
  localparam int MAX_ROWS = 32768;
  localparam int MAX_TEMPS = 8;
  localparam int MAX_CODES = 256;
  localparam int MAX_VCS = 64;

  // Design values from the loop numbers, replaced by the parameter file
  real vdd = 1.8;
  real temp = 27.0;
  // R1 of each pump slice with its switch, up and down, slice k of weight 2^k
  real r1_up_slice_ohm [0:4] = '{260e3, 130e3, 65e3, 32.5e3, 16.25e3};
  real r1_dn_slice_ohm [0:4] = '{260e3, 130e3, 65e3, 32.5e3, 16.25e3};
  real pfd_reset_s = 200e-12;
  // R2 and C2 of each filter leg, leg k of weight 2^k, and the loss and capacitance at vc with every leg off
  real r2_leg_ohm [0:4] = '{78.5e3, 39.25e3, 19.62e3, 9.81e3, 4.91e3};
  real c2_leg_f [0:4] = '{43e-15, 86e-15, 172e-15, 344e-15, 688e-15};
  real r2_legs_off_ohm = 1e15;
  real c2_legs_off_f = 0.0;
  real c1_unit_f = 3.6e-12;
  real park_tau_s = 2.4e-6;
  real hold_r_ohm = 8e3;
  real vh_v = 1.08;
  real vl_v = 0.72;
  real vmid_v = 0.90;
  real vsh_v = 0.918;
  real vsl_v = 0.882;
  real cmp_offset_v = 0.0;
  real slip_up_s = 3.2e-9;
  real slip_dn_s = 3.2e-9;
  real slip_hold_s = 3.0e-9;
  real div_delay_s = 0.5e-9;
  real ripple_v = 1e-3;
  real kv_hz_per_v = 550e6;
  // Charge reaching vc through R1 from 100 fC and 200 fC at the largest slice's switch node
  real set_charge_c = 60e-15;
  real set200_charge_c = 80e-15;
  // Charge per cycle that the pump adds to what R1 and the pulse widths give, with the PFD driving it, at the
  // phase leads of charge_leads (fb after ref positive), for N = 20 and N = 10 at vc of charge_shares of vdd, and
  // the slope of the same sweeps at their lock leads over the down current vc/R1
  localparam int CHARGE_POINTS = 23;
  localparam int CHARGE_VCS = 3;
  real charge_leads [0:CHARGE_POINTS-1] = '{-1e-9, -700e-12, -600e-12, -500e-12, -450e-12, -400e-12, -350e-12, -300e-12,
                                           -260e-12, -230e-12, -200e-12, -170e-12, -140e-12, -110e-12, -80e-12,
                                           -50e-12, -20e-12, 0.0, 40e-12, 100e-12, 200e-12, 400e-12, 1e-9};
  real charge_shares [0:CHARGE_VCS-1] = '{0.40, 0.50, 0.60};
  real pump_extra_n20_c [0:CHARGE_VCS-1][0:CHARGE_POINTS-1];
  real pump_extra_n10_c [0:CHARGE_VCS-1][0:CHARGE_POINTS-1];
  real pump_lock_gain_n20 [0:CHARGE_VCS-1] = '{1.0, 1.0, 1.0};
  real pump_lock_gain_n10 [0:CHARGE_VCS-1] = '{1.0, 1.0, 1.0};

  // Oscillator table, one grid of code and vc at each temperature
  int table_temps = 0;
  real temps [0:MAX_TEMPS-1];
  int grid_codes [0:MAX_TEMPS-1];
  int grid_vcs [0:MAX_TEMPS-1];
  real codes [0:MAX_TEMPS-1][0:MAX_CODES-1];
  real vcs [0:MAX_TEMPS-1][0:MAX_VCS-1];
  real freqs [0:MAX_TEMPS-1][0:MAX_CODES-1][0:MAX_VCS-1];
  bit filled [0:MAX_TEMPS-1][0:MAX_CODES-1][0:MAX_VCS-1];

  // Raw rows while the file is read
  int rows = 0;
  real row_temp [0:MAX_ROWS-1];
  real row_code [0:MAX_ROWS-1];
  real row_vc [0:MAX_ROWS-1];
  real row_freq [0:MAX_ROWS-1];

  int load_errors = 0;

  // Every scalar the model takes from a parameter file, so that none of the design values above can stand in for a
  // fitted one
  localparam int REQUIRED = 41 + 2 * CHARGE_VCS * CHARGE_POINTS + 2 * CHARGE_VCS + 1;
  string required [0:REQUIRED-1];
  bit given [0:REQUIRED-1];

  function automatic string extra_name(int n, int share, int k);
    return $sformatf("pump_extra_n%0d_v%0d_%0d_c", n, $rtoi(100.0 * charge_shares[share] + 0.5), k);
  endfunction

  function automatic string gain_name(int n, int share);
    return $sformatf("pump_lock_gain_n%0d_v%0d", n, $rtoi(100.0 * charge_shares[share] + 0.5));
  endfunction

  function automatic void list_required();
    string base [0:20] = '{"vdd", "temp", "pfd_reset_s", "r2_legs_off_ohm", "c2_legs_off_f", "c1_unit_f",
                           "park_tau_s", "hold_r_ohm", "vh_v", "vl_v", "vmid_v", "vsh_v", "vsl_v", "cmp_offset_v",
                           "slip_up_s", "slip_dn_s", "div_delay_s", "ripple_v", "kv_hz_per_v", "set_charge_c",
                           "set200_charge_c"};
    for (int k = 0; k < 21; k++) required[k] = base[k];
    for (int k = 0; k < 5; k++) begin
      required[21 + 4 * k] = $sformatf("r1_up_slice%0d_ohm", k);
      required[22 + 4 * k] = $sformatf("r1_dn_slice%0d_ohm", k);
      required[23 + 4 * k] = $sformatf("r2_leg%0d_ohm", k);
      required[24 + 4 * k] = $sformatf("c2_leg%0d_f", k);
    end
    for (int j = 0; j < CHARGE_VCS; j++)
      for (int k = 0; k < CHARGE_POINTS; k++) begin
        required[41 + 2 * (j * CHARGE_POINTS + k)] = extra_name(20, j, k);
        required[42 + 2 * (j * CHARGE_POINTS + k)] = extra_name(10, j, k);
      end
    for (int j = 0; j < CHARGE_VCS; j++) begin
      required[41 + 2 * CHARGE_VCS * CHARGE_POINTS + 2 * j] = gain_name(20, j);
      required[42 + 2 * CHARGE_VCS * CHARGE_POINTS + 2 * j] = gain_name(10, j);
    end
    required[41 + 2 * CHARGE_VCS * CHARGE_POINTS + 2 * CHARGE_VCS] = "slip_hold_s";
    for (int k = 0; k < REQUIRED; k++) given[k] = 0;
  endfunction

  // Names the model does not know are other fitted figures and are skipped
  function automatic void set_scalar(string name, real value);
    for (int k = 0; k < REQUIRED; k++) if (required[k] == name) given[k] = 1;
    if (name == "vdd") vdd = value;
    else if (name == "temp") temp = value;
    else if (name == "pfd_reset_s") pfd_reset_s = value;
    else if (name == "r2_legs_off_ohm") r2_legs_off_ohm = value;
    else if (name == "c2_legs_off_f") c2_legs_off_f = value;
    else if (name == "c1_unit_f") c1_unit_f = value;
    else if (name == "park_tau_s") park_tau_s = value;
    else if (name == "hold_r_ohm") hold_r_ohm = value;
    else if (name == "vh_v") vh_v = value;
    else if (name == "vl_v") vl_v = value;
    else if (name == "vmid_v") vmid_v = value;
    else if (name == "vsh_v") vsh_v = value;
    else if (name == "vsl_v") vsl_v = value;
    else if (name == "cmp_offset_v") cmp_offset_v = value;
    else if (name == "slip_up_s") slip_up_s = value;
    else if (name == "slip_dn_s") slip_dn_s = value;
    else if (name == "slip_hold_s") slip_hold_s = value;
    else if (name == "div_delay_s") div_delay_s = value;
    else if (name == "ripple_v") ripple_v = value;
    else if (name == "kv_hz_per_v") kv_hz_per_v = value;
    else if (name == "set_charge_c") set_charge_c = value;
    else if (name == "set200_charge_c") set200_charge_c = value;
    else if (name.substr(0, 13) == "pump_lock_gain") begin
      for (int j = 0; j < CHARGE_VCS; j++) begin
        if (name == gain_name(20, j)) pump_lock_gain_n20[j] = value;
        if (name == gain_name(10, j)) pump_lock_gain_n10[j] = value;
      end
    end else if (name.substr(0, 9) == "pump_extra") begin
      for (int j = 0; j < CHARGE_VCS; j++)
        for (int k = 0; k < CHARGE_POINTS; k++) begin
          if (name == extra_name(20, j, k)) pump_extra_n20_c[j][k] = value;
          if (name == extra_name(10, j, k)) pump_extra_n10_c[j][k] = value;
        end
    end else begin
      for (int k = 0; k < 5; k++) begin
        if (name == $sformatf("r1_up_slice%0d_ohm", k)) r1_up_slice_ohm[k] = value;
        if (name == $sformatf("r1_dn_slice%0d_ohm", k)) r1_dn_slice_ohm[k] = value;
        if (name == $sformatf("r2_leg%0d_ohm", k)) r2_leg_ohm[k] = value;
        if (name == $sformatf("c2_leg%0d_f", k)) c2_leg_f[k] = value;
      end
    end
  endfunction

  function automatic void load_error(string what);
    $display("ERROR: params: %s", what);
    load_errors++;
  endfunction

  // Insert into a sorted list of distinct values and return the position
  function automatic int place_temp(real value);
    int k;
    for (k = 0; k < table_temps; k++)
      if (temps[k] == value) return k;
    if (table_temps == MAX_TEMPS) begin
      load_error("too many temperatures");
      return 0;
    end
    k = table_temps;
    while (k > 0 && temps[k-1] > value) begin
      temps[k] = temps[k-1];
      k--;
    end
    temps[k] = value;
    table_temps++;
    return k;
  endfunction

  function automatic void add_grid_value(int t, bit is_code, real value);
    int k, count;
    count = is_code ? grid_codes[t] : grid_vcs[t];
    for (k = 0; k < count; k++)
      if ((is_code ? codes[t][k] : vcs[t][k]) == value) return;
    if (count == (is_code ? MAX_CODES : MAX_VCS)) begin
      load_error("too many grid points");
      return;
    end
    k = count;
    if (is_code) begin
      while (k > 0 && codes[t][k-1] > value) begin
        codes[t][k] = codes[t][k-1];
        k--;
      end
      codes[t][k] = value;
      grid_codes[t]++;
    end else begin
      while (k > 0 && vcs[t][k-1] > value) begin
        vcs[t][k] = vcs[t][k-1];
        k--;
      end
      vcs[t][k] = value;
      grid_vcs[t]++;
    end
  endfunction

  function automatic int grid_index(int t, bit is_code, real value);
    int count;
    count = is_code ? grid_codes[t] : grid_vcs[t];
    for (int k = 0; k < count; k++)
      if ((is_code ? codes[t][k] : vcs[t][k]) == value) return k;
    return -1;
  endfunction

  // Build the grids from the rows; every grid point must be present
  function automatic void build_table();
    int t, c, v;
    for (int r = 0; r < rows; r++) void'(place_temp(row_temp[r]));
    for (t = 0; t < table_temps; t++) begin
      grid_codes[t] = 0;
      grid_vcs[t] = 0;
    end
    for (int r = 0; r < rows; r++) begin
      t = place_temp(row_temp[r]);
      add_grid_value(t, 1, row_code[r]);
      add_grid_value(t, 0, row_vc[r]);
    end
    for (t = 0; t < table_temps; t++)
      for (c = 0; c < grid_codes[t]; c++)
        for (v = 0; v < grid_vcs[t]; v++)
          filled[t][c][v] = 0;
    for (int r = 0; r < rows; r++) begin
      t = place_temp(row_temp[r]);
      c = grid_index(t, 1, row_code[r]);
      v = grid_index(t, 0, row_vc[r]);
      freqs[t][c][v] = row_freq[r];
      filled[t][c][v] = 1;
    end
    for (t = 0; t < table_temps; t++) begin
      if (grid_codes[t] < 2 || grid_vcs[t] < 2)
        load_error($sformatf("the table at %0g C needs two codes and two vc points", temps[t]));
      for (c = 0; c < grid_codes[t]; c++)
        for (v = 0; v < grid_vcs[t]; v++)
          if (!filled[t][c][v])
            load_error($sformatf("no oscillator row at %0g C, code %0g, vc %0g", temps[t], codes[t][c], vcs[t][v]));
    end
  endfunction

  // The scan runs to the end of the text, because Icarus 13 crashed on the early return out of the loop that it
  // had before, at the first row that was not a number
  function automatic bit is_number(string text);
    int digits, others;
    byte ch;
    digits = 0;
    others = 0;
    for (int k = 0; k < text.len(); k++) begin
      ch = text[k];
      if (ch >= "0" && ch <= "9") digits++;
      else if (!(ch == "." || ch == "-" || ch == "+" || ch == "e" || ch == "E")) others++;
    end
    return digits > 0 && others == 0;
  endfunction

  // Read NAME VALUE lines and osc TEMP CODE VC FREQ rows; returns the number of errors
  function automatic int load_params(string path);
    int fd, count;
    string line, name, first, second, third, fourth;
    fd = $fopen(path, "r");
    if (fd == 0) begin
      load_error($sformatf("cannot open %s", path));
      return load_errors;
    end
    rows = 0;
    table_temps = 0;
    list_required();
    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0) break;
      for (int k = 0; k < line.len(); k++)
        if (line[k] == "#") begin
          if (k > 0) line = line.substr(0, k - 1);
          else line = "";
          break;
        end
      name = "";
      first = "";
      second = "";
      third = "";
      fourth = "";
      count = $sscanf(line, "%s %s %s %s %s", name, first, second, third, fourth);
      if (count <= 0 || name == "") continue;
      if (name == "osc") begin
        if (count != 5 || !is_number(first) || !is_number(second) || !is_number(third) || !is_number(fourth)) begin
          load_error({"bad oscillator row: ", line});
          continue;
        end
        if (rows == MAX_ROWS) begin
          load_error("too many oscillator rows");
          continue;
        end
        row_temp[rows] = first.atoreal();
        row_code[rows] = second.atoreal();
        row_vc[rows] = third.atoreal();
        row_freq[rows] = fourth.atoreal();
        if (row_freq[rows] <= 0.0) load_error({"oscillator row with no frequency: ", line});
        rows++;
      end else begin
        if (count != 2 || !is_number(first)) begin
          load_error({"bad line: ", line});
          continue;
        end
        set_scalar(name, first.atoreal());
      end
    end
    $fclose(fd);
    if (rows > 0) build_table();
    check_shared_vcs();
    check_complete();
    return load_errors;
  endfunction

  // A parameter file must give every scalar and an oscillator table. The logic bench runs the model on its own
  // tables with the design values and says so with +design_defaults.
  function automatic void check_complete();
    if ($test$plusargs("design_defaults")) return;
    for (int k = 0; k < REQUIRED; k++)
      if (!given[k]) load_error($sformatf("no parameter %s", required[k]));
    if (rows == 0) load_error("the oscillator table is empty");
    for (int k = 0; k < 5; k++)
      if (!(r2_leg_ohm[k] > 0.0) || !(c2_leg_f[k] >= 0.0))
        load_error($sformatf("filter leg %0d has R2 %0g and C2 %0g", k, r2_leg_ohm[k], c2_leg_f[k]));
    if (!(r2_legs_off_ohm > 0.0)) load_error($sformatf("r2_legs_off_ohm is %0g", r2_legs_off_ohm));
  endfunction

  // Oscillator

  // Frequency and its slope in vc, left in osc_f and osc_k. These run at every model event, so they are static.
  real osc_f, osc_k;
  real grid_f, grid_k;

  function int bracket_code(int t, real code);
    int low, high, middle;
    low = 0;
    high = grid_codes[t] - 2;
    while (low < high) begin
      middle = (low + high + 1) / 2;
      if (codes[t][middle] < code) low = middle;
      else high = middle - 1;
    end
    return low;
  endfunction

  function int bracket_vc(int t, real vc);
    int low, high, middle;
    low = 0;
    high = grid_vcs[t] - 2;
    while (low < high) begin
      middle = (low + high + 1) / 2;
      if (vcs[t][middle] < vc) low = middle;
      else high = middle - 1;
    end
    return low;
  endfunction

  // Monotone cubic in vc through the table's points, whose slope is the model's Kv. An inner node takes the
  // three-point slope, limited to three times the smaller neighbouring chord so that the cubic stays monotone, and
  // zero where the chords change sign; an end node takes its own chord. fit.py's node_slopes and cubic mirror these.
  real cubic_f, cubic_k;

  function real node_slope(real x_below, real x, real x_above, real f_below, real f, real f_above);
    real below, above, slope, limit;
    below = (f - f_below) / (x - x_below);
    above = (f_above - f) / (x_above - x);
    if (below * above <= 0.0) return 0.0;
    slope = ((x_above - x) * below + (x - x_below) * above) / (x_above - x_below);
    if (below > 0.0) limit = 3.0 * (below < above ? below : above);
    else limit = -3.0 * (below > above ? below : above);
    if (slope > limit) return limit;
    if (slope < -limit) return -limit;
    return slope;
  endfunction

  function void cubic(real low, real high, real f_low, real f_high, real k_low, real k_high, real x);
    real width, chord, fraction, square, third;
    width = high - low;
    chord = (f_high - f_low) / width;
    fraction = (x - low) / width;
    square = 3.0 * chord - 2.0 * k_low - k_high;
    third = k_low + k_high - 2.0 * chord;
    cubic_f = f_low + width * fraction * (k_low + fraction * (square + fraction * third));
    cubic_k = k_low + fraction * (2.0 * square + 3.0 * fraction * third);
  endfunction

  // The table at one temperature, linear in the code between table codes, at vc point v
  function real column_at(int t, int c, real a, int v);
    return freqs[t][c][v] + a * (freqs[t][c+1][v] - freqs[t][c][v]);
  endfunction

  // Cubic in vc inside the grid at one temperature; vc is held at the grid's ends, where the slope is zero
  function void grid_eval(int t, real code, real vc);
    int c, v, last;
    real a, k_low, k_high;
    c = bracket_code(t, code);
    a = (code - codes[t][c]) / (codes[t][c+1] - codes[t][c]);
    last = grid_vcs[t] - 1;
    if (vc < vcs[t][0] || vc > vcs[t][last]) begin
      grid_f = column_at(t, c, a, vc < vcs[t][0] ? 0 : last);
      grid_k = 0.0;
      return;
    end
    v = bracket_vc(t, vc);
    if (v == 0)
      k_low = (column_at(t, c, a, 1) - column_at(t, c, a, 0)) / (vcs[t][1] - vcs[t][0]);
    else
      k_low = node_slope(vcs[t][v-1], vcs[t][v], vcs[t][v+1],
                         column_at(t, c, a, v-1), column_at(t, c, a, v), column_at(t, c, a, v+1));
    if (v + 1 == last)
      k_high = (column_at(t, c, a, last) - column_at(t, c, a, last-1)) / (vcs[t][last] - vcs[t][last-1]);
    else
      k_high = node_slope(vcs[t][v], vcs[t][v+1], vcs[t][v+2],
                          column_at(t, c, a, v), column_at(t, c, a, v+1), column_at(t, c, a, v+2));
    cubic(vcs[t][v], vcs[t][v+1], column_at(t, c, a, v), column_at(t, c, a, v+1), k_low, k_high, vc);
    grid_f = cubic_f;
    grid_k = cubic_k;
  endfunction

  // The model asks for one code at one temperature many times, so the frequency against vc and the cubic's node
  // slopes are kept for the last pair asked. The cache holds only when every temperature has the same vc grid.
  bit cache_valid = 0;
  bit shared_vcs = 0;
  real cache_code, cache_temp;
  real cache_f [0:MAX_VCS-1];
  real cache_k [0:MAX_VCS-1];
  int cache_segment = 0;

  function void check_shared_vcs();
    shared_vcs = table_temps > 0;
    for (int t = 1; t < table_temps; t++) begin
      if (grid_vcs[t] != grid_vcs[0]) shared_vcs = 0;
      else
        for (int v = 0; v < grid_vcs[0]; v++)
          if (vcs[t][v] != vcs[0][v]) shared_vcs = 0;
    end
    cache_valid = 0;
  endfunction

  function void fill_cache(real code, real temperature);
    int t, c, last;
    real a, w, low, high;
    t = 0;
    while (t < table_temps - 2 && temps[t+1] < temperature) t++;
    w = table_temps > 1 ? (temperature - temps[t]) / (temps[t+1] - temps[t]) : 0.0;
    for (int v = 0; v < grid_vcs[0]; v++) begin
      c = bracket_code(t, code);
      a = (code - codes[t][c]) / (codes[t][c+1] - codes[t][c]);
      low = column_at(t, c, a, v);
      if (w != 0.0) begin
        c = bracket_code(t + 1, code);
        a = (code - codes[t+1][c]) / (codes[t+1][c+1] - codes[t+1][c]);
        high = column_at(t + 1, c, a, v);
        low += w * (high - low);
      end
      cache_f[v] = low;
    end
    last = grid_vcs[0] - 1;
    cache_k[0] = (cache_f[1] - cache_f[0]) / (vcs[0][1] - vcs[0][0]);
    cache_k[last] = (cache_f[last] - cache_f[last-1]) / (vcs[0][last] - vcs[0][last-1]);
    for (int v = 1; v < last; v++)
      cache_k[v] = node_slope(vcs[0][v-1], vcs[0][v], vcs[0][v+1], cache_f[v-1], cache_f[v], cache_f[v+1]);
    cache_code = code;
    cache_temp = temperature;
    cache_valid = 1;
  endfunction

  function void osc_eval(real code, real vc, real temperature);
    int t, v, last;
    real f_low, k_low, w;
    real v0, top, base;
    if (table_temps == 0) begin
      // Plan's ring: Kv/f = 1/(vc + 0.51 VDD), a bank of 4.8:1, clamped 30% over the window top
      v0 = 0.51 * vdd;
      base = 1.55e9 / (1.0 + 3.8 * code / 255.0) / (0.5 * vdd + v0);
      top = 1.3 * base * (0.60 * vdd + v0);
      if (vc < 0.0) vc = 0.0;
      osc_f = base * (vc + v0);
      osc_k = base;
      if (osc_f > top) begin
        osc_f = top;
        osc_k = 0.0;
      end
      return;
    end
    if (shared_vcs) begin
      if (!cache_valid || code != cache_code || temperature != cache_temp) fill_cache(code, temperature);
      last = grid_vcs[0] - 1;
      if (vc < vcs[0][0]) begin
        osc_f = cache_f[0];
        osc_k = 0.0;
        return;
      end
      if (vc > vcs[0][last]) begin
        osc_f = cache_f[last];
        osc_k = 0.0;
        return;
      end
      v = cache_segment;
      if (v >= last || vc <= vcs[0][v] || vc > vcs[0][v+1]) begin
        v = bracket_vc(0, vc);
        cache_segment = v;
      end
      cubic(vcs[0][v], vcs[0][v+1], cache_f[v], cache_f[v+1], cache_k[v], cache_k[v+1], vc);
      osc_f = cubic_f;
      osc_k = cubic_k;
      return;
    end
    if (table_temps == 1) begin
      grid_eval(0, code, vc);
      osc_f = grid_f;
      osc_k = grid_k;
      return;
    end
    t = 0;
    while (t < table_temps - 2 && temps[t+1] < temperature) t++;
    grid_eval(t, code, vc);
    f_low = grid_f;
    k_low = grid_k;
    w = (temperature - temps[t]) / (temps[t+1] - temps[t]);
    if (w == 0.0) begin
      osc_f = f_low;
      osc_k = k_low;
      return;
    end
    grid_eval(t + 1, code, vc);
    osc_f = f_low + w * (grid_f - f_low);
    osc_k = k_low + w * (grid_k - k_low);
  endfunction

  function real osc_freq(real code, real vc, real temperature);
    osc_eval(code, vc, temperature);
    return osc_f;
  endfunction

  function real osc_slope(real code, real vc, real temperature);
    osc_eval(code, vc, temperature);
    return osc_k;
  endfunction

  // Control voltage between low and high at which a code runs at a frequency, by bisection; -1 if out of reach
  function automatic real lock_vc_between(real code, real frequency, real temperature, real low, real high);
    real middle;
    if (osc_freq(code, low, temperature) > frequency || osc_freq(code, high, temperature) < frequency) return -1.0;
    repeat (40) begin
      middle = 0.5 * (low + high);
      if (osc_freq(code, middle, temperature) < frequency) low = middle;
      else high = middle;
    end
    return 0.5 * (low + high);
  endfunction

  function automatic real lock_vc(real code, real frequency, real temperature);
    return lock_vc_between(code, frequency, temperature, 0.0, vdd);
  endfunction

  // Filter propagation
  //
  // vc and vcap form a two-node RC network: conductance g between them, conductances gv from vc and gcap from
  // vcap to ground, and constant currents into each node. The solution over a time t is written with the exponentials of the two
  // eigenvalues, so a whole interval is one step however long it is.

  // Results of propagate()
  real next_vc, next_vcap, area_vc;

  // One interval of length t: node capacitances c_vc and c_cap, currents i_vc and i_cap
  function void propagate(real vc, real vcap, real t, real c_vc, real c_cap, real g, real gv, real gcap,
                          real i_vc, real i_cap);
    real a11, a12, a21, a22, b1, b2, trace, det, root, l1, l2, span, z, e, u1, w1;
    real m0, m1, n0, n1, p0, p1, d1, d2, f1, f2, h1, h2;
    if (t <= 0.0) begin
      next_vc = vc;
      next_vcap = vcap;
      area_vc = 0.0;
      return;
    end
    a11 = -(g + gv) / c_vc;
    a12 = g / c_vc;
    a21 = g / c_cap;
    a22 = -(g + gcap) / c_cap;
    b1 = i_vc / c_vc;
    b2 = i_cap / c_cap;
    trace = a11 + a22;
    det = a11 * a22 - a12 * a21;
    root = $sqrt((a11 - a22) * (a11 - a22) + 4.0 * a12 * a21);
    l1 = 0.5 * (trace - root);
    l2 = det / l1;
    span = l1 - l2;

    // exp(l t), t phi1(l t) and t^2 phi2(l t) for each eigenvalue, from one exponential each
    z = l1 * t;
    e = $exp(z);
    m1 = e;
    if (z > -1e-3) begin
      f1 = t * (1.0 + z / 2.0 + z * z / 6.0);
      h1 = t * t * (0.5 + z / 6.0 + z * z / 24.0);
    end else begin
      f1 = (e - 1.0) / l1;
      h1 = (e - 1.0 - z) / (l1 * l1);
    end
    z = l2 * t;
    e = $exp(z);
    m0 = e;
    if (z > -1e-3) begin
      f2 = t * (1.0 + z / 2.0 + z * z / 6.0);
      h2 = t * t * (0.5 + z / 6.0 + z * z / 24.0);
    end else begin
      f2 = (e - 1.0) / l2;
      h2 = (e - 1.0 - z) / (l2 * l2);
    end

    // f(A) = f(l2) I + [f(l1) - f(l2)] / (l1 - l2) (A - l2 I)
    m1 = (m1 - m0) / span;
    n0 = f2;
    n1 = (f1 - f2) / span;
    p0 = h2;
    p1 = (h1 - h2) / span;
    d1 = (a11 - l2) * vc + a12 * vcap;
    d2 = (a11 - l2) * b1 + a12 * b2;
    u1 = a21 * vc + (a22 - l2) * vcap;
    w1 = a21 * b1 + (a22 - l2) * b2;

    // x(t) = E0 x0 + E1 b, and the integral of vc is E1 x0 + E2 b (first row)
    next_vc = m0 * vc + m1 * d1 + n0 * b1 + n1 * d2;
    next_vcap = m0 * vcap + m1 * u1 + n0 * b2 + n1 * w1;
    area_vc = n0 * vc + n1 * d1 + p0 * b1 + p1 * d2;
  endfunction

  // Sampled loop
  //
  // States: vc, vcap, the parked units' voltage, and the fb timing advance in seconds. A unit charge into vc
  // gives the timing response h(t); the sampled open loop is L(z) = Icp sum h(nT) z^-n = Icp c (zI - F)^-1 F b
  // with F = exp(A T), and the continuous one is Icp fref c (sI - A)^-1 b.

  real sys [0:3][0:3];
  real step_matrix [0:3][0:3];
  real sys_b [0:3];

  function automatic void loop_system(real c2, real c1, real r2, real c_park, real tau_park, real kv, real f_out);
    real g, gp;
    g = 1.0 / r2;
    gp = c_park > 0.0 ? c_park / tau_park : 0.0;
    for (int i = 0; i < 4; i++) begin
      sys_b[i] = 0.0;
      for (int j = 0; j < 4; j++) sys[i][j] = 0.0;
    end
    sys[0][0] = -g / c2;
    sys[0][1] = g / c2;
    sys[1][0] = g / c1;
    sys[1][1] = -(g + gp) / c1;
    sys[1][2] = gp / c1;
    if (c_park > 0.0) begin
      sys[2][1] = gp / c_park;
      sys[2][2] = -gp / c_park;
    end
    sys[3][0] = kv / f_out;
    sys_b[0] = 1.0 / c2;
  endfunction

  // exp(sys * t) into step_matrix, by scaling and squaring a Taylor series
  function void expm(real t);
    real scaled [0:3][0:3];
    real term [0:3][0:3];
    real work [0:3][0:3];
    real norm, row;
    int squarings;
    norm = 0.0;
    for (int i = 0; i < 4; i++) begin
      row = 0.0;
      for (int j = 0; j < 4; j++) row += (sys[i][j] * t < 0.0 ? -sys[i][j] * t : sys[i][j] * t);
      if (row > norm) norm = row;
    end
    squarings = 0;
    while (norm > 0.25) begin
      norm /= 2.0;
      squarings++;
    end
    for (int i = 0; i < 4; i++)
      for (int j = 0; j < 4; j++) begin
        scaled[i][j] = sys[i][j] * t / (2.0 ** squarings);
        term[i][j] = (i == j) ? 1.0 : 0.0;
        step_matrix[i][j] = term[i][j];
      end
    for (int k = 1; k <= 14; k++) begin
      for (int i = 0; i < 4; i++)
        for (int j = 0; j < 4; j++) begin
          work[i][j] = 0.0;
          for (int m = 0; m < 4; m++) work[i][j] += term[i][m] * scaled[m][j];
        end
      for (int i = 0; i < 4; i++)
        for (int j = 0; j < 4; j++) begin
          term[i][j] = work[i][j] / k;
          step_matrix[i][j] += term[i][j];
        end
    end
    repeat (squarings) begin
      for (int i = 0; i < 4; i++)
        for (int j = 0; j < 4; j++) begin
          work[i][j] = 0.0;
          for (int m = 0; m < 4; m++) work[i][j] += step_matrix[i][m] * step_matrix[m][j];
        end
      for (int i = 0; i < 4; i++)
        for (int j = 0; j < 4; j++) step_matrix[i][j] = work[i][j];
    end
  endfunction

  // Timing response c (zI - M)^-1 v at a complex z, M = step_matrix (sampled) or sys (continuous), into gain_re
  // and gain_im. The timing state only integrates vc, so the solve is over the three filter states and the timing
  // follows from them.
  real gain_re, gain_im;
  real mr [0:2][0:2];
  real mi [0:2][0:2];
  real vr [0:2];
  real vi [0:2];

  function void resolvent(real z_re, real z_im, bit sampled);
    real pr, pi, mag, fr, fi, tr, ti, wr, dr, di;
    int pivot;
    for (int i = 0; i < 3; i++) begin
      for (int j = 0; j < 3; j++) begin
        mr[i][j] = -(sampled ? step_matrix[i][j] : sys[i][j]);
        mi[i][j] = 0.0;
      end
      mr[i][i] += z_re;
      mi[i][i] += z_im;
      vr[i] = 0.0;
      if (sampled)
        for (int m = 0; m < 4; m++) vr[i] += step_matrix[i][m] * sys_b[m];
      else
        vr[i] = sys_b[i];
      vi[i] = 0.0;
    end

    // Gaussian elimination with partial pivoting
    for (int k = 0; k < 3; k++) begin
      pivot = k;
      for (int i = k + 1; i < 3; i++)
        if (mr[i][k] * mr[i][k] + mi[i][k] * mi[i][k] > mr[pivot][k] * mr[pivot][k] + mi[pivot][k] * mi[pivot][k])
          pivot = i;
      if (pivot != k) begin
        for (int j = 0; j < 3; j++) begin
          tr = mr[k][j]; mr[k][j] = mr[pivot][j]; mr[pivot][j] = tr;
          ti = mi[k][j]; mi[k][j] = mi[pivot][j]; mi[pivot][j] = ti;
        end
        tr = vr[k]; vr[k] = vr[pivot]; vr[pivot] = tr;
        ti = vi[k]; vi[k] = vi[pivot]; vi[pivot] = ti;
      end
      pr = mr[k][k];
      pi = mi[k][k];
      mag = pr * pr + pi * pi;
      for (int i = k + 1; i < 3; i++) begin
        fr = (mr[i][k] * pr + mi[i][k] * pi) / mag;
        fi = (mi[i][k] * pr - mr[i][k] * pi) / mag;
        for (int j = k; j < 3; j++) begin
          mr[i][j] -= fr * mr[k][j] - fi * mi[k][j];
          mi[i][j] -= fr * mi[k][j] + fi * mr[k][j];
        end
        vr[i] -= fr * vr[k] - fi * vi[k];
        vi[i] -= fr * vi[k] + fi * vr[k];
      end
    end
    for (int k = 2; k >= 0; k--) begin
      tr = vr[k];
      ti = vi[k];
      for (int j = k + 1; j < 3; j++) begin
        tr -= mr[k][j] * vr[j] - mi[k][j] * vi[j];
        ti -= mr[k][j] * vi[j] + mi[k][j] * vr[j];
      end
      pr = mr[k][k];
      pi = mi[k][k];
      mag = pr * pr + pi * pi;
      vr[k] = (tr * pr + ti * pi) / mag;
      vi[k] = (ti * pr - tr * pi) / mag;
    end

    // Timing: (z - 1) y3 = w3 + r y (sampled), or s y3 = k y0 (continuous)
    if (sampled) begin
      wr = 0.0;
      for (int m = 0; m < 4; m++) wr += step_matrix[3][m] * sys_b[m];
      tr = wr;
      ti = 0.0;
      for (int j = 0; j < 3; j++) begin
        tr += step_matrix[3][j] * vr[j];
        ti += step_matrix[3][j] * vi[j];
      end
      dr = z_re - 1.0;
      di = z_im;
    end else begin
      tr = sys[3][0] * vr[0];
      ti = sys[3][0] * vi[0];
      dr = z_re;
      di = z_im;
    end
    mag = dr * dr + di * di;
    gain_re = (tr * dr + ti * di) / mag;
    gain_im = (ti * dr - tr * di) / mag;
  endfunction

  // Open-loop gain at angular frequency w for pump current icp_a; sets gain_re, gain_im
  function void open_loop(real w, real icp_a, bit sampled);
    if (sampled) begin
      resolvent($cos(w * REF_PERIOD), $sin(w * REF_PERIOD), 1);
      gain_re *= icp_a;
      gain_im *= icp_a;
    end else begin
      resolvent(0.0, w, 0);
      gain_re *= icp_a / REF_PERIOD;
      gain_im *= icp_a / REF_PERIOD;
    end
  endfunction

  function real open_magnitude(real w, real icp_a, bit sampled);
    open_loop(w, icp_a, sampled);
    return $sqrt(gain_re * gain_re + gain_im * gain_im);
  endfunction

  function real closed_magnitude(real w, real icp_a, bit sampled);
    real dr, mag;
    open_loop(w, icp_a, sampled);
    dr = 1.0 + gain_re;
    mag = $sqrt((gain_re * gain_re + gain_im * gain_im) / (dr * dr + gain_im * gain_im));
    return mag;
  endfunction

  localparam real PI = 3.141592653589793;
  localparam real W_LOW = 2.0 * PI * 10e3;
  localparam real W_NYQUIST = PI / REF_PERIOD;

  // Crossover of |L| = 1 in Hz by bisection in log frequency, since |L| falls monotonically for this filter;
  // -1 if |L| is below 1 at 10 kHz or above 1 at Nyquist
  function real crossover_hz(real icp_a, bit sampled);
    real low, high, middle;
    low = W_LOW;
    high = W_NYQUIST * 0.999999;
    if (open_magnitude(low, icp_a, sampled) < 1.0 || open_magnitude(high, icp_a, sampled) > 1.0) return -1.0;
    repeat (18) begin
      middle = $sqrt(low * high);
      if (open_magnitude(middle, icp_a, sampled) < 1.0) high = middle;
      else low = middle;
    end
    return $sqrt(low * high) / (2.0 * PI);
  endfunction

  // Phase margin in degrees at the crossover
  function real margin_deg(real crossover, real icp_a, bit sampled);
    real angle;
    open_loop(2.0 * PI * crossover, icp_a, sampled);
    angle = $atan2(gain_im, gain_re) * 180.0 / PI;
    return angle <= 0.0 ? 180.0 + angle : angle - 180.0;
  endfunction

  // Closed-loop -3 dB frequency in Hz. |T| stays above 1/sqrt(2) wherever |L| > 1 + sqrt(2), so the scan starts
  // there and climbs in 15% steps to the first point below, which bisection then refines. -1 if the start cannot
  // be found; Nyquist if |T| never falls.
  function real bandwidth_hz(real icp_a, bit sampled);
    real low, high, middle, limit, w;
    limit = $sqrt(0.5);
    low = W_LOW;
    high = W_NYQUIST * 0.999999;
    if (open_magnitude(low, icp_a, sampled) < 1.0 + $sqrt(2.0)) return -1.0;
    if (open_magnitude(high, icp_a, sampled) < 1.0 + $sqrt(2.0)) begin
      repeat (12) begin
        middle = $sqrt(low * high);
        if (open_magnitude(middle, icp_a, sampled) < 1.0 + $sqrt(2.0)) high = middle;
        else low = middle;
      end
    end
    w = low;
    while (w < W_NYQUIST) begin
      high = w * 1.15 < W_NYQUIST * 0.999999 ? w * 1.15 : W_NYQUIST * 0.999999;
      if (closed_magnitude(high, icp_a, sampled) < limit) begin
        low = w;
        repeat (12) begin
          middle = $sqrt(low * high);
          if (closed_magnitude(middle, icp_a, sampled) < limit) high = middle;
          else low = middle;
        end
        return $sqrt(low * high) / (2.0 * PI);
      end
      if (high >= W_NYQUIST * 0.999999) break;
      w = high;
    end
    return W_NYQUIST / (2.0 * PI);
  endfunction

  // Filter legs that icp turns on. The admittance at vc adds up leg by leg, with the loss and capacitance of every
  // leg off as the base, so the off legs' loss at the loop's frequencies is carried in R2.
  function automatic real r2_conductance(int icp);
    real g = 1.0 / r2_legs_off_ohm;
    for (int k = 0; k < 5; k++) if ((icp >> k) & 1) g += 1.0 / r2_leg_ohm[k];
    return g;
  endfunction

  function automatic real c2_capacitance(int icp);
    real c = c2_legs_off_f;
    for (int k = 0; k < 5; k++) if ((icp >> k) & 1) c += c2_leg_f[k];
    return c;
  endfunction

  // The loop at ratio n, code and vc: filter from the legs that the slice code turns on, Kv from the table
  function automatic void loop_at(int n, real code, real vc, real temperature);
    real c1, c2, r2, c_park, kv;
    c1 = n * c1_unit_f;
    c2 = c2_capacitance(n);
    r2 = 1.0 / r2_conductance(n);
    c_park = (20 - n) * c1_unit_f;
    kv = osc_slope(code, vc, temperature);
    loop_system(c2, c1, r2, c_park, park_tau_s, kv, n / REF_PERIOD);
    expm(REF_PERIOD);
  endfunction

  // Pump conductance of the slices that icp turns on, each through its own measured R1
  function automatic real pump_up_siemens(int icp);
    real g = 0.0;
    for (int k = 0; k < 5; k++) if ((icp >> k) & 1) g += 1.0 / r1_up_slice_ohm[k];
    return g;
  endfunction

  function automatic real pump_dn_siemens(int icp);
    real g = 0.0;
    for (int k = 0; k < 5; k++) if ((icp >> k) & 1) g += 1.0 / r1_dn_slice_ohm[k];
    return g;
  endfunction

  function automatic real pump_up_a(int n, real vc);
    return (vdd - vc) * pump_up_siemens(n);
  endfunction

  function automatic real pump_dn_a(int n, real vc);
    return vc * pump_dn_siemens(n);
  endfunction

  // One row of an extra-charge table at a lead, linear between the fitted leads and held beyond the last
  function automatic real extra_at(int n, int share, real lead);
    real part;
    int k;
    if (lead <= charge_leads[0]) return n == 20 ? pump_extra_n20_c[share][0] : pump_extra_n10_c[share][0];
    if (lead >= charge_leads[CHARGE_POINTS-1])
      return n == 20 ? pump_extra_n20_c[share][CHARGE_POINTS-1] : pump_extra_n10_c[share][CHARGE_POINTS-1];
    k = 0;
    while (charge_leads[k+1] < lead) k++;
    part = (lead - charge_leads[k]) / (charge_leads[k+1] - charge_leads[k]);
    if (n == 20) return pump_extra_n20_c[share][k] + part * (pump_extra_n20_c[share][k+1] - pump_extra_n20_c[share][k]);
    return pump_extra_n10_c[share][k] + part * (pump_extra_n10_c[share][k+1] - pump_extra_n10_c[share][k]);
  endfunction

  // The pump's extra charge at a lead and vc: linear in vc between the sweeps and held beyond them, and linear in
  // the ratio between N = 10 and N = 20
  function automatic real pump_extra_c(real lead, int n, real vc);
    real weight, share, part, at20, at10;
    int j;
    weight = n <= 10 ? 0.0 : n >= 20 ? 1.0 : (n - 10) / 10.0;
    share = vc / vdd;
    if (share <= charge_shares[0]) begin
      at20 = extra_at(20, 0, lead);
      at10 = extra_at(10, 0, lead);
    end else if (share >= charge_shares[CHARGE_VCS-1]) begin
      at20 = extra_at(20, CHARGE_VCS-1, lead);
      at10 = extra_at(10, CHARGE_VCS-1, lead);
    end else begin
      j = 0;
      while (charge_shares[j+1] < share) j++;
      part = (share - charge_shares[j]) / (charge_shares[j+1] - charge_shares[j]);
      at20 = extra_at(20, j, lead) + part * (extra_at(20, j+1, lead) - extra_at(20, j, lead));
      at10 = extra_at(10, j, lead) + part * (extra_at(10, j+1, lead) - extra_at(10, j, lead));
    end
    return at10 + weight * (at20 - at10);
  endfunction

  // Small-signal pump current at lock: the down current of the slices that are on, since dn carries the phase at
  // lock, times the gain at lock, linear in vc between the sweeps and held beyond them, and linear in the ratio
  function automatic real gain_at(int n, real vc);
    real share, part;
    int j;
    share = vc / vdd;
    if (share <= charge_shares[0]) return n == 20 ? pump_lock_gain_n20[0] : pump_lock_gain_n10[0];
    if (share >= charge_shares[CHARGE_VCS-1])
      return n == 20 ? pump_lock_gain_n20[CHARGE_VCS-1] : pump_lock_gain_n10[CHARGE_VCS-1];
    j = 0;
    while (charge_shares[j+1] < share) j++;
    part = (share - charge_shares[j]) / (charge_shares[j+1] - charge_shares[j]);
    if (n == 20) return pump_lock_gain_n20[j] + part * (pump_lock_gain_n20[j+1] - pump_lock_gain_n20[j]);
    return pump_lock_gain_n10[j] + part * (pump_lock_gain_n10[j+1] - pump_lock_gain_n10[j]);
  endfunction

  function automatic real pump_lock_a(int n, real vc);
    real weight;
    weight = n <= 10 ? 0.0 : n >= 20 ? 1.0 : (n - 10) / 10.0;
    return pump_dn_a(n, vc) * (gain_at(10, vc) + weight * (gain_at(20, vc) - gain_at(10, vc)));
  endfunction

  // Deposit estimates
  //
  // After the doctoral dissertation on single-event transients in phase-locked loops, Chapter IX and Appendix A
  // (section B), for the charge q that reaches vc. The pump's ideal recovery time is q/Icp (Table IX-2, with tSET
  // small against it), vc steps by q/(C1 + C2) once the charge has shared out (IX-4), which moves the output by
  // fe = Kv q/(C1 + C2) (IX-5). The worst single period then errs by fe / (flock (flock +- fe)) in time, which is
  // (IX-6) over 2 pi flock, and the critical time constant is beta flock / wn^2 (IX-7), with
  // wn^2 = Icp Kv beta / (C1 + C2) for Kv in Hz/V. The dissertation takes a constant pump current through the
  // recovery. Our pump answers in proportion to the phase error, so the peak displacement and the settling come
  // from the sampled closed loop driven by the charge, and the settling already holds the recovery, so nothing is
  // added to it.

  real deposit_peak_s, deposit_settle_cycles;

  // Closed-loop response to a charge q into vc and an fb timing advance kick, landing `after` seconds past a
  // reference edge, seen at every output edge of ratio n (pump current icp_a). The pump acts at the reference
  // edges. Recovery counts reference edges from the landing to the last output edge outside 5 % of the peak, plus
  // one, as the loop bench counts the transistors' recovery.
  function automatic void closed_response(real q, real kick, real icp_a, int n, real after, int cycles);
    real x [0:3];
    real y [0:3];
    real error, peak, size;
    int offset, first_edge, last_out;
    expm(REF_PERIOD / n);
    offset = $rtoi(after / REF_PERIOD * n + 0.5) % n;
    peak = 0.0;
    last_out = -1;
    for (int pass = 0; pass < 2; pass++) begin
      for (int i = 0; i < 4; i++) x[i] = q * sys_b[i];
      x[3] += kick;
      for (int point = 1; point <= cycles * n; point++) begin
        for (int i = 0; i < 4; i++) begin
          y[i] = 0.0;
          for (int m = 0; m < 4; m++) y[i] += step_matrix[i][m] * x[m];
        end
        for (int i = 0; i < 4; i++) x[i] = y[i];
        size = x[3] < 0.0 ? -x[3] : x[3];
        if (pass == 0 && size > peak) peak = size;
        if (pass == 1 && size > 0.05 * peak) last_out = point;
        // At a reference first_edge the fb first_edge's advance is a phase error of the opposite sign, which the pump answers
        if ((offset + point) % n == 0) begin
          error = -x[3];
          for (int i = 0; i < 4; i++) x[i] += icp_a * error * sys_b[i];
        end
      end
    end
    deposit_peak_s = peak;
    // reference edges up to the last output first_edge outside the band
    first_edge = (n - offset) % n;
    if (first_edge == 0) first_edge = n;
    deposit_settle_cycles = last_out < first_edge ? 1 : (last_out - first_edge) / n + 2;
    if (last_out < 0) deposit_settle_cycles = 0;
  endfunction

  // Chapter IX's figures for a charge q on vc at pump current icp_a, capacitance c, gain kv_hz_v and lock frequency
  real ix_trec_s, ix_step_v, ix_fe_hz, ix_period_error_s, ix_tau_crit_s;

  function automatic void chapter_ix(real q, real icp_a, real c, real kv_hz_v, real f_lock, int n);
    real size, wn2;
    size = q < 0.0 ? -q : q;
    ix_trec_s = size / icp_a;
    ix_step_v = size / c;
    ix_fe_hz = kv_hz_v * ix_step_v;
    wn2 = icp_a * kv_hz_v / (n * c);
    // the plus sign for charge into the filter, which raises the frequency
    ix_period_error_s = ix_fe_hz / (f_lock * (f_lock + (q >= 0.0 ? ix_fe_hz : -ix_fe_hz)));
    ix_tau_crit_s = f_lock / (n * wn2);
  endfunction

endpackage
