`timescale 1ns / 1fs

// phase accumulator: the phase counts ring periods, rising edges at whole numbers. clients ask for
// an alarm at a phase (target) and see it as a step of their hit count
module lt_ring_m import lt_model_pkg::*; (
  input logic en,
  input logic ready,
  input logic [3:0] band,
  input real scale,
  input int dead,
  input real start_phase,
  input real target0,
  input real target1,
  input real target2,
  output int hits0,
  output int hits1,
  output int hits2,
  input logic probe,
  output real phase,
  output real freq,
  output int probes
);

  `LT_NOW

  localparam real TOLERANCE = 1.0e-5;
  localparam real SIMPSON_STEP = 2.0e-9;

  // settings and trajectory in use since the last advance
  bit run_now;
  int band_now, dead_now;
  real scale_now;
  real t0, target_v, current, s0, s1, s2;
  bit forced;

  real t_last;
  bit started;
  int hits[0:2];
  bit reached[0:2];
  real aimed[0:2];
  int generation;
  event wake;

  initial begin
    run_now = 0;
    started = 0;
    phase = 0.0;
    freq = 0.0;
    probes = 0;
    t_last = 0.0;
    generation = 0;
    for (int k = 0; k < 3; k++) begin
      hits[k] = 0;
      reached[k] = 1;
      aimed[k] = -1.0;
    end
  end

  function automatic real freq_of(real volt);
    real f;
    if (!run_now) return 0.0;
    case (dead_now)
      1: return 0.0;
      2: f = ring_freq(band_now, vmid);
      3: f = ring_freq(band_now, 2.0 * vmid - volt);
      default: f = ring_freq(band_now, volt);
    endcase
    return f * scale_now;
  endfunction

  function automatic real freq_at(real t);
    return freq_of(traj_node(2, t, t0, forced, target_v, current, s0, s1, s2));
  endfunction

  // phase gained from ta to tb (Simpson)
  function automatic real gain(real ta, real tb);
    int n, i;
    real h, sum;
    if (!run_now || tb <= ta) return 0.0;
    n = 2 * ($rtoi((tb - ta) / (2.0 * SIMPSON_STEP)) + 1);
    h = (tb - ta) / n;
    sum = freq_at(ta) + freq_at(tb);
    for (i = 1; i < n; i++) sum += (i % 2 == 1 ? 4.0 : 2.0) * freq_at(ta + i * h);
    return sum * h / 3.0;
  endfunction

  task automatic advance();
    real t;
    t = now_s();
    phase += gain(t_last, t);
    t_last = t;
  endtask

  task automatic adopt();
    run_now = en && ready && loaded;
    band_now = band;
    dead_now = dead;
    scale_now = scale;
    t0 = traj_t0;
    forced = traj_forced;
    target_v = traj_target;
    current = traj_i;
    s0 = traj_s0;
    s1 = traj_s1;
    s2 = traj_s2;
    if (run_now && !started) begin
      started = 1;
      phase = start_phase;
    end
  endtask

  // time to gain a given phase from now, by Newton steps on the integral
  function automatic real time_to(real rest);
    real t, dt, f;
    t = now_s();
    f = freq_at(t);
    if (f <= 0.0) return -1.0;
    dt = rest / f;
    for (int i = 0; i < 2; i++) begin
      f = freq_at(t + dt);
      if (f <= 0.0) return dt;
      dt += (rest - gain(t, t + dt)) / f;
      if (dt < 0.0) dt = 0.0;
    end
    return dt;
  endfunction

  task automatic reschedule();
    real rest, best, dt;
    int first;
    generation++;
    if (!run_now) return;
    best = 1.0e9;
    first = -1;
    for (int k = 0; k < 3; k++)
      if (!reached[k]) begin
        rest = aimed[k] - phase;
        if (rest < best) begin
          best = rest;
          first = k;
        end
      end
    if (first < 0) return;
    if (best <= TOLERANCE) dt = 0.0;
    else dt = time_to(best);
    if (dt >= 0.0) arm(dt, generation);
  endtask

  task automatic arm(real dt, int mine);
    fork
      begin
        #(dt / NS);
        if (mine == generation) -> wake;
      end
    join_none
  endtask

  always @(wake) begin
    advance();
    for (int k = 0; k < 3; k++)
      if (!reached[k] && aimed[k] - phase <= TOLERANCE) begin
        reached[k] = 1;
        hits[k]++;
      end
    reschedule();
  end

  always @(en or ready or band or scale or dead or traj_id or loaded) begin
    advance();
    adopt();
    freq = freq_at(now_s());
    reschedule();
  end

  always @(target0 or target1 or target2) begin
    aim(0, target0);
    aim(1, target1);
    aim(2, target2);
    advance();
    reschedule();
  end

  task automatic aim(int k, real value);
    if (value != aimed[k]) begin
      aimed[k] = value;
      reached[k] = value < 0.0;
    end
  endtask

  assign hits0 = hits[0];
  assign hits1 = hits[1];
  assign hits2 = hits[2];

  always @(posedge probe) begin
    advance();
    freq = freq_at(now_s());
    probes++;
  end

endmodule
