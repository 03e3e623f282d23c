`timescale 1ns / 1fs

// the comparators are evaluated on the falling edge of the reference, away from the edge on
// which the logic samples them; their own delay is tens of ns
module lt_vwin_m import lt_model_pkg::*; (
  input logic sample,
  input logic ready,
  output logic guard_lo,
  output logic guard_hi,
  output logic edge_lo,
  output logic edge_hi
);

  `LT_NOW

  real volt;

  initial begin
    guard_lo = 0;
    guard_hi = 0;
    edge_lo = 0;
    edge_hi = 0;
  end

  always @(negedge sample) begin
    if (!ready) begin
      guard_lo = 0;
      guard_hi = 0;
      edge_lo = 0;
      edge_hi = 0;
    end else begin
      volt = vctrl_at(now_s());
      guard_lo = volt < thr_v1;
      guard_hi = volt > thr_v2;
      edge_lo = volt < thr_vlo;
      edge_hi = volt > thr_vhi;
    end
  end

endmodule
