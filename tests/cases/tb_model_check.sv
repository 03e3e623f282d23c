`timescale 1ns / 1fs

// known answers of the block models for tests/test_model.py
module tb_model_check import lt_model_pkg::*; ();

  `LT_NOW

  string dir;
  real icp = 0.0, frc_v = 0.0;
  logic frc_en = 0;

  lt_lpf_m lpf (.icp, .frc_en, .frc_v);

  initial begin
    if (!$value$plusargs("tables=%s", dir)) $fatal(1, "no tables");
    load_tables(dir);
    $display("ring_b1_085 = %.6e", ring_freq(1, 0.85));
    $display("ring_b1_0775 = %.6e", ring_freq(1, 0.775));
    $display("pump_up_8_085 = %.6e", pump_current(8, 0.85, 1'b1));
    $display("pump_dn_8_085 = %.6e", pump_current(8, 0.85, 1'b0));

    // 1 pC into the filter from rest, then left to share between the capacitors
    #10 icp = 10.0e-6;
    #100 icp = 0.0;
    #5000 $display("charge_share_v = %.6e", vctrl_at(now_s()));

    // forced from there to vmid, read after the force settling time
    frc_v = vmid;
    frc_en = 1;
    #(force_settle * 1.0e9) $display("force_error_v = %.6e", vctrl_at(now_s()) - vmid);
    $finish;
  end

endmodule
