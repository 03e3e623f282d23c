`timescale 1ns / 1fs

module lt_phwin_m import lt_model_pkg::*; (
  input logic ref_clk,
  input logic up,
  input logic dn,
  input logic dead,
  output logic slip
);

  `LT_NOW

  real up_rise, dn_rise;
  bit up_high, dn_high, seen;

  initial begin
    slip = 0;
    up_high = 0;
    dn_high = 0;
    seen = 0;
  end

  always @(up) begin
    if (up) begin
      up_rise = now_s();
      up_high = 1;
    end else if (up_high) begin
      if (now_s() - up_rise > phwin_threshold) seen = 1;
      up_high = 0;
    end
  end

  always @(dn) begin
    if (dn) begin
      dn_rise = now_s();
      dn_high = 1;
    end else if (dn_high) begin
      if (now_s() - dn_rise > phwin_threshold) seen = 1;
      dn_high = 0;
    end
  end

  // latched once a reference cycle; the output moves 1 ns after the edge so that the logic,
  // clocked on the same edge, never samples it while it changes
  always @(posedge ref_clk) begin
    if (up_high && now_s() - up_rise > phwin_threshold) seen = 1;
    if (dn_high && now_s() - dn_rise > phwin_threshold) seen = 1;
    slip <= #1 seen && !dead;
    seen = 0;
  end

endmodule
