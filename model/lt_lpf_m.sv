`timescale 1ns / 1fs

module lt_lpf_m import lt_model_pkg::*; (
  input real icp,
  input logic frc_en,
  input real frc_v
);

  `LT_NOW

  real node[0:2];

  task automatic publish();
    real t;
    int k;
    t = now_s();
    for (k = 0; k < 3; k++)
      node[k] = traj_node(k, t, traj_t0, traj_forced, traj_target, traj_i, traj_s0, traj_s1, traj_s2);
    set_state(t);
  endtask

  task automatic set_state(real t);
    traj_t0 = t;
    traj_forced = frc_en;
    traj_target = frc_v;
    traj_i = frc_en ? 0.0 : icp;
    if (frc_en) begin
      traj_s0 = node[0];
      traj_s1 = node[1];
      traj_s2 = node[2];
    end else begin
      traj_s0 = mode_coordinate(0, node[0], node[1], node[2]);
      traj_s1 = mode_coordinate(1, node[0], node[1], node[2]);
      traj_s2 = mode_coordinate(2, node[0], node[1], node[2]);
    end
    traj_id++;
  endtask

  // preset of the three nodes, as the transistor run's initial conditions
  task automatic preset(real v_in, real v_c2, real v_ctrl);
    node[0] = v_in;
    node[1] = v_c2;
    node[2] = v_ctrl;
    set_state(now_s());
  endtask

  initial begin
    wait (loaded);
    publish();
  end

  always @(icp or frc_en or frc_v) if (loaded) publish();

endmodule
