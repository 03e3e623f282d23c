`timescale 1ns / 1fs

// retimed divider: the word is captured N - 8 ring periods after the boundary and sets the length
// of the next cycle; fb rises the measured delay after the boundary edge for one ring period
module lt_mmd_m import lt_model_pkg::*; (
  input logic [3:0] p,
  input logic ext,
  input real start_phase,
  input real freq,
  input int boundary_hits,
  input int capture_hits,
  output real boundary_target,
  output real capture_target,
  output logic fb,
  output int ratio_now
);

  real base, delay, width;
  int ratio_next, seen_boundary, seen_capture;

  // an unknown word (the logic still in reset) is taken as 16
  function automatic int ratio();
    if ((^{p, ext}) === 1'bx) return 16;
    return ext ? 16 + p : 8 + p[2:0];
  endfunction

  function automatic real capture_offset(int n);
    return n > 9 ? n - 8.0 : 1.0;
  endfunction

  initial begin
    fb = 0;
    seen_boundary = 0;
    seen_capture = 0;
    boundary_target = -1.0;
    capture_target = -1.0;
    ratio_now = 0;
    wait (loaded);
    // the cells start in an arbitrary state, taken here as a cycle of 16
    base = $rtoi(start_phase) + 1.0;
    ratio_now = 16;
    ratio_next = ratio_now;
    capture_target = base + capture_offset(ratio_now);
    boundary_target = base + ratio_now;
  end

  always @(capture_hits) if (capture_hits != seen_capture) begin
    seen_capture = capture_hits;
    ratio_next = ratio();
  end

  always @(boundary_hits) if (boundary_hits != seen_boundary) begin
    seen_boundary = boundary_hits;
    delay = div_delay[ratio_now];
    width = freq > 0.0 ? 1.0 / freq : 1.0e-9;
    fb <= #(delay / NS) 1'b1;
    fb <= #((delay + width) / NS) 1'b0;
    base += ratio_now;
    ratio_now = ratio_next;
    capture_target = base + capture_offset(ratio_now);
    boundary_target = base + ratio_now;
  end

endmodule
