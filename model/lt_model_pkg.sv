`timescale 1ns / 1fs

// simulation time in seconds, declared in every module. verilator 5.046 truncates $realtime to
// whole time units inside an expression, so it is copied to a variable first
`define LT_NOW function automatic real now_s(); real t; t = $realtime; return t * 1.0e-9; endfunction

package lt_model_pkg;

  timeunit 1ns;
  timeprecision 1fs;

  localparam int MAX_POINTS = 64;
  localparam real NS = 1.0e-9;

  // block tables
  real ring_v[0:15][0:MAX_POINTS-1];
  real ring_f[0:15][0:MAX_POINTS-1];
  int ring_count[0:15];
  real pump_v[0:15][0:MAX_POINTS-1];
  real pump_up[0:15][0:MAX_POINTS-1];
  real pump_dn[0:15][0:MAX_POINTS-1];
  int pump_count[0:15];
  real div_delay[0:31];

  // scalars
  real vdd, vlo, v1, vmid, v2, vhi;
  real thr_vlo, thr_v1, thr_v2, thr_vhi;
  real pfd_reset, phwin_threshold;
  real r2, c2, c1, r3, c3;
  real force_settle, bias_settle;
  real force_tau = 1.0e-6;
  bit loaded = 0;

  // filter modes: node voltages (in, c2, vctrl) = sum of mode_vec[node][k] * coordinate k
  real mode_rate[0:2];
  real mode_vec[0:2][0:2];
  real mode_inv[0:2][0:2];
  real mode_drive[0:2];

  // the filter's present trajectory, written by lt_lpf_m only
  real traj_t0 = 0.0;
  bit traj_forced = 1'b1;
  real traj_target = 0.0;
  real traj_i = 0.0;
  real traj_s0 = 0.0, traj_s1 = 0.0, traj_s2 = 0.0;
  int traj_id = 0;

  // reader state
  int read_fd;
  string read_file;
  int read_line;
  bit read_data_seen;
  bit read_blank_seen;
  string token[0:7];
  int token_count;

  task automatic fail(string message);
    $display("model error: %s:%0d: %s", read_file, read_line, message);
    $fatal(1, "model tables");
  endtask

  task automatic table_open(string dir, string name);
    read_file = {dir, "/", name};
    read_line = 0;
    read_data_seen = 0;
    read_blank_seen = 0;
    read_fd = $fopen(read_file, "r");
    if (read_fd == 0) begin
      $display("model error: %s: missing or unreadable", read_file);
      $fatal(1, "model tables");
    end
  endtask

  function automatic bit is_space(byte c);
    return c == 8'd32 || c == 8'd9 || c == 8'd13 || c == 8'd10;
  endfunction

  // fills token[] from the next data line; 0 at the end of the file
  task automatic table_next(output bit got);
    string line;
    int status, start, i;
    got = 0;
    while (!got) begin
      line = "";
      status = $fgets(line, read_fd);
      if (status == 0 || line.len() == 0) begin
        $fclose(read_fd);
        return;
      end
      read_line++;
      start = 0;
      while (start < line.len() && is_space(line[start])) start++;
      if (start == line.len()) read_blank_seen = 1;
      else if (line[start] == "#") begin
        if (read_data_seen) fail("comment after the first data line");
      end else begin
        if (read_blank_seen) fail("blank line inside the table");
        token_count = 0;
        start = -1;
        for (i = 0; i <= line.len(); i++) begin
          if (i == line.len() || is_space(line[i])) begin
            if (start >= 0) begin
              if (token_count == 8) fail("too many fields");
              token[token_count] = line.substr(start, i - 1);
              token_count++;
              start = -1;
            end
          end else if (start < 0) start = i;
        end
        read_data_seen = 1;
        got = 1;
      end
    end
  endtask

  function automatic bit is_digit(byte c);
    return c >= "0" && c <= "9";
  endfunction

  // decimal number with optional sign, fraction and exponent; nan and inf are refused
  function automatic bit is_number(string s);
    int i, digits;
    i = 0;
    digits = 0;
    if (s.len() == 0) return 0;
    if (s[0] == "+" || s[0] == "-") i++;
    while (i < s.len() && is_digit(s[i])) begin i++; digits++; end
    if (i < s.len() && s[i] == ".") begin
      i++;
      while (i < s.len() && is_digit(s[i])) begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < s.len() && (s[i] == "e" || s[i] == "E")) begin
      i++;
      if (i < s.len() && (s[i] == "+" || s[i] == "-")) i++;
      digits = 0;
      while (i < s.len() && is_digit(s[i])) begin i++; digits++; end
      if (digits == 0) return 0;
    end
    return i == s.len();
  endfunction

  function automatic bit is_integer(string s);
    int i;
    if (s.len() == 0) return 0;
    for (i = 0; i < s.len(); i++) if (!is_digit(s[i])) return 0;
    return 1;
  endfunction

  task automatic field_real(int index, output real value);
    string text;
    text = token[index];
    if (!is_number(token[index])) fail($sformatf("field %0d '%s' is not a number", index + 1, token[index]));
    value = text.atoreal();
    if (value != value || value > 1.0e300 || value < -1.0e300)
      fail($sformatf("field %0d '%s' is not finite", index + 1, token[index]));
  endtask

  task automatic field_int(int index, int low, int high, output int value);
    string text;
    text = token[index];
    if (!is_integer(token[index])) fail($sformatf("field %0d '%s' is not an integer", index + 1, token[index]));
    value = text.atoi();
    if (value < low || value > high)
      fail($sformatf("field %0d is %0d, outside %0d..%0d", index + 1, value, low, high));
  endtask

  task automatic expect_fields(int count);
    if (token_count != count)
      fail($sformatf("%0d fields where %0d are needed", token_count, count));
  endtask

  // a step run at one band, code and ratio needs only those; -1 needs every one
  int only_band = -1;
  int only_code = -1;
  int only_ratio = -1;

  // scalars; the step run has no comparators, phase window, force or bias start, so it can go without
  // theirs (placeholders that rise, so the order checks hold)
  function automatic bit step_unused(int index);
    return (index >= 6 && index <= 9) || index == 11 || index == 17 || index == 18;
  endfunction

  string scalar_name[0:18];
  real scalar_value[0:18];
  bit scalar_seen[0:18];

  task automatic load_scalars(string dir);
    bit got;
    int i, k;
    real value;
    scalar_name[0] = "vdd"; scalar_name[1] = "vlo"; scalar_name[2] = "v1"; scalar_name[3] = "vmid";
    scalar_name[4] = "v2"; scalar_name[5] = "vhi"; scalar_name[6] = "thr_vlo"; scalar_name[7] = "thr_v1";
    scalar_name[8] = "thr_v2"; scalar_name[9] = "thr_vhi"; scalar_name[10] = "pfd_reset";
    scalar_name[11] = "phwin_threshold"; scalar_name[12] = "r2"; scalar_name[13] = "c2";
    scalar_name[14] = "c1"; scalar_name[15] = "r3"; scalar_name[16] = "c3";
    scalar_name[17] = "force_settle"; scalar_name[18] = "bias_settle";
    for (i = 0; i < 19; i++) scalar_seen[i] = 0;
    table_open(dir, "scalars.txt");
    table_next(got);
    while (got) begin
      expect_fields(2);
      field_real(1, value);
      k = -1;
      for (i = 0; i < 19; i++) if (token[0] == scalar_name[i]) k = i;
      if (k >= 0) begin
        if (scalar_seen[k]) fail({"second value for ", scalar_name[k]});
        scalar_seen[k] = 1;
        scalar_value[k] = value;
      end
      table_next(got);
    end
    read_line = 0;
    for (i = 0; i < 19; i++)
      if (!scalar_seen[i] && !(only_band >= 0 && step_unused(i))) fail({"no value for ", scalar_name[i]});
      else if (!scalar_seen[i]) scalar_value[i] = 1.0e-10 * (i + 1);
    for (i = 0; i < 19; i++)
      if (i != 11 && scalar_value[i] <= 0.0) fail({scalar_name[i], " must be positive"});
    vdd = scalar_value[0]; vlo = scalar_value[1]; v1 = scalar_value[2]; vmid = scalar_value[3]; v2 = scalar_value[4]; vhi = scalar_value[5];
    thr_vlo = scalar_value[6]; thr_v1 = scalar_value[7]; thr_v2 = scalar_value[8]; thr_vhi = scalar_value[9];
    pfd_reset = scalar_value[10]; phwin_threshold = scalar_value[11];
    r2 = scalar_value[12]; c2 = scalar_value[13]; c1 = scalar_value[14]; r3 = scalar_value[15]; c3 = scalar_value[16];
    force_settle = scalar_value[17]; bias_settle = scalar_value[18];
    if (!(vlo < v1 && v1 < vmid && vmid < v2 && v2 < vhi && vhi < vdd))
      fail("taps must rise vlo < v1 < vmid < v2 < vhi < vdd");
    if (!(thr_vlo < thr_v1 && thr_v1 < thr_v2 && thr_v2 < thr_vhi))
      fail("trip points must rise thr_vlo < thr_v1 < thr_v2 < thr_vhi");
    if (phwin_threshold <= 0.0 || phwin_threshold > 10.0e-9) fail("phwin_threshold outside 0..10 ns");
    if (pfd_reset > 2.0e-9) fail("pfd_reset above 2 ns");
  endtask

  // ring.txt and pump.txt: one curve per band or code, sorted by index and then vctrl
  task automatic load_ring(string dir);
    bit got;
    int band, last, n, i;
    real volt, freq;
    for (i = 0; i < 16; i++) ring_count[i] = 0;
    last = -1;
    table_open(dir, "ring.txt");
    table_next(got);
    while (got) begin
      expect_fields(3);
      field_int(0, 0, 15, band);
      field_real(1, volt);
      field_real(2, freq);
      if (band < last) fail("bands out of order");
      if (band != last && ring_count[band] != 0) fail("band appears twice");
      n = ring_count[band];
      if (n > 0 && volt <= ring_v[band][n - 1]) fail("vctrl not rising within the band");
      if (freq <= 0.0) fail("frequency must be positive");
      if (n == MAX_POINTS) fail("too many points in the band");
      ring_v[band][n] = volt;
      ring_f[band][n] = freq;
      ring_count[band] = n + 1;
      last = band;
      table_next(got);
    end
    for (i = 0; i < 16; i++)
      if (only_band < 0 || i == only_band)
        check_curve("band", i, ring_count[i], ring_v[i][0], ring_v[i][ring_count[i] > 0 ? ring_count[i] - 1 : 0]);
  endtask

  task automatic check_curve(string what, int index, int count, real first, real last);
    read_line = 0;
    if (count < 5) fail($sformatf("%s %0d has %0d points, fewer than five", what, index, count));
    if (first > vlo + 5.0e-3 || last < vhi - 5.0e-3)
      fail($sformatf("%s %0d spans %.3f..%.3f V, not the window %.3f..%.3f V", what, index, first, last, vlo, vhi));
  endtask

  task automatic load_pump(string dir);
    bit got;
    int code, last, n, i;
    real volt, up, down;
    for (i = 0; i < 16; i++) pump_count[i] = 0;
    last = 0;
    table_open(dir, "pump.txt");
    table_next(got);
    while (got) begin
      expect_fields(4);
      field_int(0, 1, 15, code);
      field_real(1, volt);
      field_real(2, up);
      field_real(3, down);
      if (code < last) fail("codes out of order");
      if (code != last && pump_count[code] != 0) fail("code appears twice");
      n = pump_count[code];
      if (n > 0 && volt <= pump_v[code][n - 1]) fail("vctrl not rising within the code");
      if (up <= 0.0 || down <= 0.0 || up > 1.0e-3 || down > 1.0e-3) fail("current outside 0..1 mA");
      if (n == MAX_POINTS) fail("too many points for the code");
      pump_v[code][n] = volt;
      pump_up[code][n] = up;
      pump_dn[code][n] = down;
      pump_count[code] = n + 1;
      last = code;
      table_next(got);
    end
    for (i = 1; i < 16; i++)
      if (only_code < 0 || i == only_code)
        check_curve("code", i, pump_count[i], pump_v[i][0], pump_v[i][pump_count[i] > 0 ? pump_count[i] - 1 : 0]);
  endtask

  bit ratio_seen[0:31];

  task automatic load_divider(string dir);
    bit got;
    int n, i;
    real delay;
    for (i = 0; i < 32; i++) ratio_seen[i] = 0;
    table_open(dir, "divider.txt");
    table_next(got);
    while (got) begin
      expect_fields(2);
      field_int(0, 12, 24, n);
      field_real(1, delay);
      if (ratio_seen[n]) fail("ratio appears twice");
      if (delay < 0.0 || delay > 5.0e-9) fail("delay outside 0..5 ns");
      ratio_seen[n] = 1;
      div_delay[n] = delay;
      table_next(got);
    end
    read_line = 0;
    for (i = 12; i <= 24; i++)
      if (!ratio_seen[i] && (only_ratio < 0 || i == only_ratio)) fail($sformatf("no delay for N = %0d", i));
    if (only_ratio >= 0)
      for (i = 0; i < 32; i++) div_delay[i] = div_delay[only_ratio];
    for (i = 25; i < 32; i++) div_delay[i] = div_delay[24];
    for (i = 0; i < 12; i++) div_delay[i] = div_delay[12];
  endtask

  // filter modes: one rate is zero (charge), two are real and negative
  real mode_tmp[0:2][0:2];

  task automatic filter_modes();
    real g2, g3, a, b, root, det;
    int i, j;
    g2 = 1.0 / r2;
    g3 = 1.0 / r3;
    a = (g2 + g3) / c1 + g2 / c2 + g3 / c3;
    b = g2 * g3 * (c1 + c2 + c3) / (c1 * c2 * c3);
    root = $sqrt(a * a - 4.0 * b);
    mode_rate[0] = 0.0;
    mode_rate[1] = (-a + root) / 2.0;
    mode_rate[2] = (-a - root) / 2.0;
    for (j = 0; j < 3; j++) begin
      mode_vec[0][j] = 1.0;
      mode_vec[1][j] = g2 / (g2 + mode_rate[j] * c2);
      mode_vec[2][j] = g3 / (g3 + mode_rate[j] * c3);
    end
    for (i = 0; i < 3; i++) for (j = 0; j < 3; j++) mode_tmp[i][j] = mode_vec[i][j];
    det = mode_tmp[0][0] * (mode_tmp[1][1] * mode_tmp[2][2] - mode_tmp[1][2] * mode_tmp[2][1])
        - mode_tmp[0][1] * (mode_tmp[1][0] * mode_tmp[2][2] - mode_tmp[1][2] * mode_tmp[2][0])
        + mode_tmp[0][2] * (mode_tmp[1][0] * mode_tmp[2][1] - mode_tmp[1][1] * mode_tmp[2][0]);
    mode_inv[0][0] = (mode_tmp[1][1] * mode_tmp[2][2] - mode_tmp[1][2] * mode_tmp[2][1]) / det;
    mode_inv[0][1] = (mode_tmp[0][2] * mode_tmp[2][1] - mode_tmp[0][1] * mode_tmp[2][2]) / det;
    mode_inv[0][2] = (mode_tmp[0][1] * mode_tmp[1][2] - mode_tmp[0][2] * mode_tmp[1][1]) / det;
    mode_inv[1][0] = (mode_tmp[1][2] * mode_tmp[2][0] - mode_tmp[1][0] * mode_tmp[2][2]) / det;
    mode_inv[1][1] = (mode_tmp[0][0] * mode_tmp[2][2] - mode_tmp[0][2] * mode_tmp[2][0]) / det;
    mode_inv[1][2] = (mode_tmp[0][2] * mode_tmp[1][0] - mode_tmp[0][0] * mode_tmp[1][2]) / det;
    mode_inv[2][0] = (mode_tmp[1][0] * mode_tmp[2][1] - mode_tmp[1][1] * mode_tmp[2][0]) / det;
    mode_inv[2][1] = (mode_tmp[0][1] * mode_tmp[2][0] - mode_tmp[0][0] * mode_tmp[2][1]) / det;
    mode_inv[2][2] = (mode_tmp[0][0] * mode_tmp[1][1] - mode_tmp[0][1] * mode_tmp[1][0]) / det;
    for (i = 0; i < 3; i++) mode_drive[i] = mode_inv[i][0] / c1;

    // first-order force path: the largest tap step (0 to vmid at start) settles to 5 mV in force_settle
    force_tau = force_settle / $ln(vmid / 5.0e-3);
  endtask

  task automatic load_tables(string dir);
    load_scalars(dir);
    load_ring(dir);
    load_pump(dir);
    load_divider(dir);
    filter_modes();
    loaded = 1;
  endtask

  // piecewise-linear curves
  // outside the table the end segments are extended: the control device turns off slowly below vlo,
  // and above vhi the pump's headroom (not the ring) sets the control limit
  function automatic real ring_freq(int band, real volt);
    int n, k;
    real f;
    n = ring_count[band];
    k = 1;
    while (k < n - 1 && volt > ring_v[band][k]) k++;
    f = ring_f[band][k - 1] + (ring_f[band][k] - ring_f[band][k - 1]) *
        (volt - ring_v[band][k - 1]) / (ring_v[band][k] - ring_v[band][k - 1]);
    return f > 0.5 * ring_f[band][0] ? f : 0.5 * ring_f[band][0];
  endfunction

  function automatic real pump_current(int code, real volt, bit up);
    int n, k;
    real a, b, i, volt_in;
    if (code == 0) return 0.0;
    n = pump_count[code];
    volt_in = volt;
    if (volt_in < pump_v[code][0]) volt_in = pump_v[code][0];
    if (volt_in > pump_v[code][n - 1]) volt_in = pump_v[code][n - 1];
    k = 1;
    while (k < n - 1 && volt_in > pump_v[code][k]) k++;
    a = up ? pump_up[code][k - 1] : pump_dn[code][k - 1];
    b = up ? pump_up[code][k] : pump_dn[code][k];
    i = a + (b - a) * (volt_in - pump_v[code][k - 1]) / (pump_v[code][k] - pump_v[code][k - 1]);
    // beyond the window the source or the sink runs out of headroom towards its rail
    if (up && volt > vhi) i = i * ((vdd - volt) / (vdd - vhi) > 0.0 ? (vdd - volt) / (vdd - vhi) : 0.0);
    if (!up && volt < vlo) i = i * (volt / vlo > 0.0 ? volt / vlo : 0.0);
    return i;
  endfunction

  // filter node (0 in, 1 c2, 2 vctrl) at time t on a stored trajectory
  function automatic real traj_node(int node, real t, real t0, bit forced, real target, real i,
                                    real s0, real s1, real s2);
    real dt, c0, ca, cb, ea, eb, start;
    dt = t - t0;
    if (forced) begin
      start = node == 0 ? s0 : node == 1 ? s1 : s2;
      return target + (start - target) * $exp(-dt / force_tau);
    end
    c0 = s0 + mode_drive[0] * i * dt;
    ea = $exp(mode_rate[1] * dt);
    eb = $exp(mode_rate[2] * dt);
    ca = s1 * ea + mode_drive[1] * i * (ea - 1.0) / mode_rate[1];
    cb = s2 * eb + mode_drive[2] * i * (eb - 1.0) / mode_rate[2];
    return mode_vec[node][0] * c0 + mode_vec[node][1] * ca + mode_vec[node][2] * cb;
  endfunction

  function automatic real vctrl_at(real t);
    return traj_node(2, t, traj_t0, traj_forced, traj_target, traj_i, traj_s0, traj_s1, traj_s2);
  endfunction

  function automatic real mode_coordinate(int k, real x0, real x1, real x2);
    return mode_inv[k][0] * x0 + mode_inv[k][1] * x1 + mode_inv[k][2] * x2;
  endfunction

endpackage
