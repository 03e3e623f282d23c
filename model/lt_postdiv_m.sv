`timescale 1ns / 1fs

// output phase in output periods, advanced at every probe of the ring; sel and clr are sampled
// mid-cycle, so each reference cycle is divided by the setting the logic held through it
module lt_postdiv_m import lt_model_pkg::*; (
  input logic sample,
  input logic [1:0] sel,
  input logic clr,
  input real ring_phase,
  input int probes,
  output real out_phase,
  output int out_probes
);

  int divide, seen;
  bit held;
  real last;

  initial begin
    divide = 1;
    held = 1;
    seen = 0;
    last = 0.0;
    out_phase = 0.0;
    out_probes = 0;
  end

  always @(negedge sample) begin
    divide = sel == 2'b00 ? 1 : sel == 2'b01 ? 2 : 4;
    held = clr;
  end

  always @(probes) if (probes != seen) begin
    seen = probes;
    if (!held) out_phase += (ring_phase - last) / divide;
    last = ring_phase;
    out_probes++;
  end

endmodule
