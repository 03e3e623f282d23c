`timescale 1ns / 1fs

// dumps lt_ctrl from 2 us after its first lock for two monitor windows, then ends the run
module lt_flow_activity;

  localparam real SETTLE_NS = 2000.0;
  localparam real SPAN_NS = 2 * 1024 * 20.0;

  string path;

  initial begin
    if (!$value$plusargs("vcd=%s", path)) begin
      $display("activity error: plusarg +vcd= missing");
      $fatal(1, "lt_flow_activity");
    end
    wait (tb_cases.pll.ctrl.locked === 1'b1);
    $display("# first lock at %.3f us", $realtime / 1000.0);
    #(SETTLE_NS);
    $dumpfile(path);
    $dumpvars(0, tb_cases.pll.ctrl);
    #(SPAN_NS);
    $dumpflush;
    $display("# activity dumped from %.3f us to %.3f us, failures so far %0d", ($realtime - SPAN_NS) / 1000.0,
             $realtime / 1000.0, tb_cases.failures);
    $display("activity_locked = %0d", tb_cases.pll.ctrl.locked);
    $finish;
  end

endmodule
