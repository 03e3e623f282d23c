`timescale 1ns / 1fs

// mean output frequency over each reference cycle, zero while gated or cleared
module lt_clkbuf_m import lt_model_pkg::*; (
  input logic sample,
  input logic gate,
  input logic clr,
  input real out_phase,
  input int out_probes,
  output real fout,
  output int cycles
);

  `LT_NOW

  bit pass;
  int seen;
  real last_phase, last_time;

  initial begin
    pass = 0;
    seen = 0;
    last_phase = 0.0;
    last_time = 0.0;
    fout = 0.0;
    cycles = 0;
  end

  always @(negedge sample) pass = gate && !clr;

  always @(out_probes) if (out_probes != seen) begin
    seen = out_probes;
    fout = pass && now_s() > last_time ? (out_phase - last_phase) / (now_s() - last_time) : 0.0;
    last_phase = out_phase;
    last_time = now_s();
    cycles++;
  end

endmodule
