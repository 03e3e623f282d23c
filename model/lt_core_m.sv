`timescale 1ns / 1fs

module lt_core_m import lt_model_pkg::*; (
  input logic ref_clk,
  input logic [3:0] p,
  input logic ext,
  input logic [3:0] band,
  input logic [3:0] code,
  input logic en,
  input logic cp_en,
  input logic frc_en,
  input logic [1:0] frc_sel,
  input logic [1:0] sel,
  input logic gate,
  input logic clr,
  output logic ring16,
  output logic guard_lo,
  output logic guard_hi,
  output logic edge_lo,
  output logic edge_hi,
  output logic slip,

  // testbench knobs
  input real ring_scale,
  input int ring_dead,
  input logic pump_dead,
  input logic phwin_dead,
  input real start_phase,

  // observation
  output logic fb,
  output logic up,
  output logic dn,
  output logic ready,
  output real fout,
  output int fout_cycles,
  output real ring_phase,
  output real ring_freq_now,
  output int ratio_now
);

  real icp, frc_v, out_phase;
  real presc_target, boundary_target, capture_target;
  int presc_hits, boundary_hits, capture_hits, probes, out_probes;

  lt_bias_m bias (.en, .frc_sel, .ready, .frc_v);

  lt_ring_m ring (.en, .ready, .band, .scale(ring_scale), .dead(ring_dead), .start_phase,
    .target0(presc_target), .target1(boundary_target), .target2(capture_target),
    .hits0(presc_hits), .hits1(boundary_hits), .hits2(capture_hits),
    .probe(ref_clk), .phase(ring_phase), .freq(ring_freq_now), .probes);

  lt_presc16_m presc16 (.start_phase, .hits(presc_hits), .target(presc_target), .out(ring16));

  lt_mmd_m mmd (.p, .ext, .start_phase, .freq(ring_freq_now), .boundary_hits, .capture_hits,
    .boundary_target, .capture_target, .fb, .ratio_now);

  lt_pfd_m pfd (.ref_clk, .fb, .up, .dn);

  lt_phwin_m phwin (.ref_clk, .up, .dn, .dead(phwin_dead), .slip);

  lt_cp_m pump (.up, .dn, .en(cp_en), .code, .dead(pump_dead), .icp);

  lt_lpf_m lpf (.icp, .frc_en, .frc_v);

  lt_vwin_m vwin (.sample(ref_clk), .ready, .guard_lo, .guard_hi, .edge_lo, .edge_hi);

  lt_postdiv_m postdiv (.sample(ref_clk), .sel, .clr, .ring_phase, .probes, .out_phase, .out_probes);

  lt_clkbuf_m clkbuf (.sample(ref_clk), .gate, .clr, .out_phase, .out_probes, .fout,
    .cycles(fout_cycles));

endmodule
