`timescale 1ns / 1fs

module lt_presc16_m import lt_model_pkg::*; (
  input real start_phase,
  input int hits,
  output real target,
  output logic out
);

  int seen;

  initial begin
    out = 0;
    seen = 0;
    target = -1.0;
    wait (loaded);
    target = 8.0 * ($rtoi(start_phase / 8.0) + 1);

    // high over ring phases 8 to 16 of every 16, so a ring started in that half starts high
    out = $rtoi(start_phase / 8.0) % 2 == 1;
  end

  always @(hits) if (hits != seen) begin
    seen = hits;
    out = !out;
    target += 8.0;
  end

endmodule
