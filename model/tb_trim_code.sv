`timescale 1ns / 1fs

// the gain counts of a cold start on one band of the ring table, taken by the real counter with vctrl
// held at the taps, and the code that the real lt_trim makes of them with TRIM at its reset value
module tb_trim_code import lt_model_pkg::*; ();

  `LT_NOW

  localparam real FREF = 50.0e6;
  localparam real OPEN_TIME = 1010.0e-9;
  localparam int TRIM_CYCLES = 200;

  logic clk_ref = 0, rst_n = 0;
  always #10 clk_ref = !clk_ref;

  // taps in the order of lt_trim's inputs: v1, vmid, v2
  real tap_volt[0:2];
  real tap_freq[0:2];
  real mean_count[0:2];
  real count_phase;
  bit running = 0;

  logic count_start = 0;
  logic [2:0] busy, done, dead;
  logic [11:0] count[0:2];

  for (genvar tap = 0; tap < 3; tap++) begin : taps
    // the search counts vmid over 128 reference cycles and the gain taps over 192
    localparam logic [10:0] LENGTH = tap == 1 ? 11'd128 : 11'd192;
    logic ring16 = 0;

    lt_count #(.WIDTH(12)) counter (.clk_ref, .rst_n, .ring16, .start(count_start), .length(LENGTH),
      .busy(busy[tap]), .done(done[tap]), .dead(dead[tap]), .count(count[tap]));

    // the first ring16 edge after the window opens comes count_phase of a period later. At 0.5 every
    // count is the integer nearest its mean, the count that a cold start takes most often
    initial begin
      real period, edge_time;
      wait (running);
      period = 16.0 / tap_freq[tap];
      edge_time = OPEN_TIME + count_phase * period;
      edge_time -= period * $floor((edge_time - 1.0e-9) / period);
      forever begin
        #((edge_time - now_s()) / NS);
        ring16 = 1;
        #((edge_time + 0.5 * period - now_s()) / NS);
        ring16 = 0;
        edge_time += period;
      end
    end
  end

  logic [11:0] trim_reset;

  lt_regs registers (.clk(clk_ref), .rst_n, .psel(1'b0), .penable(1'b0), .pwrite(1'b0), .paddr(8'd0),
    .pwdata(32'd0), .prdata(), .pready(), .pslverr(), .irq(), .enable(), .reband_mask(), .mon_en(),
    .target_n(), .target_p(), .request(), .override_en(), .override_band(), .mon_cfg(), .trim(trim_reset),
    .locked(1'b0), .busy(1'b0), .set_cal_fail(1'b0), .set_no_band(1'b0), .set_reband(1'b0),
    .set_lock_lost(1'b0), .set_mon_flag(1'b0), .band(4'd0), .code(4'd1), .n_use(5'd12), .p_use(3'd1),
    .state_code(4'd0), .mon_count(16'd0), .mon_frequency(16'd0), .cal_v1(12'd0), .cal_mid(12'd0),
    .cal_v2(12'd0));

  logic trim_start = 0;
  logic [9:0] trim_target;
  logic [11:0] trim_v1, trim_mid, trim_v2;
  logic trim_done, trim_valid, trim_below, trim_above;
  logic [3:0] trim_code;

  // a cold start's search has no present lock to scale from, so anchor is low and present unused
  lt_trim trim (.clk(clk_ref), .rst_n, .start(trim_start), .target(trim_target), .anchor(1'b0),
    .present(10'd0), .guard_lo(1'b0), .guard_hi(1'b0), .count_v1(trim_v1), .count_mid(trim_mid),
    .count_v2(trim_v2), .trim(trim_reset), .done(trim_done), .valid(trim_valid), .below(trim_below),
    .above(trim_above), .code(trim_code));

  task automatic stop(string message);
    $display("model error: %s", message);
    $fatal(1, "tb_trim_code");
  endtask

  task automatic need(string name, output real value);
    string text;
    if (!$value$plusargs({name, "=%s"}, text)) stop($sformatf("plusarg +%s= missing", name));
    if (!is_number(text)) stop($sformatf("plusarg +%s=%s is not a number", name, text));
    value = text.atoreal();
  endtask

  task automatic run_trim(int v1_count, int mid_count, int v2_count, output int code);
    int waited;
    @(negedge clk_ref);
    trim_v1 = 12'(v1_count);
    trim_mid = 12'(mid_count);
    trim_v2 = 12'(v2_count);
    trim_start = 1;
    @(negedge clk_ref);
    trim_start = 0;
    waited = 0;
    while (!trim_done && waited < TRIM_CYCLES) begin
      @(negedge clk_ref);
      waited++;
    end
    if (!trim_done) stop($sformatf("lt_trim gave no code within %0d cycles", TRIM_CYCLES));
    code = trim_code;
  endtask

  string dir;
  real number;
  int band, ratio, code, valid, below, above, low, high, other;
  int floor_count[0:2], ceil_count[0:2], taken[0:2];
  string tap_name[0:2] = '{"v1", "mid", "v2"};
  int given;

  initial begin
    if (!$value$plusargs("tables=%s", dir)) stop("plusarg +tables= missing");
    need("band", number); band = $rtoi(number);
    need("n", number); ratio = $rtoi(number);
    need("count_phase", count_phase);
    if (band < 0 || band > 15 || ratio < 12 || ratio > 24) stop("band 0..15 and n 12..24 are needed");
    if (count_phase <= 0.0 || count_phase >= 1.0) stop("count_phase must lie between 0 and 1");

    only_band = band;
    load_scalars(dir);
    load_ring(dir);
    tap_volt[0] = v1;
    tap_volt[1] = vmid;
    tap_volt[2] = v2;
    for (int index = 0; index < 3; index++) begin
      tap_freq[index] = ring_freq(band, tap_volt[index]);
      mean_count[index] = (index == 1 ? 128.0 : 192.0) * tap_freq[index] / 16.0 / FREF;
      floor_count[index] = $rtoi($floor(mean_count[index]));
      ceil_count[index] = $rtoi($ceil(mean_count[index]));
    end
    running = 1;

    // all three windows open on the clock edge at OPEN_TIME
    #100 rst_n = 1;
    #((OPEN_TIME - 5.0e-9 - now_s()) / NS);
    count_start = 1;
    #10 count_start = 0;
    while (busy != 3'b000) @(negedge clk_ref);
    for (int index = 0; index < 3; index++) begin
      if (dead[index]) stop($sformatf("the %s count found ring16 stopped", tap_name[index]));
      if (count[index] != floor_count[index] && count[index] != ceil_count[index])
        stop($sformatf("the %s count is %0d, not next to the mean %.4f", tap_name[index], count[index],
                       mean_count[index]));
      taken[index] = count[index];
    end

    // counts given on the command line (another run's) replace the counter's
    given = 0;
    for (int index = 0; index < 3; index++)
      if ($test$plusargs({"count_", tap_name[index], "="})) begin
        need({"count_", tap_name[index]}, number);
        taken[index] = $rtoi(number);
        given++;
      end
    if (given != 0 && given != 3) stop("give all of +count_v1=, +count_mid= and +count_v2= or none");
    for (int index = 0; index < 3; index++)
      if (taken[index] < 0 || taken[index] > 4095) stop("a count lies outside 0..4095");

    // lt_ctrl gives the search's trim the target n x 24 half counts
    trim_target = 10'(ratio) * 10'd24;
    run_trim(taken[0], taken[1], taken[2], code);
    valid = trim_valid;
    below = trim_below;
    above = trim_above;

    // every count lands on one of its two neighbours of the mean, depending on the ring's phase
    low = 15;
    high = 0;
    for (int pick = 0; pick < 8; pick++) begin
      run_trim(pick[0] ? ceil_count[0] : floor_count[0], pick[1] ? ceil_count[1] : floor_count[1],
               pick[2] ? ceil_count[2] : floor_count[2], other);
      if (other < low) low = other;
      if (other > high) high = other;
    end

    $display("# band %0d at N = %0d: ring %.6g / %.6g / %.6g Hz at v1 / vmid / v2, count phase %.3f",
             band, ratio, tap_freq[0], tap_freq[1], tap_freq[2], count_phase);
    $display("# mean counts %.4f / %.4f / %.4f, TRIM %0d", mean_count[0], mean_count[1], mean_count[2],
             trim_reset);
    if (given != 0) $display("# counts given, not measured");
    $display("trim_count_v1 = %0d", taken[0]);
    $display("trim_count_mid = %0d", taken[1]);
    $display("trim_count_v2 = %0d", taken[2]);
    $display("trim_target = %0d", trim_target);
    $display("trim_value = %0d", trim_reset);
    $display("trim_valid = %0d", valid);
    $display("trim_below = %0d", below);
    $display("trim_above = %0d", above);
    $display("trim_code_low = %0d", low);
    $display("trim_code_high = %0d", high);
    $display("trim_code = %0d", code);

    // lt_search ends such a calibration in cal_fail instead of taking the code
    if (taken[1] < 6 * ratio || taken[1] > 10 * ratio)
      stop($sformatf("the vmid count %0d lies outside %0d..%0d, so lt_search gives up the band", taken[1],
                     6 * ratio, 10 * ratio));
    if (taken[2] < taken[0] + 4) stop("the v2 count is not 4 above the v1 count, so lt_search fails");
    if (!valid) stop("lt_trim found the counts invalid, so lt_search fails");
    $finish;
  end

endmodule
