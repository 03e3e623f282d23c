`timescale 1ns / 1fs

// the analog models alone, started in lock from a preset as the transistor step run is, with a
// reference phase step; writes the phase error (fb edge minus reference edge) of every cycle
module tb_step import lt_model_pkg::*; ();

  `LT_NOW

  localparam real TREF = 20.0e-9;
  localparam int MAX_CYCLES = 4096;

  logic ref_clk = 0;
  logic [3:0] band, code, p;
  logic en = 0, cp_en = 0;
  int ratio;
  logic ring16, guard_lo, guard_hi, edge_lo, edge_hi, slip, fb, up, dn, ready;
  real fout, ring_phase, ring_freq_now;
  int fout_cycles, ratio_now;

  string dir, out_file;
  int band_arg, code_arg, cycles, step_cycle, fd, fb_count;
  real vctrl_pre, vc2_pre, vin_pre, step, t_arm;
  real ref_time[0:MAX_CYCLES-1];
  real vctrl_seen[0:MAX_CYCLES-1];
  real fb_time[0:2*MAX_CYCLES-1];

  lt_core_m core (.ref_clk, .p, .ext(1'b1), .band, .code, .en, .cp_en, .frc_en(1'b0), .frc_sel(2'b00),
    .sel(2'b00), .gate(1'b1), .clr(1'b0), .ring16, .guard_lo, .guard_hi, .edge_lo, .edge_hi, .slip,
    .ring_scale(1.0), .ring_dead(0), .pump_dead(1'b0), .phwin_dead(1'b0), .start_phase(0.0),
    .fb, .up, .dn, .ready, .fout, .fout_cycles, .ring_phase, .ring_freq_now, .ratio_now);

  task automatic need(string name, output real value);
    string text;
    if (!$value$plusargs({name, "=%s"}, text)) begin
      $display("model error: plusarg +%s= missing", name);
      $fatal(1, "tb_step");
    end
    if (!is_number(text)) begin
      $display("model error: plusarg +%s=%s is not a number", name, text);
      $fatal(1, "tb_step");
    end
    value = text.atoreal();
  endtask

  task automatic optional(string name, real fallback, output real value);
    if ($test$plusargs({name, "="})) need(name, value);
    else value = fallback;
  endtask

  real number;

  initial begin
    if (!$value$plusargs("tables=%s", dir)) begin
      $display("model error: plusarg +tables= missing");
      $fatal(1, "tb_step");
    end
    if (!$value$plusargs("out=%s", out_file)) out_file = "step.txt";
    need("band", number); band_arg = $rtoi(number);
    need("code", number); code_arg = $rtoi(number);
    need("vctrl", vctrl_pre);
    optional("vc2", vctrl_pre, vc2_pre);
    optional("vin", vctrl_pre, vin_pre);
    optional("dstep", 200.0e-12, step);
    optional("nstep", 10.0, number); step_cycle = $rtoi(number);
    optional("cycles", 55.0, number); cycles = $rtoi(number);
    optional("n", 24.0, number); ratio = $rtoi(number);
    if (band_arg < 0 || band_arg > 15 || code_arg < 1 || code_arg > 15 || cycles < 2 ||
        cycles > MAX_CYCLES || ratio < 16 || ratio > 24) begin
      $display("model error: band 0..15, code 1..15, n 16..24 and cycles 2..%0d are needed", MAX_CYCLES);
      $fatal(1, "tb_step");
    end
    band = band_arg;
    code = code_arg;
    p = ratio - 16;
    only_band = band_arg;
    only_code = code_arg;
    only_ratio = ratio;
    load_tables(dir);
    core.lpf.preset(vin_pre, vc2_pre, vctrl_pre);
    en = 1;
  end

  // the reference is armed by the first divider edge, and the pump enabled with it
  initial begin
    fb_count = 0;
    wait (loaded);
    @(posedge fb);
    t_arm = now_s();
    cp_en = 1;
    for (int k = 0; k < cycles; k++) begin
      ref_time[k] = t_arm + k * TREF + (k >= step_cycle ? step : 0.0);
      #((ref_time[k] - now_s()) / NS);
      ref_clk = 1;
      vctrl_seen[k] = vctrl_at(now_s());
      #(TREF / 2.0 / NS);
      ref_clk = 0;
    end
    #(TREF / 2.0 / NS);
    report();
    $finish;
  end

  always @(posedge fb) if (fb_count < 2 * MAX_CYCLES) begin
    fb_time[fb_count] = now_s();
    fb_count++;
  end

  task automatic report();
    real error, best, stepped;
    fd = $fopen(out_file, "w");
    if (fd == 0) begin
      $display("model error: cannot write %s", out_file);
      $fatal(1, "tb_step");
    end
    $fdisplay(fd, "# cycle error vctrl (model step run, band %0d, code %0d, N = %0d, step %.4g s at cycle %0d)",
              band_arg, code_arg, ratio, step, step_cycle);
    for (int k = 0; k < cycles; k++) begin
      best = 1.0;
      for (int j = 0; j < fb_count; j++)
        if ((fb_time[j] - ref_time[k] < 0.0 ? ref_time[k] - fb_time[j] : fb_time[j] - ref_time[k]) <
            (best < 0.0 ? -best : best))
          best = fb_time[j] - ref_time[k];
      $fdisplay(fd, "%0d %.6e %.6f", k, best, vctrl_seen[k]);
      if (k == step_cycle) stepped = best;
      if (k == cycles - 1) error = best;
    end
    $fclose(fd);
    $display("step_error_ps = %.3f", stepped * 1.0e12);
    $display("step_final_error_ps = %.3f", error * 1.0e12);
  endtask

endmodule
