`timescale 1ns / 1fs

module lt_cp_m import lt_model_pkg::*; (
  input logic up,
  input logic dn,
  input logic en,
  input logic [3:0] code,
  input logic dead,
  output real icp
);

  `LT_NOW

  real volt;

  initial icp = 0.0;

  task automatic update();
    if (!loaded || en !== 1'b1 || dead) icp = 0.0;
    else begin
      volt = vctrl_at(now_s());
      icp = (up === 1'b1 ? pump_current(code, volt, 1'b1) : 0.0) -
            (dn === 1'b1 ? pump_current(code, volt, 1'b0) : 0.0);
    end
  endtask

  always @(up or dn or en or code or dead or loaded) update();

  // a long pulse is re-evaluated every 2 ns, so that the current follows vctrl into the headroom limit
  always begin
    wait (up === 1'b1 || dn === 1'b1);
    #2;
    if (up === 1'b1 || dn === 1'b1) update();
  end

endmodule
