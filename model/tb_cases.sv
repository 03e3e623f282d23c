`timescale 1ns / 1fs

// the real logic closed around the block models; +case= picks one case, +tables= the tables
module tb_cases import lt_model_pkg::*; ();

  `LT_NOW

  localparam real FREF = 50.0e6;
  localparam real TREF = 20.0e-9;
  localparam real LOCK_BAND = 1.0e-3;
  localparam real MONITOR_WINDOW = 1024 * 20.0e-9;

  localparam logic [7:0] CTRL = 8'h00, TARGET = 8'h04, STATUS = 8'h08, STATE = 8'h10,
                         OVERRIDE = 8'h14, MON = 8'h18;

  // STATUS bits and sequencer states
  localparam int LOCKED = 0, ERR_RANGE = 8, CAL_FAIL = 9, NO_BAND = 10, REBAND = 11, LOCK_LOST = 12,
                 MON_FLAG = 13;
  localparam int S_OFF = 0, S_BIAS = 1, S_FORCE = 2, S_SEARCH = 3, S_GAIN = 4, S_RELEASED = 5,
                 S_LOCKED = 6, S_RETUNE = 7, S_HALTED = 8;
  localparam int BUSY = 1;
  localparam logic [7:0] TRIM = 8'h28;

  logic clk_ref = 0, rst_n = 0;
  logic psel = 0, penable = 0, pwrite = 0;
  logic [7:0] paddr = 0;
  logic [31:0] pwdata = 0;
  logic [31:0] prdata;
  logic pready, pslverr, irq;

  real ring_scale = 1.0;
  int ring_dead = 0;
  logic pump_dead = 0, phwin_dead = 0;
  real start_phase = 0.0;

  logic en, gate, fb;
  logic [1:0] sel;
  real fout, ring_freq_now;
  int fout_cycles, ratio_now;

  lt_pll_m pll (.clk_ref, .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .irq, .ring_scale, .ring_dead, .pump_dead, .phwin_dead, .start_phase, .en, .gate, .sel, .fb, .fout,
    .fout_cycles, .ring_freq_now, .ratio_now);

  always #10 clk_ref = !clk_ref;

  string case_name, dir;
  int failures = 0;

  task automatic check(bit ok, string what);
    if (!ok) begin
      failures++;
      $display("check failed at %.3f us: %s", now_s() * 1.0e6, what);
    end
  endtask

  task automatic figure(string name, real value);
    $display("%s = %.4f", name, value);
  endtask

  // apb
  task automatic apb_write(logic [7:0] address, logic [31:0] data, output logic error);
    @(negedge clk_ref);
    psel = 1;
    penable = 0;
    pwrite = 1;
    paddr = address;
    pwdata = data;
    @(negedge clk_ref);
    penable = 1;
    #1 error = pslverr;
    @(negedge clk_ref);
    psel = 0;
    penable = 0;
    pwrite = 0;
  endtask

  task automatic apb_read(logic [7:0] address, output logic [31:0] data);
    @(negedge clk_ref);
    psel = 1;
    penable = 0;
    pwrite = 0;
    paddr = address;
    @(negedge clk_ref);
    penable = 1;
    #1 data = prdata;
    @(negedge clk_ref);
    psel = 0;
    penable = 0;
  endtask

  logic bus_error;

  task automatic write(logic [7:0] address, logic [31:0] data);
    apb_write(address, data, bus_error);
  endtask

  // output tracking: every reference cycle's mean output frequency against the present target
  real target_out = 0.0, fout_max = 0.0, last_off = 0.0;
  int gated_cycles = 0;
  bit track_gate = 0;

  // the tile's clock in every reference cycle of every case: never above the higher of the old and the
  // new target, nor above 1.2 GHz, by more than the relock band. While the testbench itself steps the
  // ring or breaks the loop, the loop's own overshoot is no fault of the logic: such cycles are counted
  // apart, until the output has held its target for 2 us again.
  real target_before = 0.0, fout_low = 0.0, steady_since = 0.0;
  bit disturbed = 0;
  int tile_faults = 0, disturbed_faults = 0;

  task automatic tile_fault(string what);
    tile_faults++;
    if (tile_faults <= 5) check(0, what);
  endtask

  task automatic disturb();
    disturbed = 1;
    steady_since = now_s();
  endtask

  always @(fout_cycles) begin
    real higher;
    if (fout > fout_max) fout_max = fout;
    if (fout > 0.0 && (fout_low == 0.0 || fout < fout_low)) fout_low = fout;
    if (target_out <= 0.0 || fout < target_out * (1.0 - LOCK_BAND) || fout > target_out * (1.0 + LOCK_BAND)) begin
      last_off = now_s();
      steady_since = now_s();
    end
    if (disturbed && now_s() - steady_since >= 2.0e-6) disturbed = 0;
    if (track_gate && fout == 0.0) gated_cycles++;
    higher = target_out > target_before ? target_out : target_before;
    if (higher > 1.2e9) higher = 1.2e9;
    if (fout > higher * (1.0 + LOCK_BAND)) begin
      if (!disturbed)
        tile_fault($sformatf("the tile sees %.2f MHz, above the bound %.2f MHz", fout / 1.0e6, higher / 1.0e6));
      else if (disturbed_faults++ < 3)
        $display("# %.3f us: the tile sees %.2f MHz, above the bound %.2f MHz, with the ring disturbed",
                 now_s() * 1.0e6, fout / 1.0e6, higher / 1.0e6);
    end
  end

  // N, band and the force move only behind a gate closed for a whole cycle, except N in an admitted
  // in-band retune; every search starts with the force at vmid
  logic [3:0] last_p = 0, last_band = 0;
  logic last_ext = 0, last_frc_en = 0, last_gate = 0;
  logic [1:0] last_frc_sel = 0, last_sel = 0;
  int sel_moves_open = 0;

  always @(posedge clk_ref) begin
    bit open;
    #1;
    open = last_gate || pll.ctrl.gate;
    if (open && (pll.ctrl.p != last_p || pll.ctrl.ext != last_ext) && pll.ctrl.u_seq.state_code != S_RETUNE)
      tile_fault($sformatf("N moved to p %0d ext %0d with the output open outside an in-band retune",
                           pll.ctrl.p, pll.ctrl.ext));
    if (open && pll.ctrl.band != last_band)
      tile_fault($sformatf("band moved to %0d with the output open", pll.ctrl.band));
    if (open && (pll.ctrl.frc_en != last_frc_en || pll.ctrl.frc_en && pll.ctrl.frc_sel != last_frc_sel))
      tile_fault("the force moved with the output open");
    if (pll.ctrl.frc_en && !last_frc_en && pll.ctrl.frc_sel != 2'b00)
      tile_fault($sformatf("a search started with the force at tap %0d, not vmid", pll.ctrl.frc_sel));
    if (open && pll.ctrl.sel != last_sel) sel_moves_open++;
    last_p = pll.ctrl.p;
    last_ext = pll.ctrl.ext;
    last_band = pll.ctrl.band;
    last_frc_en = pll.ctrl.frc_en;
    last_frc_sel = pll.ctrl.frc_sel;
    last_gate = pll.ctrl.gate;
    last_sel = pll.ctrl.sel;
  end

  // divider ratios used, one per division cycle
  int ratio_seen[0:31];
  always @(posedge fb) ratio_seen[ratio_now > 31 ? 31 : ratio_now]++;

  task automatic clear_ratios();
    for (int k = 0; k < 32; k++) ratio_seen[k] = 0;
  endtask

  // status polling: the main thread waits only through watch(), which reads STATUS and STATE
  logic [31:0] status, state_word, last_state_word = 0;
  bit trace = $test$plusargs("trace");
  int state_now, states_seen, lock_reads, watch_polls, searches, calibrations;
  real first_lock;

  task automatic poll();
    apb_read(STATUS, status);
    apb_read(STATE, state_word);
    if (trace && state_word != last_state_word)
      $display("# %.3f us: state %0d band %0d code %0d n %0d p %0d status 0x%0h vctrl %.4f", now_s() * 1.0e6,
               state_word[27:24], state_word[3:0], state_word[7:4], state_word[12:8], state_word[18:16],
               status[15:0], vctrl_at(now_s()));
    last_state_word = state_word;
    if (state_word[27:24] == S_SEARCH && state_now != S_SEARCH) searches++;
    if (state_word[27:24] == S_FORCE && state_now != S_FORCE) calibrations++;
    state_now = state_word[27:24];
    states_seen |= 1 << state_now;
    if (status[LOCKED]) begin
      lock_reads++;
      if (first_lock < 0.0) first_lock = now_s();
    end
    if (status[LOCKED] && !status[BUSY] && state_now == S_LOCKED) target_before = target_out;
    watch_polls++;
  endtask

  task automatic reset_watch();
    states_seen = 0;
    searches = 0;
    calibrations = 0;
    lock_reads = 0;
    first_lock = -1.0;
  endtask

  // polls for a time, or until the lock bit is read when until_lock is set
  task automatic watch(real seconds, bit until_lock = 0);
    real stop;
    stop = now_s() + seconds;
    while (now_s() < stop) begin
      poll();
      if (until_lock && status[LOCKED]) return;
    end
  endtask

  task automatic clear_flags();
    write(STATUS, 32'h3f00);
  endtask

  function automatic real target_of(int n, int p);
    return n * FREF / p;
  endfunction

  task automatic request(int n, int p);
    target_before = target_out;
    target_out = target_of(n, p);
    write(TARGET, (p << 8) | n);
  endtask

  // cold start: the target, then enable (with the monitor when asked)
  real t_enable;

  task automatic cold_start(int n, int p, bit monitor = 0, int override_band = -1);
    if (override_band >= 0) write(OVERRIDE, 32'h100 | override_band);
    write(TARGET, (p << 8) | n);
    target_out = target_of(n, p);
    reset_watch();
    t_enable = now_s();
    write(CTRL, monitor ? 32'h5 : 32'h1);
  endtask

  task automatic expect_lock(real limit, string what);
    watch(limit, 1);
    check(status[LOCKED], {what, ": no lock"});
  endtask

  // ring frequency scaled in steps while the loop follows
  task automatic ramp_scale(real final_scale, int steps, real seconds);
    real first;
    first = ring_scale;
    for (int k = 1; k <= steps; k++) begin
      disturb();
      ring_scale = first + (final_scale - first) * k / steps;
      watch(seconds / steps);
    end
  endtask

  // heating at a thermal rate: 0.2 % every 5 us, the ring's 10 % from -40 to 125 C in 250 us. the loop
  // follows each step without a loss of lock, so the steps are not marked disturbed and the tile check
  // holds throughout
  localparam real HEAT_STEP = 0.002;
  localparam real HEAT_STEP_TIME = 5.0e-6;

  task automatic heat(real final_scale);
    while (ring_scale > final_scale + 1.0e-9) begin
      ring_scale = ring_scale - HEAT_STEP < final_scale ? final_scale : ring_scale - HEAT_STEP;
      watch(HEAT_STEP_TIME);
    end
  endtask

  function automatic int band_in_use();
    return state_word[3:0];
  endfunction

  // lock voltage of a frequency in a band, from the table; -1 when the window does not hold it
  function automatic real lock_voltage(int band, real freq);
    real lo, hi, mid;
    lo = vlo;
    hi = vhi;
    if (freq < ring_freq(band, lo) || freq > ring_freq(band, hi)) return -1.0;
    for (int k = 0; k < 40; k++) begin
      mid = 0.5 * (lo + hi);
      if (ring_freq(band, mid) < freq) lo = mid;
      else hi = mid;
    end
    return 0.5 * (lo + hi);
  endfunction

  // what the logic decided, in order, for the case's closing line
  string decided = "";
  int inband_count = 0, crossband_count = 0;
  logic [4:0] n_before = 0;
  logic [3:0] seq_before = 0;
  logic reband_before = 0, lost_before = 0, no_band_before = 0, cal_fail_before = 0;

  task automatic log_decision(string what);
    if (decided == "") decided = what;
    else decided = {decided, ", ", what};
  endtask

  always @(negedge clk_ref) begin
    if (pll.ctrl.dvfs_inband === 1'b1) begin
      inband_count++;
      log_decision($sformatf("in band %0d -> %0d", n_before, pll.ctrl.n_use));
    end
    if (pll.ctrl.dvfs_crossband === 1'b1) begin
      crossband_count++;
      log_decision($sformatf("cross-band %0d -> %0d", pll.ctrl.n_use, pll.ctrl.pending_n));
    end
    if (pll.ctrl.set_reband === 1'b1 && !reband_before) log_decision("re-band");
    if (pll.ctrl.lock_lost === 1'b1 && !lost_before) log_decision("loss of lock");
    if (pll.ctrl.set_no_band === 1'b1 && !no_band_before) log_decision("no band");
    if (pll.ctrl.set_cal_fail === 1'b1 && !cal_fail_before) log_decision("cal_fail");
    if (pll.ctrl.u_seq.state_code == S_FORCE && seq_before != S_FORCE) log_decision("calibration");
    if (pll.ctrl.u_seq.state_code == S_LOCKED && seq_before == S_RELEASED)
      log_decision($sformatf("locked %0d in band %0d", pll.ctrl.n_use, pll.ctrl.band));
    reband_before = pll.ctrl.set_reband === 1'b1;
    lost_before = pll.ctrl.lock_lost === 1'b1;
    no_band_before = pll.ctrl.set_no_band === 1'b1;
    cal_fail_before = pll.ctrl.set_cal_fail === 1'b1;
    seq_before = pll.ctrl.u_seq.state_code;
    n_before = pll.ctrl.n_use;
  end

  // a retune judged on what the logic decided. expected is the table's call (1 in band, 0 cross-band,
  // -1 too close to call) or 2 where the case requires the step in band whatever the table says. a step
  // decided in band is held to the relock row and printed for relock_worst_us
  real relock_time;
  bit decided_inband;

  task automatic retune(int n, int p, real observe, int expected, string what);
    real t_request, total;
    int n_from, inband_first, crossband_first;
    bit calibrated;
    string verdict, call;
    n_from = state_word[12:8];
    reset_watch();
    last_off = now_s();
    track_gate = 1;
    gated_cycles = 0;
    inband_first = inband_count;
    crossband_first = crossband_count;
    t_request = now_s();
    request(n, p);
    watch(observe);
    total = observe;
    calibrated = (states_seen & (1 << S_FORCE | 1 << S_SEARCH | 1 << S_GAIN)) != 0;
    if (crossband_count != crossband_first || calibrated) begin
      watch(45.0e-6 - observe);
      total = 45.0e-6;
      calibrated = 1;
    end
    relock_time = last_off - t_request;
    decided_inband = inband_count != inband_first && crossband_count == crossband_first;
    check(status[LOCKED], {what, ": not locked at the end"});
    check((status & (1 << LOCK_LOST | 1 << CAL_FAIL | 1 << NO_BAND | 1 << MON_FLAG)) == 0,
          $sformatf("%s: flags 0x%0h", what, status[15:8]));
    check(relock_time < total - 2.0e-6, {what, ": output not settled within 0.1 % before the end"});
    if (decided_inband) begin
      check(!calibrated, $sformatf("%s: decided in band, yet calibration states entered (0x%0h)", what,
                                   states_seen));
      check(gated_cycles == 0, $sformatf("%s: decided in band, yet %0d gated cycles", what, gated_cycles));
      check(relock_time <= 5.0e-6, $sformatf("%s: in band, relock %.2f us over 5 us", what, relock_time * 1.0e6));
      $display("inband_step %0d %0d %.4f", n_from, n, relock_time * 1.0e6);
    end else if (crossband_count != crossband_first) begin
      check(expected != 1, {what, ": decided cross-band where the table holds the step in band"});
      check(expected != 2, {what, ": decided cross-band; the case requires the step in band"});
    end else
      check(0, {what, ": no in-band or cross-band decision seen"});
    if (decided_inband) verdict = "in band";
    else if (crossband_count != crossband_first) verdict = "cross-band";
    else verdict = "nothing";
    if (expected == 1) call = "in band";
    else if (expected == 0) call = "cross-band";
    else if (expected == 2) call = "not asked";
    else call = "too close to call";
    $display("# %s: decided %s, table %s, relock %.3f us", what, verdict, call, relock_time * 1.0e6);
    track_gate = 0;
  endtask

  // expected decision for a new target from the table: 1 in band, 0 cross-band, -1 too close to call
  function automatic int decision(int band, int n);
    real volt;
    volt = lock_voltage(band, n * FREF / ring_scale);
    if (volt < 0.0 || volt < v1 - 0.02 || volt > v2 + 0.02) return 0;
    if (volt > v1 + 0.02 && volt < v2 - 0.02) return 1;
    return -1;
  endfunction

  task automatic retune_case(int n0, int n1, string what, output real relock);
    int expected;
    cold_start(n0, 1);
    expect_lock(40.0e-6, {what, " cold start"});
    watch(2.0e-6);
    expected = decision(band_in_use(), n1);
    retune(n1, 1, 12.0e-6, expected, what);
    if (expected == 0)
      check((states_seen & (1 << S_SEARCH)) != 0, {what, ": the table holds no in-band lock, yet no search"});
    relock = relock_time;
    $display("# %s: band %0d, decision expected %0d, relock %.3f us", what, band_in_use(), expected,
             relock * 1.0e6);
  endtask

  // a cold start held to 30 us, from enable to the output's last cycle off the target
  task automatic timed_cold_start(int n, int p, string what, string name);
    real coldstart;
    cold_start(n, p);
    expect_lock(40.0e-6, what);
    watch(3.0e-6);
    coldstart = last_off - t_enable;
    figure(name, coldstart * 1.0e6);
    check(coldstart <= 30.0e-6, $sformatf("%s %.2f us over 30 us", what, coldstart * 1.0e6));
  endtask

  // cases
  task automatic case_cold_start();
    timed_cold_start(24, 1, "cold start", "coldstart_us");
    check(status[15:8] == 0, $sformatf("flags 0x%0h after a cold start", status[15:8]));
  endtask

  // the slowest target at the slowest output: N = 12 at P = 4 (150 MHz). the band search does not depend on
  // P, so this is the cold start to the ring's lowest frequency, which lies in the slowest band at the fast
  // corners; the output must hold 150 MHz after it
  task automatic case_cold_12_p4();
    timed_cold_start(12, 4, "cold start at 12, P = 4", "coldstart_12_p4_us");
    check(now_s() - last_off >= 2.0e-6, "the output does not hold 150 MHz after the cold start at 12, P = 4");
    check(state_word[12:8] == 12 && state_word[18:16] == 4,
          $sformatf("STATE reads N = %0d and P = %0d, not 12 and 4", state_word[12:8], state_word[18:16]));
    check(status[15:8] == 0, $sformatf("flags 0x%0h after the cold start at 12, P = 4", status[15:8]));
  endtask

  task automatic case_inband_23_24();
    real relock;
    retune_case(23, 24, "23 -> 24", relock);
    figure("relock_us", relock * 1.0e6);
  endtask

  task automatic case_inband_24_20();
    real relock;
    retune_case(24, 20, "24 -> 20", relock);
    figure("relock_24_20_us", relock * 1.0e6);
  endtask

  // F2: the smallest ratios, where the gain counts are shortest
  task automatic case_cold_13_12();
    real relock;
    retune_case(13, 12, "13 -> 12", relock);
    figure("relock_13_12_us", relock * 1.0e6);
  endtask

  task automatic case_crossband_16_24();
    real t_request;
    cold_start(16, 1, 1);
    expect_lock(40.0e-6, "16 cold start");
    watch(25.0e-6);
    clear_flags();
    reset_watch();
    t_request = now_s();
    request(24, 1);
    for (int k = 0; k < 2000 && !((states_seen & (1 << S_SEARCH)) && status[LOCKED] && state_now == S_LOCKED); k++)
      poll();
    check((states_seen & (1 << S_SEARCH)) != 0, "no search for a cross-band request");
    check(status[LOCKED] && state_word[12:8] == 24, "24 not locked after the cross-band request");
    figure("crossband_us", (now_s() - t_request) * 1.0e6);
    watch(45.0e-6);
    check(status[LOCKED], "24 not locked at the end");
    check(status[15:8] == 0, $sformatf("flags 0x%0h with the monitor on through the request", status[15:8]));
  endtask

  task automatic case_no_band();
    cold_start(20, 1);
    expect_lock(40.0e-6, "20 cold start");
    watch(2.0e-6);
    clear_flags();
    request(24, 1);
    target_out = target_of(20, 1);
    watch(50.0e-6);
    check(status[NO_BAND], "no_band not raised for a target outside every band");
    check(status[LOCKED], "not relocked at the last good setting");
    check(state_word[12:8] == 20, $sformatf("n in use %0d, not the restored 20", state_word[12:8]));
    check(last_off < now_s() - 2.0e-6, "output not back at 1000 MHz");
  endtask

  task automatic case_no_band_cold();
    fout_max = 0.0;
    cold_start(24, 1);
    watch(40.0e-6);
    check(status[NO_BAND], "no_band not raised at a cold start outside every band");
    check(state_now == S_HALTED, $sformatf("state %0d, not halted", state_now));
    check(fout_max == 0.0, $sformatf("output ungated at %.1f MHz", fout_max / 1.0e6));
  endtask

  task automatic case_refused();
    logic [31:0] before_target, after_target, before_state;
    cold_start(24, 1);
    expect_lock(40.0e-6, "cold start");
    watch(2.0e-6);
    apb_read(TARGET, before_target);
    apb_read(STATE, before_state);
    apb_write(TARGET, (1 << 8) | 11, bus_error);
    check(bus_error, "N = 11 not refused");
    apb_write(TARGET, (1 << 8) | 25, bus_error);
    check(bus_error, "N = 25 not refused");
    apb_write(TARGET, (3 << 8) | 24, bus_error);
    check(bus_error, "P = 3 not refused");
    apb_write(TRIM, 0, bus_error);
    check(bus_error, "TRIM = 0 not refused");
    apb_write(TRIM, 4095, bus_error);
    check(bus_error, "TRIM = 4095 not refused");
    watch(2.0e-6);
    apb_read(TARGET, after_target);
    check(after_target == before_target, "TARGET changed by a refused write");
    apb_read(TRIM, after_target);
    check(after_target == 203, $sformatf("TRIM changed to %0d by a refused write", after_target));
    check(status[ERR_RANGE], "err_range not set");
    check(status[LOCKED] && state_word == before_state, "state moved after refused writes");
  endtask

  task automatic np_step(int n, int p, string what);
    real higher;
    higher = target_out > target_of(n, p) ? target_out : target_of(n, p);
    fout_max = 0.0;
    retune(n, p, 14.0e-6, decision(band_in_use(), n), what);
    check(fout_max <= higher * (1.0 + LOCK_BAND),
          $sformatf("%s: output reached %.2f MHz above the higher target %.2f MHz", what, fout_max / 1.0e6,
                    higher / 1.0e6));
    check(fout_max <= 1.2e9 * (1.0 + LOCK_BAND), $sformatf("%s: output above 1.2 GHz", what));
    $display("# %s: highest output %.2f MHz, higher target %.2f MHz, relock %.3f us", what, fout_max / 1.0e6,
             higher / 1.0e6, relock_time * 1.0e6);
  endtask

  task automatic case_np_together();
    cold_start(20, 2);
    expect_lock(40.0e-6, "cold start 20 / 2");
    watch(2.0e-6);
    np_step(24, 1, "(20, 2) -> (24, 1)");
    np_step(20, 2, "(24, 1) -> (20, 2)");
  endtask

  task automatic case_locked_100us();
    cold_start(24, 1);
    expect_lock(40.0e-6, "cold start");
    watch(1.0e-6);
    clear_flags();
    reset_watch();
    watch(100.0e-6);
    check((states_seen & ~(1 << S_LOCKED)) == 0, $sformatf("states 0x%0h entered in 100 us of lock", states_seen));
    check(status[15:8] == 0, $sformatf("flags 0x%0h in 100 us of lock", status[15:8]));
  endtask

  // F7: the tile heats 10 % until lock leaves the window at vhi, then re-band and relock. The case takes the
  // highest N whose lock reaches the vhi trip within 8 % of heating, trying from 24 down with a power-down
  // between tries, because the band that the search picks for 24 can hold it up to 14 % slower. At each N it
  // tries the cold-start lock, then an in-band step up to N + 1 from it, whose lock lies higher in the same band,
  // because at ff every cold-start lock lies more than 8 % of heating below the trip
  localparam real REBAND_HEAT = 0.92;

  task automatic case_slowed();
    real trip_scale, step_scale;
    int n;
    n = 25;
    trip_scale = 0.0;
    while (n > 12 && trip_scale < REBAND_HEAT) begin
      n--;
      if (n < 24) begin
        write(CTRL, 0);
        watch(2.0e-6);
      end
      cold_start(n, 1);
      expect_lock(40.0e-6, $sformatf("cold start at %0d", n));
      watch(1.0e-6);
      trip_scale = n * FREF / ring_freq(band_in_use(), thr_vhi);
      $display("# slowed: %0d locked in band %0d at %.4f V, the vhi trip reached at ring scale %.4f", n,
               band_in_use(), vctrl_at(now_s()), trip_scale);
      if (trip_scale < REBAND_HEAT && n < 24) begin
        reset_watch();
        request(n + 1, 1);
        watch(12.0e-6);
        if (status[LOCKED] && searches == 0 && state_word[12:8] == n + 1) begin
          step_scale = (n + 1) * FREF / ring_freq(band_in_use(), thr_vhi);
          $display("# slowed: %0d in band %0d by a step from %0d at %.4f V, the vhi trip reached at ring scale %.4f",
                   n + 1, band_in_use(), n, vctrl_at(now_s()), step_scale);
          if (step_scale >= REBAND_HEAT) begin
            n++;
            trip_scale = step_scale;
          end
        end
      end
    end
    check(trip_scale >= REBAND_HEAT, "no N in 12 to 24 locks within 8 % of heating from the vhi trip");
    clear_flags();
    reset_watch();
    heat(0.90);
    check(!status[LOCK_LOST], "lock_lost set while the tile heated");
    check(status[REBAND], "no re-band while the tile heated 10 %");
    check(searches == 1, $sformatf("%0d searches while the tile heated 10 %%", searches));
    watch(2.0e-6);
    check(status[LOCKED] && state_word[12:8] == n && last_off < now_s() - 2.0e-6,
          "not locked at the target after heating");
    check((status & (1 << LOCK_LOST | 1 << CAL_FAIL | 1 << NO_BAND)) == 0, $sformatf("flags 0x%0h", status[15:8]));
    $display("# slowed: N = %0d, searches %0d, flags 0x%0h, band %0d at %.4f V", n, searches, status[15:8],
             band_in_use(), vctrl_at(now_s()));
  endtask

  // the ring cannot reach the target after calibration: 1 % short at its control limit
  task automatic case_slip();
    real limit;
    cold_start(24, 1);
    for (int k = 0; k < 2000 && state_now != S_RELEASED; k++) poll();
    check(state_now == S_RELEASED, "never released");
    limit = ring_freq(band_in_use(), vdd);
    disturb();
    ring_scale = 0.99 * 24 * FREF / limit;
    reset_watch();
    watch(20.0e-6);
    check(lock_reads == 0, $sformatf("locked read %0d times with the loop slipping 1 %%", lock_reads));
    check(status[CAL_FAIL], "no cal_fail after the lock timeout");
  endtask

  // monitor: reading error in lock, then a 1 % step unseen by the loop (pump and phase window dead)
  task automatic case_monitor();
    logic [31:0] mon_word;
    real reading, error, t_step;
    int windows;
    cold_start(24, 1, 1);
    expect_lock(40.0e-6, "cold start");
    watch(2.2 * MONITOR_WINDOW);
    apb_read(MON, mon_word);
    reading = mon_word[31:16] / MONITOR_WINDOW;
    error = 100.0 * (reading / (24 * FREF) - 1.0);
    figure("monitor_err_pct", error < 0.0 ? -error : error);
    check((error < 0.0 ? -error : error) <= 0.2, $sformatf("monitor reads %.3f %% off", error));
    check(status[MON_FLAG] == 0, "monitor flagged in lock");
    disturb();
    pump_dead = 1;
    phwin_dead = 1;
    ring_scale = 1.01;
    t_step = now_s();
    windows = 0;
    for (int k = 0; k < 3 && !status[MON_FLAG]; k++) begin
      watch(MONITOR_WINDOW);
      windows++;
    end
    figure("monitor_flag_windows", status[MON_FLAG] ? windows : 99);
    check(status[MON_FLAG] && windows <= 2, "1 % step not flagged within two windows");
  endtask

  // D9: a lock between v2 and vhi, then a step down
  task automatic case_above_v2();
    int band, steps;
    real relock, slowed;
    // the slowest band that reaches 1.2 GHz midway between v2 and vhi, so the slowing moves lock there
    band = 0;
    for (int b = 15; b >= 0; b--)
      if (band == 0 && ring_freq(b, 0.5 * (v2 + vhi)) >= 24 * FREF) band = b;
    cold_start(24, 1, 0, band);
    expect_lock(40.0e-6, $sformatf("cold start, band %0d", band));
    watch(1.0e-6);
    // steps of at most 0.2 %, because a 0.9 % step slips the loop at ff and the loss starts a search
    slowed = 24 * FREF / ring_freq(band_in_use(), 0.5 * (v2 + vhi));
    steps = $rtoi((1.0 - slowed) / 0.002) + 1;
    ramp_scale(slowed, steps, steps * 0.5e-6);
    watch(2.0e-6);
    check(pll.core.vwin.guard_hi, "lock not above v2 after the slowing");
    clear_flags();
    retune(20, 1, 12.0e-6, 2, "24 -> 20 above v2");
    figure("relock_above_v2_us", relock_time * 1.0e6);
  endtask

  // F7, D9: heated 10 % at 23, then 24. a lock that has drifted above v2 admits in band only steps away from
  // it, so 24 is then rightly decided cross-band; otherwise 24 must be served in band, with or without a re-band
  // first. a step decided in band is held to 5 us either way
  task automatic case_slowed_23_24();
    bit rebanded;
    int expected;
    real drifted;
    cold_start(23, 1);
    expect_lock(40.0e-6, "cold start");
    watch(1.0e-6);
    clear_flags();
    reset_watch();
    $display("# slowed_23_24: locked in band %0d at %.4f V", band_in_use(), vctrl_at(now_s()));
    heat(0.90);
    check(!status[LOCK_LOST], "lock_lost set while the tile heated");
    rebanded = status[REBAND];
    watch(2.0e-6);
    check(status[LOCKED] && last_off < now_s() - 2.0e-6, "not locked at 1150 MHz after heating");
    $display("# slowed_23_24: re-band while heating %0d, band %0d at %.4f V, table for 24: %0d", rebanded,
             band_in_use(), vctrl_at(now_s()), decision(band_in_use(), 24));
    drifted = vctrl_at(now_s());
    if (drifted > v2 + 0.02) expected = 0;
    else if (drifted < v2 - 0.02) expected = 2;
    else expected = -1;
    clear_flags();
    retune(24, 1, 12.0e-6, expected, "23 -> 24 heated 10 %");
    figure("relock_slowed_us", relock_time * 1.0e6);
  endtask

  // D10: requests 1 us apart while relocking; every division cycle must use one of the ratios asked for
  task automatic case_requests_1us();
    cold_start(23, 1);
    expect_lock(40.0e-6, "cold start");
    watch(2.0e-6);
    clear_flags();
    clear_ratios();
    request(24, 1);
    watch(1.0e-6);
    request(23, 1);
    watch(1.0e-6);
    request(24, 1);
    watch(14.0e-6);
    for (int k = 0; k < 32; k++)
      if (k != 23 && k != 24) check(ratio_seen[k] == 0, $sformatf("%0d division cycles by %0d", ratio_seen[k], k));
    check(status[LOCKED] && state_word[12:8] == 24, "not locked at 24 after the last request");
    check(last_off < now_s() - 2.0e-6, "output not at 1200 MHz at the end");
  endtask

  // D12: the widest in-band step of the table each way, through the band override
  task automatic case_widest();
    int best_band, best_low, best_high, low, high;
    real relock_up, relock_down;
    best_band = -1;
    best_low = 0;
    best_high = 0;
    for (int b = 0; b < 16; b++) begin
      low = $rtoi(ring_freq(b, v1) * 1.01 / FREF) + 1;
      high = $rtoi(ring_freq(b, v2) * 0.99 / FREF);
      if (low < 12) low = 12;
      if (high > 24) high = 24;
      if (high > low && (best_band < 0 || 1.0 * high / low > 1.0 * best_high / best_low)) begin
        best_band = b;
        best_low = low;
        best_high = high;
      end
    end
    $display("# widest in-band step: band %0d, N %0d to %0d", best_band, best_low, best_high);
    cold_start(best_low, 1, 0, best_band);
    expect_lock(40.0e-6, "cold start at the low end");
    watch(2.0e-6);
    retune(best_high, 1, 12.0e-6, 2, "widest step up");
    relock_up = relock_time;
    watch(2.0e-6);
    retune(best_low, 1, 12.0e-6, 2, "widest step down");
    relock_down = relock_time;
    figure("relock_widest_up_us", relock_up * 1.0e6);
    figure("relock_widest_down_us", relock_down * 1.0e6);
  endtask

  // D27: from a cold start at n0, in the band the logic chose, the widest step up and down that the table
  // holds in band, each followed by the step back. One call site of retune keeps the build short, and the
  // targets sit at module level because Icarus loses arrays local to an automatic task
  int widest_targets[0:3];

  task automatic case_widest_at(int n0);
    int band, up, down, count;
    cold_start(n0, 1);
    expect_lock(40.0e-6, $sformatf("cold start at %0d", n0));
    watch(2.0e-6);
    band = band_in_use();
    up = 0;
    down = 0;
    for (int n = n0 + 1; n <= 24; n++)
      if (decision(band, n) == 1) up = n;
    for (int n = n0 - 1; n >= 12; n--)
      if (decision(band, n) == 1) down = n;
    $display("# widest_%0d: band %0d, the table holds %0d to %0d in band", n0, band, down ? down : n0, up ? up : n0);
    count = 0;
    if (up) begin
      widest_targets[0] = up;
      widest_targets[1] = n0;
      count = 2;
    end
    if (down) begin
      widest_targets[count] = down;
      widest_targets[count + 1] = n0;
      count = count + 2;
    end
    if (count == 0) $display("# widest_%0d: no in-band step from %0d in band %0d", n0, n0, band);
    for (int k = 0; k < count; k++) begin
      retune(widest_targets[k], 1, 12.0e-6, decision(band_in_use(), widest_targets[k]),
             $sformatf("widest_%0d step to %0d", n0, widest_targets[k]));
      watch(2.0e-6);
    end
  endtask

  // F1: an unrequested jump of the ring in lock is a loss within 1 us, then a search and a new lock
  task automatic case_jump();
    real t_jump;
    cold_start(24, 1);
    expect_lock(40.0e-6, "cold start");
    watch(2.0e-6);
    clear_flags();
    reset_watch();
    t_jump = now_s();
    disturb();
    ring_scale = 0.95;
    while (now_s() - t_jump < 5.0e-6 && !status[LOCK_LOST]) poll();
    figure("loss_us", (now_s() - t_jump) * 1.0e6);
    check(status[LOCK_LOST] && now_s() - t_jump <= 1.0e-6, "no loss of lock within 1 us of a 5 % jump");
    watch(45.0e-6);
    check(searches >= 1, "no search after the loss");
    check(status[LOCKED] && last_off < now_s() - 2.0e-6, "not locked at 1200 MHz after the search");
  endtask

  // F1: the pump stuck from an in-band retune: the lock timeout (10 us from the load) ends in a search
  task automatic case_pump_stuck();
    real t_request;
    cold_start(23, 1);
    expect_lock(40.0e-6, "cold start");
    watch(2.0e-6);
    clear_flags();
    reset_watch();
    t_request = now_s();
    request(24, 1);
    disturb();
    pump_dead = 1;
    while (now_s() - t_request < 14.0e-6 && !status[LOCK_LOST]) poll();
    figure("stuck_loss_us", (now_s() - t_request) * 1.0e6);
    check(status[LOCK_LOST] && now_s() - t_request <= 12.0e-6, "no loss within 12 us of a retune with the pump stuck");
    for (int k = 0; k < 200 && searches == 0; k++) poll();
    check(searches == 1, "no search after the loss");
    disturb();
    pump_dead = 0;
    watch(40.0e-6);
    check(status[LOCKED] && state_word[12:8] == 24 && last_off < now_s() - 2.0e-6,
          "not locked at 24 once the pump works again");
  endtask

  // F9: calibration that cannot succeed ends halted in cal_fail, never hung
  task automatic case_cal_fail(int dead_mode, bit pump_off, string what);
    disturb();
    ring_dead = dead_mode;
    pump_dead = pump_off;
    cold_start(24, 1);
    watch(40.0e-6);
    check(status[CAL_FAIL], {what, ": no cal_fail within 40 us"});
    check(state_now == S_HALTED, $sformatf("%s: state %0d, not halted", what, state_now));
    check(lock_reads == 0, {what, ": read locked"});
  endtask

  // D18: cross-band retunes both ways and a re-band, each behind a closed gate
  task automatic case_gate_first();
    int steps;
    real step;
    cold_start(24, 1);
    expect_lock(40.0e-6, "cold start");
    watch(2.0e-6);
    clear_flags();
    reset_watch();
    request(12, 1);
    watch(45.0e-6);
    check(searches >= 1, "no search for 24 -> 12");
    check(status[LOCKED] && state_word[12:8] == 12 && last_off < now_s() - 2.0e-6, "not locked at 12");
    reset_watch();
    request(24, 1);
    watch(45.0e-6);
    check(searches >= 1, "no search for 12 -> 24");
    check(status[LOCKED] && state_word[12:8] == 24 && last_off < now_s() - 2.0e-6, "not locked at 24");
    // the ring moved in 0.3 % steps towards the nearer edge of the window until re-band trips, then relocked
    clear_flags();
    reset_watch();
    step = vctrl_at(now_s()) < vmid ? 1.003 : 0.997;
    steps = 0;
    while (!status[REBAND] && steps < 100) begin
      disturb();
      ring_scale = ring_scale * step;
      watch(0.5e-6);
      steps++;
    end
    check(status[REBAND], $sformatf("no re-band with the ring scaled to %.3f", ring_scale));
    watch(45.0e-6);
    check(searches >= 1, "no search after the re-band");
    check(status[LOCKED] && last_off < now_s() - 2.0e-6, "not locked at 24 after the re-band");
    $display("# gate_first: re-band at ring scale %.3f, band %0d, highest output %.2f MHz", ring_scale,
             band_in_use(), fout_max / 1.0e6);
  endtask

  // D19: 24 requested while a calibration runs, served before the output opens
  task automatic serve_request(string name);
    real t_request;
    fout_low = 0.0;
    sel_moves_open = 0;
    t_request = now_s();
    request(24, 1);
    watch(40.0e-6);
    figure({name, "_us"}, (last_off - t_request) * 1.0e6);
    check(last_off - t_request <= 30.0e-6, $sformatf("settled at 1.2 GHz %.2f us after the request",
                                                      (last_off - t_request) * 1.0e6));
    check(status[LOCKED] && state_word[12:8] == 24, "not locked at 24");
    check(fout_low >= 1.2e9 * 0.99, $sformatf("the tile saw %.2f MHz, not the requested 1.2 GHz",
                                              fout_low / 1.0e6));
    check(sel_moves_open == 0, $sformatf("sel moved %0d times with the output open", sel_moves_open));
  endtask

  // during the band search
  task automatic case_request_search();
    cold_start(16, 1);
    watch(2.2e-6);
    check(state_now == S_FORCE || state_now == S_SEARCH, $sformatf("state %0d, not searching", state_now));
    serve_request("request_search");
    check(status[15:8] == 0, $sformatf("flags 0x%0h", status[15:8]));
  endtask

  // during the gain counts, near the chosen band, so the fresh calibration serves it
  task automatic case_request_gain();
    cold_start(23, 1);
    for (int k = 0; k < 2000 && state_now != S_GAIN; k++) poll();
    check(state_now == S_GAIN, "the gain counts never started");
    serve_request("request_gain");
    $display("# request_gain: %0d searches, %0d calibrations", searches, calibrations);
  endtask

  // D20: power down in lock gives the tile no clock from a stopping ring
  real gate_fell = 0.0, clr_rose = 0.0, en_fell = 0.0;
  always @(negedge pll.ctrl.gate) gate_fell = now_s();
  always @(posedge pll.ctrl.clr) clr_rose = now_s();
  always @(negedge pll.ctrl.en) en_fell = now_s();

  task automatic case_power_down();
    real t_off;
    cold_start(24, 1);
    expect_lock(40.0e-6, "cold start");
    watch(3.0e-6);
    fout_low = 0.0;
    t_off = now_s();
    write(CTRL, 0);
    watch(1.0e-6);
    check(state_now == S_OFF, $sformatf("state %0d, not off", state_now));
    check(gate_fell > t_off && clr_rose > gate_fell && en_fell > clr_rose,
          $sformatf("power down order: gate %.3f, clr %.3f, en %.3f us", gate_fell * 1.0e6, clr_rose * 1.0e6,
                    en_fell * 1.0e6));
    check(fout_low >= 1.2e9 * (1.0 - LOCK_BAND), $sformatf("the tile saw %.2f MHz while powering down",
                                                          fout_low / 1.0e6));
    check(!pll.ctrl.gate && pll.ctrl.clr && !pll.ctrl.en, "not powered down");
  endtask

  // D21: an override band that holds N only above vhi ends in no_band and a halt, not a loop of searches
  task automatic case_override_above_vhi();
    int band;
    band = -1;
    for (int b = 0; b < 16; b++)
      if (band < 0 && ring_freq(b, vhi) < 24 * FREF) band = b;
    check(band >= 0, "every band holds N = 24 below vhi");
    if (band < 0) return;
    $display("# override_above_vhi: band %0d reaches %.1f MHz at vhi", band, ring_freq(band, vhi) / 1.0e6);
    cold_start(24, 1, 0, band);
    watch(90.0e-6);
    // where the pump cannot hold lock above vhi, the lock timeout ends the calibration in cal_fail instead
    check(status[NO_BAND] || status[CAL_FAIL], "neither no_band nor cal_fail");
    check(state_now == S_HALTED, $sformatf("state %0d, not halted", state_now));
    check(calibrations == 1, $sformatf("%0d calibrations in 90 us", calibrations));
    check(!pll.ctrl.gate, "output open at the end");
    $display("# override_above_vhi: flags 0x%0h, %0d calibrations", status[15:8], calibrations);
  endtask

  // calibration sweep entry: one cold start through the band override
  task automatic case_sweep();
    int n, band, phase, locked;
    real vlock, reading;
    logic [31:0] mon_word;
    bit monitor;
    if (!$value$plusargs("n=%d", n) || !$value$plusargs("band=%d", band) || !$value$plusargs("phase=%d", phase)) begin
      $display("model error: the sweep needs +n=, +band= and +phase=");
      $fatal(1, "tb_cases");
    end
    monitor = $test$plusargs("monitor");
    cold_start(n, 1, monitor, band);
    watch(30.0e-6, 1);
    locked = status[LOCKED] && now_s() - t_enable <= 30.0e-6;
    watch(1.0e-6);
    vlock = vctrl_at(now_s());
    $display("calibration %0d %0d %0d %0d %.4f %0d", n, band_in_use(), phase, state_word[7:4], vlock, locked);
    if (monitor && status[LOCKED]) begin
      watch(2.1 * MONITOR_WINDOW);
      apb_read(MON, mon_word);
      reading = mon_word[31:16] / MONITOR_WINDOW;
      $display("monitor %0d %0d %.5f", n, band, 100.0 * (reading / (n * FREF) - 1.0));
    end
  endtask

  // D25: a P-only request pending when lock qualifies
  //
  // fout at a clk_ref edge covers the cycle before it, divided by the sel that lt_ctrl's flop took one
  // edge earlier from lt_dvfs, so each open cycle is judged against n_use and p_use as they were two
  // edges back, and only where the logic was locked and idle over the three edges that matter
  localparam int HISTORY = 4;

  bit p_judge = 0;
  int p_judged = 0, p_off = 0, p_met = 0, tile_count = 0;
  real p_worst = 0.0, tile_sum = 0.0;
  int n_back[HISTORY], p_back[HISTORY];
  bit idle_back[HISTORY];

  always @(posedge clk_ref) begin
    real want, error;
    #2;
    for (int k = HISTORY - 1; k > 0; k--) begin
      n_back[k] = n_back[k - 1];
      p_back[k] = p_back[k - 1];
      idle_back[k] = idle_back[k - 1];
    end
    n_back[0] = pll.ctrl.n_use;
    p_back[0] = pll.ctrl.p_use;
    idle_back[0] = pll.ctrl.u_seq.state_code == S_LOCKED && !pll.ctrl.dvfs_busy && !pll.ctrl.relocked;

    // lt_dvfs takes the relock and the pending request on the next edge
    if (p_judge && pll.ctrl.relocked && pll.ctrl.dvfs_ready && pll.ctrl.u_dvfs.pending
        && pll.ctrl.pending_n == pll.ctrl.n_use)
      p_met++;

    if (p_judge && fout > 0.0) begin
      tile_sum += fout;
      tile_count++;
      if (idle_back[1] && idle_back[2] && idle_back[3]) begin
        want = target_of(n_back[2], p_back[2]);
        error = fout / want - 1.0;
        if (error < 0.0) error = -error;
        if (error > p_worst) p_worst = error;
        p_judged++;
        if (error > LOCK_BAND) begin
          p_off++;
          if (p_off <= 3)
            check(0, $sformatf("the tile sees %.2f MHz where N = %0d and P = %0d give %.2f MHz", fout / 1.0e6,
                               n_back[2], p_back[2], want / 1.0e6));
        end
      end
    end
  end

  task automatic p_watch_start();
    p_judged = 0;
    p_off = 0;
    p_met = 0;
    p_worst = 0.0;
    p_judge = 1;
  endtask

  // two monitor windows after the lock, then the monitor's reading against the tile's mean clock over
  // the last window
  task automatic p_finish(string name, int n, int p);
    logic [31:0] mon_word;
    real reading, tile, error;
    watch(1.1 * MONITOR_WINDOW);
    tile_sum = 0.0;
    tile_count = 0;
    watch(MONITOR_WINDOW);
    apb_read(MON, mon_word);
    p_judge = 0;
    tile = tile_count > 0 ? tile_sum / tile_count : 0.0;
    reading = mon_word[31:16] / MONITOR_WINDOW;
    error = tile > 0.0 ? 100.0 * (reading / tile - 1.0) : -100.0;
    if (error < 0.0) error = -error;

    check(p_met >= 1, "the P request was not pending when lock qualified");
    check(p_judged >= 1000, $sformatf("only %0d open cycles judged in lock", p_judged));
    check(p_off == 0, $sformatf("%0d open cycles outside 0.1 %% of N x 50 MHz / P (worst %.3f %%)", p_off,
                                100.0 * p_worst));
    check(status[LOCKED] && state_word[12:8] == n && state_word[18:16] == p,
          $sformatf("STATE reads N = %0d and P = %0d, not %0d and %0d", state_word[12:8], state_word[18:16], n, p));
    check(tile >= target_of(n, p) * (1.0 - LOCK_BAND) && tile <= target_of(n, p) * (1.0 + LOCK_BAND),
          $sformatf("the tile runs at %.2f MHz, not %.2f MHz", tile / 1.0e6, target_of(n, p) / 1.0e6));
    check(error <= 0.2, $sformatf("the monitor reads %.2f MHz against the tile's %.2f MHz", reading / 1.0e6,
                                  tile / 1.0e6));
    check((status & (1 << LOCK_LOST | 1 << CAL_FAIL | 1 << NO_BAND | 1 << MON_FLAG)) == 0,
          $sformatf("flags 0x%0h", status[15:8]));
    figure({name, "_off_cycles"}, p_off);
    figure({name, "_tile_mhz"}, tile / 1.0e6);
    figure({name, "_monitor_mhz"}, reading / 1.0e6);
    $display("# %s: %0d open cycles judged, %0d off, worst %.4f %%, relock met the request %0d times", name,
             p_judged, p_off, 100.0 * p_worst, p_met);
  endtask

  // written during the cold start's calibration, where a same-N request waits for lock
  task automatic case_p_at_lock_cold();
    cold_start(24, 1, 1);
    for (int k = 0; k < 2000 && state_now != S_SEARCH; k++) poll();
    check(state_now == S_SEARCH, "the band search never started");
    p_watch_start();
    request(24, 4);
    expect_lock(40.0e-6, "cold start");
    p_finish("p_at_lock_cold", 24, 4);
  endtask

  // written 3 us into the search of a cross-band request (12 -> 24)
  task automatic case_p_at_lock_crossband();
    cold_start(12, 1, 1);
    expect_lock(40.0e-6, "cold start at 12");
    watch(2.0e-6);
    clear_flags();
    reset_watch();
    p_watch_start();
    request(24, 1);
    watch(3.0e-6);
    check(state_now >= S_FORCE && state_now <= S_GAIN, $sformatf("state %0d 3 us after 12 -> 24, not searching",
                                                              state_now));
    request(24, 4);
    for (int k = 0; k < 4000 && !(status[LOCKED] && state_now == S_LOCKED && !status[BUSY]); k++) poll();
    check((states_seen & (1 << S_SEARCH)) != 0, "no search for 12 -> 24");
    p_finish("p_at_lock_crossband", 24, 4);
  endtask

  // written during the relock of an in-band 23 -> 24 with the output open
  task automatic case_p_at_lock_inband();
    cold_start(23, 1, 1);
    expect_lock(40.0e-6, "cold start at 23");
    watch(2.0e-6);
    clear_flags();
    reset_watch();
    p_watch_start();
    request(24, 1);
    watch(2.0e-6);
    check(state_now == S_RETUNE, $sformatf("state %0d 2 us after 23 -> 24, not an in-band retune", state_now));
    request(24, 4);
    for (int k = 0; k < 4000 && !(status[LOCKED] && state_now == S_LOCKED && !status[BUSY]); k++) poll();
    check((states_seen & (1 << S_FORCE | 1 << S_SEARCH | 1 << S_GAIN)) == 0, "calibration states entered");
    p_finish("p_at_lock_inband", 24, 4);
  endtask

  // each case runs in a process of its own: with every case inlined into one process, that process
  // became a single C++ function of over 80k lines, which took most of the model's build time
  event start_case;
  int claimed = 0;
  bit finished = 0;

`define LT_CASE(NAME, CALL) \
  initial begin \
    @(start_case); \
    if (case_name == NAME) begin \
      claimed++; \
      CALL; \
      finished = 1; \
    end \
  end

  `LT_CASE("cold_start", case_cold_start())
  `LT_CASE("cold_12_p4", case_cold_12_p4())
  `LT_CASE("inband_23_24", case_inband_23_24())
  `LT_CASE("inband_24_20", case_inband_24_20())
  `LT_CASE("cold_13_12", case_cold_13_12())
  `LT_CASE("crossband_16_24", case_crossband_16_24())
  `LT_CASE("no_band", case_no_band())
  `LT_CASE("no_band_cold", case_no_band_cold())
  `LT_CASE("refused", case_refused())
  `LT_CASE("np_together", case_np_together())
  `LT_CASE("locked_100us", case_locked_100us())
  `LT_CASE("slowed", case_slowed())
  `LT_CASE("slip", case_slip())
  `LT_CASE("monitor", case_monitor())
  `LT_CASE("above_v2", case_above_v2())
  `LT_CASE("slowed_23_24", case_slowed_23_24())
  `LT_CASE("requests_1us", case_requests_1us())
  `LT_CASE("widest", case_widest())
  `LT_CASE("jump", case_jump())
  `LT_CASE("pump_stuck", case_pump_stuck())
  `LT_CASE("ring16_stuck", case_cal_fail(1, 0, "ring16 stuck"))
  `LT_CASE("gain_zero", case_cal_fail(2, 0, "gain zero"))
  `LT_CASE("gain_negative", case_cal_fail(3, 0, "gain negative"))
  `LT_CASE("no_lock", case_cal_fail(0, 1, "no lock"))
  `LT_CASE("gate_first", case_gate_first())
  `LT_CASE("request_search", case_request_search())
  `LT_CASE("request_gain", case_request_gain())
  `LT_CASE("power_down", case_power_down())
  `LT_CASE("override_above_vhi", case_override_above_vhi())
  `LT_CASE("sweep", case_sweep())
  `LT_CASE("p_at_lock_cold", case_p_at_lock_cold())
  `LT_CASE("p_at_lock_crossband", case_p_at_lock_crossband())
  `LT_CASE("p_at_lock_inband", case_p_at_lock_inband())

`undef LT_CASE

  initial begin
    int n0;
    @(start_case);
    n0 = 0;
    if (case_name == "widest_12") n0 = 12;
    if (case_name == "widest_18") n0 = 18;
    if (case_name == "widest_24") n0 = 24;
    if (n0 != 0) begin
      claimed++;
      case_widest_at(n0);
      finished = 1;
    end
  end

  initial begin
    int phase_index, phases;
    real scale;
    if (!$value$plusargs("tables=%s", dir)) begin
      $display("model error: plusarg +tables= missing");
      $fatal(1, "tb_cases");
    end
    if (!$value$plusargs("case=%s", case_name)) begin
      $display("model error: plusarg +case= missing");
      $fatal(1, "tb_cases");
    end
    // +phase= picks one of +phases= start phases (three by default) over one ring16 period, and +scale= scales
    // every frequency of the ring table from the start
    if (!$value$plusargs("phases=%d", phases)) phases = 3;
    if ($value$plusargs("phase=%d", phase_index)) start_phase = phase_index * 16.0 / phases;
    if ($value$plusargs("scale=%f", scale)) ring_scale = scale;
    load_tables(dir);
    clear_ratios();
    repeat (4) @(posedge clk_ref);
    rst_n = 1;
    repeat (4) @(posedge clk_ref);
    -> start_case;
    #1;
    if (claimed != 1) begin
      $display("model error: unknown case %s", case_name);
      $fatal(1, "tb_cases");
    end
    wait (finished);
    $display("# %s: %.1f us simulated, %0d status polls", case_name, now_s() * 1.0e6, watch_polls);
    if (decided == "") decided = "nothing";
    $display("decided: %s", decided);
    $display("tile_faults_disturbed = %0d", disturbed_faults);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
