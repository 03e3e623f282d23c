`timescale 1ns / 1ps

module tb_trim;

    logic        clk_ref = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic [9:0]  target, present;
    logic        anchor = 1'b0, guard_lo = 1'b0, guard_hi = 1'b0;
    logic [11:0] count_v1, count_mid, count_v2, trim;
    logic        done, valid, below, above;
    logic [3:0]  code;

    lt_trim dut (
        .clk(clk_ref), .rst_n(rst_n), .start(start), .target(target),
        .anchor(anchor), .present(present), .guard_lo(guard_lo), .guard_hi(guard_hi),
        .count_v1(count_v1), .count_mid(count_mid), .count_v2(count_v2), .trim(trim),
        .done(done), .valid(valid), .below(below), .above(above), .code(code)
    );

    always #10 clk_ref = ~clk_ref;

    integer unsigned seed = 32'd4099;
    function automatic integer unsigned next_random();
        seed = seed * 32'd1664525 + 32'd1013904223;
        return seed >> 8;
    endfunction

    integer failures = 0;
    integer latency = 0;

    task automatic run(input integer n, input integer c1, input integer cm, input integer c2,
                       input integer a);
        integer waited;
        @(negedge clk_ref);
        target    = 10'(24 * n);
        present   = 10'(24 * n);
        count_v1  = 12'(c1);
        count_mid = 12'(cm);
        count_v2  = 12'(c2);
        trim      = 12'(a);
        start     = 1'b1;
        @(negedge clk_ref);
        start  = 1'b0;
        waited = 1;
        while (!done && waited < 100) begin
            @(negedge clk_ref);
            waited = waited + 1;
        end
        if (waited > latency) latency = waited;
        if (!done) begin
            failures = failures + 1;
            $display("FAIL trim never finished");
        end
    endtask

    // a retune decision: the present target and the guard state as lt_dvfs gives them
    task automatic run_drift(input integer n, input integer old_target, input logic lo, input logic hi,
                             input integer c1, input integer cm, input integer c2, input integer a);
        integer waited;
        @(negedge clk_ref);
        target    = 10'(24 * n);
        present   = 10'(old_target);
        anchor    = 1'b1;
        guard_lo  = lo;
        guard_hi  = hi;
        count_v1  = 12'(c1);
        count_mid = 12'(cm);
        count_v2  = 12'(c2);
        trim      = 12'(a);
        start     = 1'b1;
        @(negedge clk_ref);
        start  = 1'b0;
        waited = 1;
        while (!done && waited < 100) begin
            @(negedge clk_ref);
            waited = waited + 1;
        end
        if (waited > latency) latency = waited;
        anchor = 1'b0;
        if (!done) begin
            failures = failures + 1;
            $display("FAIL drifted trim never finished");
        end
    endtask

    task automatic expect_code(input integer n, input integer c1, input integer cm, input integer c2,
                               input integer a, input integer wanted, input string what);
        run(n, c1, cm, c2, a);
        if (!valid || code != 4'(wanted)) begin
            failures = failures + 1;
            $display("FAIL %s: code %0d, expected %0d", what, code, wanted);
        end
    endtask

    task automatic check_flags(input logic low, input logic high, input string what);
        if (!valid || below != low || above != high) begin
            failures = failures + 1;
            $display("FAIL %s: valid %0d below %0d above %0d, expected below %0d above %0d", what, valid,
                     below, above, low, high);
        end
    endtask

    // the exact slope at the predicted lock voltage, in real numbers
    function automatic real reference(input integer n, input integer c1, input integer cm,
                                      input integer c2, input integer a);
        return reference_at(24.0 * n, c1, cm, c2, a);
    endfunction

    function automatic real reference_at(input real t, input integer c1, input integer cm,
                                         input integer c2, input integer a);
        real p1, pm, p2, lo, hi, x, w, s;
        p1 = 2.0 * c1;
        pm = 3.0 * cm;
        p2 = 2.0 * c2;
        lo = pm - p1;
        hi = p2 - pm;
        if (t <= pm) x = (t - p1) / lo - 1.0;
        else         x = (t - pm) / hi;
        w = x + 0.5;
        if (w < 0.0) w = 0.0;
        if (w > 1.0) w = 1.0;
        s = lo + (hi - lo) * w;
        return a * t / (256.0 * s);
    endfunction

    // target of a drifted decision: scaled as if the present lock sat at the trip point nearest its
    // calibrated place, rounded half up
    function automatic integer drift_goal(input integer n, input integer old_target, input integer side,
                                          input integer c1, input integer c2);
        integer anchor_point;
        anchor_point = 0;
        if (side == 2 ? old_target < 2 * c2 : side == 0 && old_target > 2 * c2) anchor_point = 2 * c2;
        else if (side == 1 ? old_target > 2 * c1 : side == 0 && old_target < 2 * c1) anchor_point = 2 * c1;
        if (anchor_point == 0) return 24 * n;
        return (24 * n * anchor_point + old_target / 2) / old_target;
    endfunction

    integer i, n, c1, cm, c2, a, wanted, near_half, random_cases, drift_cases, old_n, side, goal;
    real    exact, fraction;

    initial begin
        repeat (3) @(posedge clk_ref);
        rst_n = 1'b1;
        near_half = 0;

        // round half up where truncation gives one less
        expect_code(12, 142, 116, 214, 256, 5, "4.5 rounds to 5");
        expect_code(16, 185, 133, 220, 203, 11, "10.5 rounds to 11");
        expect_code(12, 142, 116, 214, 250, 4, "4.39 rounds to 4");
        expect_code(16, 185, 133, 220, 196, 10, "10.14 rounds to 10");

        // upper chord, slope of the upper chord alone
        expect_code(12, 100, 90, 180, 256, 3, "upper chord");

        // interpolated slope: three quarters along the lower chord, weight 1/4
        expect_code(12, 117, 102, 173, 256, 5, "interpolated slope, 4.5 rounds to 5");

        // clamps
        expect_code(24, 285, 193, 290, 256, 15, "code clamped to 15");
        expect_code(12, 10, 100, 800, 16, 1, "code clamped to 1");

        // outside the gain points
        run(24, 300, 210, 330, 203);
        if (!below || above || !valid) begin
            failures = failures + 1;
            $display("FAIL target below v1 not flagged");
        end
        run(24, 200, 140, 230, 203);
        if (below || !above || !valid) begin
            failures = failures + 1;
            $display("FAIL target above v2 not flagged");
        end

        // no division on a flat or falling curve
        run(24, 288, 192, 288, 203);
        if (valid) begin
            failures = failures + 1;
            $display("FAIL flat gain accepted");
        end
        run(24, 300, 192, 270, 203);
        if (valid) begin
            failures = failures + 1;
            $display("FAIL falling gain accepted");
        end

        // locked above v2 after the ring slowed: 24 -> 20 placed from v2, inside where calibration says below
        run(20, 243, 181, 299, 203);
        check_flags(1, 0, "24 -> 20 on the calibration alone");
        run_drift(20, 576, 1'b0, 1'b1, 243, 181, 299, 203);
        check_flags(0, 0, "24 -> 20 placed from v2");
        wanted = integer'($floor(reference_at(498.0, 243, 181, 299, 203) + 0.5));
        if (code != 4'(wanted)) begin
            failures = failures + 1;
            $display("FAIL 24 -> 20 placed from v2: code %0d, expected %0d", code, wanted);
        end

        // guard and calibration agree: the target is used as it is
        run_drift(20, 576, 1'b0, 1'b1, 200, 163, 280, 203);
        check_flags(0, 0, "lock above v2 as calibrated");
        wanted = integer'($floor(reference(20, 200, 163, 280, 203) + 0.5));
        if (code != 4'(wanted)) begin
            failures = failures + 1;
            $display("FAIL lock above v2 as calibrated: code %0d, expected %0d", code, wanted);
        end

        // locked below v1 after the ring sped up: 22 -> 20 placed from v1 falls below it
        run_drift(20, 528, 1'b1, 1'b0, 225, 170, 290, 203);
        check_flags(1, 0, "22 -> 20 placed from v1");

        // guards quiet while calibration places the lock above v2: placed from v2
        run_drift(20, 576, 1'b0, 1'b0, 235, 170, 280, 203);
        check_flags(1, 0, "24 -> 20 with quiet guards placed from v2");

        // a quotient beyond 14 bits saturates and reads above v2
        run_drift(24, 0, 1'b0, 1'b1, 243, 181, 299, 203);
        check_flags(0, 1, "saturated target");

        // random drifted decisions against real numbers
        drift_cases = 0;
        for (i = 0; i < 300; i = i + 1) begin
            old_n = 12 + next_random() % 13;
            n     = 12 + next_random() % 13;
            side  = next_random() % 3;
            a     = 150 + next_random() % 120;
            cm    = 8 * old_n - old_n / 2 + next_random() % (old_n + 1);
            c1    = (3 * cm) / 2 - 10 - next_random() % (3 * old_n);
            c2    = (3 * cm) / 2 + 10 + next_random() % (3 * old_n);
            goal  = drift_goal(n, 24 * old_n, side, c1, c2);
            run_drift(n, 24 * old_n, side == 1, side == 2, c1, cm, c2, a);
            check_flags(goal < 2 * c1, goal > 2 * c2, $sformatf("random drift %0d from %0d side %0d", n, old_n, side));
            if (goal < 2 * c1 || goal > 2 * c2) continue;
            drift_cases = drift_cases + 1;
            exact  = reference_at(real'(goal), c1, cm, c2, a);
            wanted = integer'($floor(exact + 0.5));
            if (wanted < 1) wanted = 1;
            if (wanted > 15) wanted = 15;
            fraction = exact - $floor(exact);
            if (code != 4'(wanted)) begin
                if (fraction > 0.49 && fraction < 0.51 && (code == 4'(wanted - 1) || code == 4'(wanted + 1))) begin
                    near_half = near_half + 1;
                end else begin
                    failures = failures + 1;
                    $display("FAIL random drift n %0d from %0d side %0d counts %0d %0d %0d trim %0d: code %0d, exact %0.3f",
                             n, old_n, side, c1, cm, c2, a, code, exact);
                end
            end
        end

        // random calibrations against the real-number slope
        random_cases = 0;
        for (i = 0; i < 400; i = i + 1) begin
            n  = 12 + next_random() % 13;
            a  = 150 + next_random() % 120;
            cm = 8 * n - n / 2 + next_random() % (n + 1);
            c1 = (3 * cm) / 2 - 10 - next_random() % (3 * n);
            c2 = (3 * cm) / 2 + 10 + next_random() % (3 * n);
            if (24 * n < 2 * c1 || 24 * n > 2 * c2) continue;
            random_cases = random_cases + 1;
            exact  = reference(n, c1, cm, c2, a);
            wanted = integer'($floor(exact + 0.5));
            if (wanted < 1) wanted = 1;
            if (wanted > 15) wanted = 15;
            run(n, c1, cm, c2, a);
            fraction = exact - $floor(exact);
            if (code != 4'(wanted)) begin
                // the weight has 8 bits, so only a result within 1 % of a half may round the other way
                if (fraction > 0.49 && fraction < 0.51 && (code == 4'(wanted - 1) || code == 4'(wanted + 1))) begin
                    near_half = near_half + 1;
                end else begin
                    failures = failures + 1;
                    $display("FAIL random n %0d counts %0d %0d %0d trim %0d: code %0d, exact %0.3f",
                             n, c1, cm, c2, a, code, exact);
                end
            end
        end
        $display("trim_random_cases = %0d", random_cases);
        $display("trim_drift_cases = %0d", drift_cases);
        $display("trim_near_half = %0d", near_half);
        $display("trim_latency_cycles = %0d", latency);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
