`timescale 1ns / 1fs

module lt_bias_m import lt_model_pkg::*; (
  input logic en,
  input logic [1:0] frc_sel,
  output logic ready,
  output real frc_v
);

  int start;

  initial begin
    ready = 0;
    frc_v = 0.0;
    start = 0;
  end

  always @(en) begin
    start++;
    if (!en) ready = 0;
    else settle(start);
  end

  task automatic settle(int mine);
    fork
      begin
        wait (loaded);
        #(bias_settle / NS);
        if (start == mine && en) ready = 1;
      end
    join_none
  endtask

  always @(ready or frc_sel or loaded) begin
    if (!ready) frc_v = 0.0;
    else case (frc_sel)
      2'b00: frc_v = vmid;
      2'b01: frc_v = v1;
      2'b10: frc_v = v2;
      default: frc_v = vlo;
    endcase
  end

endmodule
