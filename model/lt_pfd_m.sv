`timescale 1ns / 1fs

module lt_pfd_m import lt_model_pkg::*; (
  input logic ref_clk,
  input logic fb,
  output logic up,
  output logic dn
);

  initial begin
    up = 0;
    dn = 0;
  end

  always @(posedge ref_clk) up = 1;
  always @(posedge fb) dn = 1;

  // both high: cleared together after the reset delay, which is the shortest pulse at alignment
  always begin
    wait (up && dn);
    #(pfd_reset / NS);
    up = 0;
    dn = 0;
  end

endmodule
