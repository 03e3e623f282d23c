`timescale 1ns / 1ps

// a table ring and an ideal lock stand in for the analog core
module tb_ctrl;

    logic        clk_ref = 1'b0;
    logic        rst_n = 1'b0;
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [7:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    logic [31:0] prdata;
    logic        pready, pslverr, irq;
    logic        ring16 = 1'b0;
    logic        guard_lo = 1'b0, guard_hi = 1'b0, edge_lo = 1'b0, edge_hi = 1'b0, slip = 1'b0;
    logic        en, frc_en, cp_en, ext, gate, clr;
    logic [1:0]  frc_sel, sel;
    logic [3:0]  band, code, p;

    lt_ctrl dut (.*);

    always #10 clk_ref = ~clk_ref;

    `include "tb_apb.svh"

    // stimulus ring: 16 bands 4.5 % apart, gain 0.35 /V about vmid
    real    ring_mhz = 0.0;
    real    drift = 1.0;
    real    offset = 1.0;
    logic   ring_dead = 1'b0;
    logic   slip_force = 1'b0;
    logic   never_lock = 1'b0;
    logic   edge_force = 1'b0;
    integer band_cut = 0;
    integer band_used;
    integer settle = 0;
    integer n_out;
    integer n_last = 0;
    integer band_last = 0;
    real    vlock;

    function automatic real band_mhz(input integer b, input real v);
        return 1300.0 * (1.0 - 0.045 * b) * (1.0 + 0.35 * (v - 0.85));
    endfunction

    function automatic real tap(input logic [1:0] s);
        case (s)
            2'b00:   return 0.85;
            2'b01:   return 0.57;
            2'b10:   return 1.13;
            default: return 0.50;
        endcase
    endfunction

    assign n_out = ext ? 16 + p : 8 + p;

    always @(posedge clk_ref) begin
        band_used = band < band_cut ? band_cut : band;
        vlock = 0.85 + ((n_out * 50.0) / (1300.0 * (1.0 - 0.045 * band_used) * drift) - 1.0) / 0.35;
        if (!en) begin
            ring_mhz = 0.0;
            slip     <= 1'b0;
        end else if (frc_en || !cp_en) begin
            ring_mhz = band_mhz(band_used, frc_en ? tap(frc_sel) : 0.85) * drift;
            slip     <= 1'b0;
            settle   = 0;
        end else begin
            if (n_out != n_last || band != band_last) settle = 0;
            else if (settle < 1000) settle = settle + 1;
            if (never_lock || vlock < 0.5 || vlock > 1.2 || settle < 40) begin
                slip <= 1'b1;
            end else begin
                ring_mhz = n_out * 50.0 * offset;
                slip     <= slip_force;
            end
        end
        guard_lo  <= cp_en && vlock < 0.57;
        guard_hi  <= cp_en && vlock > 1.13;
        edge_lo   <= cp_en && vlock < 0.50;
        edge_hi   <= edge_force || cp_en && vlock > 1.20;
        n_last    = n_out;
        band_last = band;
    end

    always begin
        if (ring_dead || ring_mhz < 1.0) begin
            #7;
        end else begin
            ring16 = ~ring16;
            #(8000.0 / ring_mhz);
        end
    end

    // checks
    integer failures = 0;
    integer cycle = 0;
    integer gate_drops = 0;
    logic   gate_last = 1'b0;

    integer gate_fell = 0, clr_rose = 0, en_fell = 0;
    integer same_cycle = 0;
    integer p_meets = 0;
    logic   clr_last = 1'b1, en_last = 1'b0;

    always @(posedge clk_ref) begin
        cycle = cycle + 1;
        if (gate_last && !gate) begin
            gate_drops = gate_drops + 1;
            gate_fell  = cycle;
        end
        if (!clr_last && clr) clr_rose = cycle;
        if (en_last && !en) en_fell = cycle;
        gate_last = gate;
        clr_last  = clr;
        en_last   = en;
    end

    // a re-band trip in the cycle that lt_dvfs commits its decision
    always @(posedge clk_ref)
        if (dut.u_seq.trip && dut.u_dvfs.deciding && dut.trim_done) same_cycle = same_cycle + 1;

    // a same-N request that lt_dvfs takes in the relock cycle
    always @(posedge clk_ref)
        if (dut.relocked && dut.dvfs_ready && dut.u_dvfs.pending && dut.pending_n == dut.n_use)
            p_meets = p_meets + 1;

    task automatic check(input logic ok, input string what);
        if (!ok) begin
            failures = failures + 1;
            $display("FAIL %s at cycle %0d", what, cycle);
        end
    endtask

    task automatic wait_code(input integer code_wanted, input integer limit);
        logic [31:0] value;
        integer start;
        start = cycle;
        value = '0;
        while (cycle - start < limit && value[27:24] != 4'(code_wanted)) apb_read(8'h10, value);
    endtask

    task automatic wait_state(input integer code_wanted, input integer limit, output integer taken);
        logic [31:0] value;
        integer start;
        start = cycle;
        taken = -1;
        while (cycle - start < limit && taken < 0) begin
            apb_read(8'h10, value);
            if (value[27:24] == 4'(code_wanted)) begin
                apb_read(8'h08, value);
                if (!value[1]) taken = cycle - start;
            end
        end
    endtask

    logic [31:0] value;
    logic        error;
    integer      taken;
    integer      start;
    integer      drops;
    integer      meets;

    initial begin
        repeat (5) @(posedge clk_ref);
        rst_n = 1'b1;

        // cold start at N = 24, P = 1
        apb_write(8'h04, 32'h0000_0118, error);
        check(!error, "target 24 accepted");
        start = cycle;
        apb_write(8'h00, 32'h1, error);
        wait_state(6, 2000, taken);
        taken = cycle - start;
        $display("cold_start_cycles = %0d", taken);
        check(taken > 0 && taken <= 1500, "cold start within 30 us");
        repeat (10) @(posedge clk_ref);
        apb_read(8'h10, value);
        $display("cold_start_band = %0d", value[3:0]);
        $display("cold_start_code = %0d", value[7:4]);
        check(value[3:0] == 4'd2, "band 2 holds N = 24");
        check(gate && !clr, "output on after cold start");
        apb_read(8'h08, value);
        check(value[0] && !value[1], "locked and idle");
        check(value[13:8] == 6'd0, "no flag after cold start");

        // P change alone
        drops = gate_drops;
        apb_write(8'h04, 32'h0000_0218, error);
        repeat (20) @(posedge clk_ref);
        check(sel == 2'b01, "sel follows P = 2");
        check(gate_drops == drops, "P change keeps the output on");

        // in-band step 24 -> 23 at P = 1
        apb_write(8'h04, 32'h0000_0117, error);
        start = cycle;
        for (int i = 0; i < 200 && n_out != 23; i++) @(negedge clk_ref);
        $display("inband_load_cycles = %0d", cycle - start);
        repeat (3) @(posedge clk_ref);
        wait_state(6, 1000, taken);
        taken = cycle - start;
        $display("inband_relock_cycles = %0d", taken);
        check(n_out == 23, "divider at 23");
        check(gate_drops == drops, "in-band step keeps the output on");
        check(sel == 2'b00, "P = 1 after lock");

        // in-band step 23 -> 24 at P = 1 holds P = 2 until lock
        apb_write(8'h04, 32'h0000_0118, error);
        for (int i = 0; i < 200 && n_out != 24; i++) @(negedge clk_ref);
        check(sel == 2'b01, "P = 2 held while N rises");
        wait_state(6, 1000, taken);
        check(sel == 2'b00 && n_out == 24, "P = 1 after lock at 24");
        check(gate_drops == drops, "upward step keeps the output on");

        // P alone, written during the relock of 24 -> 23, is served in the relock cycle
        meets = p_meets;
        apb_write(8'h04, 32'h0000_0117, error);
        wait_code(7, 200);
        apb_write(8'h04, 32'h0000_0417, error);
        wait_state(6, 1000, taken);
        repeat (5) @(posedge clk_ref);
        $display("relock_p_meets = %0d", p_meets - meets);
        check(p_meets == meets + 1, "the P request met the relock");
        check(sel == 2'b11 && n_out == 23, "P = 4 at 23 after the relock");
        check(dut.u_dvfs.p_hold == 3'd4 && dut.u_dvfs.good_p == 3'd4, "p_hold and good_p follow p_use");
        apb_read(8'h10, value);
        check(value[18:16] == 3'd4 && value[12:8] == 5'd23, "STATE reads 23 at P = 4");
        check(gate_drops == drops, "P at the relock keeps the output on");
        apb_write(8'h04, 32'h0000_0118, error);
        for (int i = 0; i < 200 && n_out != 24; i++) @(negedge clk_ref);
        wait_state(6, 1000, taken);
        check(sel == 2'b00 && n_out == 24, "back at 24 and P = 1");

        // refused target
        apb_write(8'h04, 32'h0000_0119, error);
        check(error, "n = 25 refused");
        apb_write(8'h04, 32'h0000_0318, error);
        check(error, "p = 3 refused");
        apb_read(8'h04, value);
        check(value[10:0] == 11'h118, "target unchanged");
        apb_read(8'h08, value);
        check(value[8], "err_range set");
        apb_write(8'h08, 32'h0000_0100, error);
        apb_read(8'h08, value);
        check(!value[8], "err_range cleared");

        // monitor
        apb_write(8'h00, 32'h5, error);
        repeat (2200) @(posedge clk_ref);
        apb_read(8'h18, value);
        $display("monitor_count = %0d", value[15:0]);
        check(value[15:0] >= 16'd1535 && value[15:0] <= 16'd1537, "monitor reads 64 N");
        check(value[31:16] == 16'(value[15:0] * 16), "monitor output frequency");
        apb_read(8'h08, value);
        check(!value[13], "no monitor flag in lock");

        // a 1 % step is flagged within two windows
        offset = 1.01;
        start  = cycle;
        value  = '0;
        while (!value[13] && cycle - start < 2 * 1040 + 100) apb_read(8'h08, value);
        $display("monitor_flag_cycles = %0d", cycle - start);
        check(value[13], "1 % step flagged within two windows");
        offset = 1.0;
        repeat (1100) @(posedge clk_ref);
        apb_write(8'h08, 32'h0000_3f00, error);

        // cross-band step 24 -> 12
        drops = gate_drops;
        apb_write(8'h04, 32'h0000_040C, error);
        start = cycle;
        wait_state(6, 2000, taken);
        taken = cycle - start;
        $display("crossband_cycles = %0d", taken);
        apb_read(8'h10, value);
        check(value[3:0] == 4'd12, "band 12 holds N = 12");
        check(gate_drops == drops + 1, "cross-band step gates once");
        check(sel == 2'b11, "P = 4 after the cross-band step");
        apb_read(8'h08, value);
        check(value[13:8] == 6'd0, "no flag after the cross-band step");
        if (value[13:8] != 0) $display("status %h", value);

        // loss of lock
        slip_force = 1'b1;
        start = cycle;
        repeat (60) @(posedge clk_ref);
        slip_force = 1'b0;
        apb_read(8'h08, value);
        check(value[12], "lock_lost set within 1 us");
        wait_state(6, 2000, taken);
        check(taken >= 0, "relocked after the loss");
        apb_write(8'h08, 32'h0000_3f00, error);

        // re-band on the edge comparators
        edge_force = 1'b1;
        repeat (70) @(posedge clk_ref);
        edge_force = 1'b0;
        apb_read(8'h08, value);
        check(value[11], "reband set");
        wait_state(6, 2000, taken);
        check(taken >= 0, "relocked after re-band");
        apb_write(8'h08, 32'h0000_3f00, error);

        // retune with a pump that never relocks: blanking, then a search
        apb_write(8'h04, 32'h0000_0116, error);
        wait_state(6, 3000, taken);
        apb_write(8'h08, 32'h0000_3f00, error);
        apb_write(8'h04, 32'h0000_0118, error);
        wait_code(7, 200);
        never_lock = 1'b1;
        start = cycle;
        wait_code(2, 1000);
        never_lock = 1'b0;
        $display("stuck_retune_cycles = %0d", cycle - start);
        apb_read(8'h08, value);
        check(value[12], "lock_lost after a retune that never relocks");
        check(cycle - start > 200, "loss blanked for 4 us");
        wait_state(6, 3000, taken);
        check(n_out == 24, "relocked at 24 after the search");
        apb_write(8'h08, 32'h0000_3f00, error);

        // masked re-band trips against in-band decisions, the request swept across the trip cycle
        apb_write(8'h00, 32'h7, error);
        drops = gate_drops;
        for (int offset = 14; offset <= 30; offset++) begin
            edge_force = 1'b0;
            repeat (5) @(posedge clk_ref);
            edge_force = 1'b1;
            repeat (offset) @(posedge clk_ref);
            apb_write(8'h04, n_out == 24 ? 32'h0000_0117 : 32'h0000_0118, error);
            wait_state(6, 1000, taken);
            repeat (10) @(posedge clk_ref);
            wait_state(6, 1000, taken);
        end
        edge_force = 1'b0;
        $display("trip_same_cycle = %0d", same_cycle);
        check(same_cycle > 0, "a trip met a decision in the same cycle");
        check(gate_drops == drops, "masked trips against decisions keep the output on");
        check(n_out == 24 || n_out == 23, "divider at the last request");
        apb_read(8'h08, value);
        check(value[11] && !value[12], "reband set and no loss of lock");
        apb_write(8'h00, 32'h5, error);
        if (n_out != 24) begin
            apb_write(8'h04, 32'h0000_0118, error);
            repeat (3) @(posedge clk_ref);
            wait_state(6, 1000, taken);
        end
        apb_write(8'h08, 32'h0000_3f00, error);

        // a second trip soon after a re-band: no_band and no further search
        drops = gate_drops;
        edge_force = 1'b1;
        repeat (3000) @(posedge clk_ref);
        apb_read(8'h08, value);
        check(value[11] && value[10], "reband and no_band after a second trip");
        check(gate_drops == drops + 1, "one re-band search, then none");
        check(gate && n_out == 24, "still locked at 24 with the output on");
        edge_force = 1'b0;
        repeat (5) @(posedge clk_ref);
        apb_write(8'h08, 32'h0000_3f00, error);

        // drift: locked above v2 admits a step down in band, locked below v1 refuses one
        check(n_out == 24 && band == 4'd2, "locked at 24 in band 2 before the drift");
        drift = 1200.0 / (1300.0 * (1.0 - 0.045 * band) * (1.0 + 0.35 * (1.16 - 0.85)));
        repeat (20) @(posedge clk_ref);
        check(guard_hi && !edge_hi, "drifted lock between v2 and vhi");
        drops = gate_drops;
        apb_write(8'h04, 32'h0000_0117, error);
        repeat (3) @(posedge clk_ref);
        wait_state(6, 3000, taken);
        check(gate_drops == drops && n_out == 23, "step away from the guard stays in band");
        apb_write(8'h04, 32'h0000_0118, error);
        repeat (3) @(posedge clk_ref);
        wait_state(6, 3000, taken);
        check(gate_drops == drops && n_out == 24, "step back with the guards quiet stays in band");
        repeat (20) @(posedge clk_ref);
        check(guard_hi, "back above v2");
        apb_write(8'h04, 32'h0000_0114, error);
        repeat (3) @(posedge clk_ref);
        wait_state(6, 3000, taken);
        check(gate_drops == drops && n_out == 20, "24 -> 20 from above v2 stays in band, placed from v2");
        apb_write(8'h04, 32'h0000_0118, error);
        repeat (3) @(posedge clk_ref);
        wait_state(6, 3000, taken);
        check(gate_drops == drops && n_out == 24, "20 -> 24 back above v2 stays in band");
        repeat (20) @(posedge clk_ref);
        check(guard_hi, "above v2 again");
        drift = 1200.0 / (1300.0 * (1.0 - 0.045 * band) * (1.0 + 0.35 * (0.54 - 0.85)));
        repeat (20) @(posedge clk_ref);
        check(guard_lo && !edge_lo, "drifted lock between vlo and v1");
        apb_write(8'h04, 32'h0000_0117, error);
        repeat (3) @(posedge clk_ref);
        wait_state(6, 3000, taken);
        check(gate_drops == drops + 1 && n_out == 23, "step towards the guard searches");
        drift = 1.0;
        apb_read(8'h08, value);
        check(value[13:8] == 6'd0, "no flag in the drift steps");
        if (value[13:8] != 0) $display("status %h", value);

        // no band holds 24 on a cut table: the last setting is restored
        apb_write(8'h04, 32'h0000_0116, error);
        wait_state(6, 3000, taken);
        band_cut = 4;
        apb_write(8'h00, 32'h0, error);
        apb_write(8'h00, 32'h1, error);
        wait_state(6, 3000, taken);
        check(taken >= 0, "locked at 22 on the cut table");
        drops = gate_drops;
        apb_write(8'h04, 32'h0000_0118, error);
        repeat (3) @(posedge clk_ref);
        wait_state(6, 4000, taken);
        apb_read(8'h08, value);
        check(value[10], "no_band raised");
        check(n_out == 22 && gate, "last setting restored and relocked");
        apb_read(8'h10, value);
        check(value[12:8] == 5'd22, "STATE shows 22 after the restore");
        apb_write(8'h08, 32'h0000_3f00, error);

        // no band at cold start keeps the output gated
        apb_write(8'h00, 32'h0, error);
        apb_write(8'h00, 32'h1, error);
        wait_state(8, 3000, taken);
        apb_read(8'h08, value);
        check(value[10] && !gate && clr, "no band at cold start stays gated");
        band_cut = 0;
        apb_write(8'h08, 32'h0000_3f00, error);

        // a request in the halted state starts a new calibration
        apb_write(8'h04, 32'h0000_0114, error);
        wait_state(6, 3000, taken);
        check(taken >= 0 && n_out == 20, "request after a halt recalibrates");

        // override: band 3 trimmed at N = 24, every register read once
        apb_write(8'h14, 32'h0000_0103, error);
        apb_write(8'h04, 32'h0000_0118, error);
        apb_write(8'h00, 32'h0, error);
        apb_write(8'h00, 32'h1, error);
        wait_state(6, 3000, taken);
        apb_read(8'h10, value);
        check(taken >= 0 && value[3:0] == 4'd3, "override band used");
        apb_read(8'h20, value);
        $display("override_cal_mid = %0d", value[15:0]);
        apb_read(8'h24, value);
        $display("override_cal_v1 = %0d", value[15:0]);
        $display("override_cal_v2 = %0d", value[31:16]);
        apb_write(8'h14, 32'h0000_0000, error);
        for (int address = 0; address < 48; address = address + 4) apb_read(8'(address), value);

        // enable dropped inside a search
        apb_write(8'h00, 32'h0, error);
        apb_write(8'h00, 32'h1, error);
        wait_code(3, 500);
        apb_write(8'h00, 32'h0, error);
        repeat (6) @(posedge clk_ref);
        check(!en && !frc_en && clr, "power down inside a search");

        // P alone, written during the band search of a cold start, waits for lock
        apb_write(8'h04, 32'h0000_0118, error);
        apb_write(8'h00, 32'h1, error);
        wait_code(3, 500);
        meets = p_meets;
        apb_write(8'h04, 32'h0000_0218, error);
        wait_state(6, 2000, taken);
        repeat (10) @(posedge clk_ref);
        $display("cold_p_meets = %0d", p_meets - meets);
        check(p_meets == meets + 1, "the P request written in the search met the lock");
        check(gate && sel == 2'b01 && n_out == 24, "the output opens at 24 and P = 2");
        check(dut.u_dvfs.p_hold == 3'd2 && dut.u_dvfs.good_p == 3'd2, "p_hold and good_p at P = 2");

        // power down in lock: gate, then clr, then en
        apb_write(8'h00, 32'h1, error);
        wait_state(6, 2000, taken);
        repeat (10) @(posedge clk_ref);
        check(gate && !clr && en, "output on before the power down");
        apb_write(8'h00, 32'h0, error);
        repeat (12) @(posedge clk_ref);
        $display("power_down_cycles = %0d %0d", clr_rose - gate_fell, en_fell - clr_rose);
        check(gate_fell > 0 && clr_rose > gate_fell && en_fell > clr_rose, "power down in the order gate, clr, en");
        check(!en && !gate && clr, "powered down");

        // dead ring at cold start
        apb_write(8'h00, 32'h0, error);
        repeat (5) @(posedge clk_ref);
        ring_dead = 1'b1;
        apb_write(8'h00, 32'h1, error);
        start = cycle;
        wait_state(8, 2000, taken);
        $display("dead_ring_cycles = %0d", cycle - start);
        apb_read(8'h08, value);
        check(value[9], "cal_fail on a dead ring");
        check(!gate && clr, "gated after a dead ring");
        ring_dead = 1'b0;

        // no lock after release
        apb_write(8'h00, 32'h0, error);
        apb_write(8'h08, 32'h0000_3f00, error);
        never_lock = 1'b1;
        apb_write(8'h00, 32'h1, error);
        start = cycle;
        wait_state(8, 3000, taken);
        $display("no_lock_cycles = %0d", cycle - start);
        apb_read(8'h08, value);
        check(value[9], "cal_fail without lock");
        check(!gate && clr, "gated without lock");
        never_lock = 1'b0;

        // power down
        apb_write(8'h00, 32'h0, error);
        repeat (6) @(posedge clk_ref);
        check(!en && !cp_en && !frc_en && !gate && clr, "power down");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
