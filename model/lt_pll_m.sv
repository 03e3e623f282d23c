`timescale 1ns / 1fs

module lt_pll_m import lt_model_pkg::*; (
  input logic clk_ref,
  input logic rst_n,
  input logic psel,
  input logic penable,
  input logic pwrite,
  input logic [7:0] paddr,
  input logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic pready,
  output logic pslverr,
  output logic irq,

  // testbench knobs
  input real ring_scale,
  input int ring_dead,
  input logic pump_dead,
  input logic phwin_dead,
  input real start_phase,

  // observation
  output logic en,
  output logic gate,
  output logic [1:0] sel,
  output logic fb,
  output real fout,
  output int fout_cycles,
  output real ring_freq_now,
  output int ratio_now
);

  logic ring16, guard_lo, guard_hi, edge_lo, edge_hi, slip;
  logic frc_en, cp_en, ext, clr, up, dn, ready;
  logic [1:0] frc_sel;
  logic [3:0] band, code, p;
  real ring_phase;

  lt_ctrl ctrl (.clk_ref, .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .irq, .ring16, .guard_lo, .guard_hi, .edge_lo, .edge_hi, .slip, .en, .frc_en, .frc_sel, .cp_en,
    .band, .code, .p, .ext, .sel, .gate, .clr);

  lt_core_m core (.ref_clk(clk_ref), .p, .ext, .band, .code, .en, .cp_en, .frc_en, .frc_sel, .sel,
    .gate, .clr, .ring16, .guard_lo, .guard_hi, .edge_lo, .edge_hi, .slip, .ring_scale, .ring_dead,
    .pump_dead, .phwin_dead, .start_phase, .fb, .up, .dn, .ready, .fout, .fout_cycles, .ring_phase,
    .ring_freq_now, .ratio_now);

endmodule
