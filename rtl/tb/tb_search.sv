`timescale 1ns / 1ps

// the counter is replaced by a table of ring frequencies, one per band and force tap
module tb_search;

    logic        clk_ref = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic [4:0]  n = 5'd24;
    logic        override_en = 1'b0;
    logic [3:0]  override_band = 4'd0;
    logic        count_start, count_busy = 1'b0, count_done = 1'b0, count_dead = 1'b0;
    logic [10:0] count_length;
    logic [11:0] count_value = '0;
    logic        trim_start, trim_done, trim_valid, trim_below, trim_above;
    logic [3:0]  trim_code;
    logic [11:0] try_v1, try_mid, try_v2, cal_v1, cal_mid, cal_v2;
    logic        active, done, fail, no_band;
    logic [1:0]  phase, frc_sel;
    logic [3:0]  band_try, band, code;

    lt_search #(.FORCE_CYCLES(50), .BAND_CYCLES(4)) dut (
        .clk(clk_ref), .rst_n(rst_n), .start(start), .abort(1'b0), .n(n),
        .override_en(override_en), .override_band(override_band),
        .count_start(count_start), .count_length(count_length), .count_busy(count_busy),
        .count_done(count_done), .count_dead(count_dead), .count_value(count_value),
        .trim_start(trim_start), .trim_done(trim_done), .trim_valid(trim_valid),
        .trim_below(trim_below), .trim_above(trim_above), .trim_code(trim_code),
        .try_v1(try_v1), .try_mid(try_mid), .try_v2(try_v2),
        .code_load(1'b0), .code_new(4'd0),
        .active(active), .phase(phase), .frc_sel(frc_sel), .band_try(band_try),
        .done(done), .fail(fail), .no_band(no_band), .band(band), .code(code),
        .cal_v1(cal_v1), .cal_mid(cal_mid), .cal_v2(cal_v2)
    );

    lt_trim u_trim (
        .clk(clk_ref), .rst_n(rst_n), .start(trim_start), .target(10'(n) * 10'd24),
        .anchor(1'b0), .present(10'd0), .guard_lo(1'b0), .guard_hi(1'b0),
        .count_v1(try_v1), .count_mid(try_mid), .count_v2(try_v2), .trim(12'd203),
        .done(trim_done), .valid(trim_valid), .below(trim_below), .above(trim_above),
        .code(trim_code)
    );

    always #10 clk_ref = ~clk_ref;

    integer table_kind = 0;
    integer counts_taken = 0;

    function automatic real volts(input logic [1:0] tap);
        case (tap)
            2'b00:   return 0.85;
            2'b01:   return 0.57;
            default: return 1.13;
        endcase
    endfunction

    function automatic real ring_mhz(input integer kind, input integer b, input real v);
        real base, gain;
        base = 1300.0 * (1.0 - 0.045 * b);
        gain = 0.35;
        case (kind)
            1: gain = 0.0;
            2: base = 1000.0 * (1.0 - 0.045 * b);
            3: if (b == 2) gain = 0.05;
            5: base = 5000.0 * (1.0 - 0.045 * b);
            default: ;
        endcase
        return base * (1.0 + gain * (v - 0.85));
    endfunction

    function automatic integer table_count(input integer kind, input integer b, input logic [1:0] tap,
                                           input integer cycles);
        return integer'($floor(ring_mhz(kind, b, volts(tap)) * cycles / 800.0));
    endfunction

    // counter stand-in: the count is ready a few cycles after the window closes
    always @(posedge clk_ref) begin
        count_done <= 1'b0;
        if (count_start) begin
            count_busy   <= 1'b1;
            counts_taken = counts_taken + 1;
            repeat (count_length + 5) @(posedge clk_ref);
            count_busy  <= 1'b0;
            count_done  <= 1'b1;
            count_dead  <= table_kind == 4;
            count_value <= table_kind == 4 ? 12'd0 : 12'(table_count(table_kind, band_try, frc_sel, count_length));
        end
    end

    integer failures = 0;
    integer cycles_used;

    task automatic calibrate(input integer kind, input integer ratio, output integer outcome);
        integer waited;
        table_kind   = kind;
        n            = 5'(ratio);
        counts_taken = 0;
        @(negedge clk_ref);
        start = 1'b1;
        @(negedge clk_ref);
        start   = 1'b0;
        waited  = 0;
        outcome = -1;
        while (outcome < 0 && waited < 4000) begin
            @(posedge clk_ref);
            #1;
            waited = waited + 1;
            if (done)    outcome = 0;
            if (fail)    outcome = 1;
            if (no_band) outcome = 2;
        end
        cycles_used = waited;
    endtask

    // band that the choice rule keeps, by brute force over the table: of the last band whose vmid count reaches
    // 8 N and the next, the slower where 3 x its error is under 2 x the faster one's
    function automatic integer kept_band(input integer kind, input integer ratio);
        integer b, fast, high, low;
        fast = -1;
        for (b = 0; b < 16; b = b + 1)
            if (table_count(kind, b, 2'b00, 128) >= 8 * ratio) fast = b;
        if (fast == 15) return 15;
        if (fast < 0) return 0;
        high = table_count(kind, fast, 2'b00, 128) - 8 * ratio;
        low  = 8 * ratio - table_count(kind, fast + 1, 2'b00, 128);
        return 3 * low < 2 * high ? fast + 1 : fast;
    endfunction

    function automatic real exact_code(input integer ratio, input integer c1, input integer cm,
                                       input integer c2);
        real t, p1, pm, p2, lo, hi, x, w, s;
        t  = 24.0 * ratio;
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
        return 203.0 * t / (256.0 * s);
    endfunction

    integer outcome, ratio, wanted, most_cycles, most_counts;
    real    exact;

    initial begin
        repeat (3) @(posedge clk_ref);
        rst_n = 1'b1;

        // every ratio on the nominal table
        most_cycles = 0;
        most_counts = 0;
        for (ratio = 12; ratio <= 24; ratio = ratio + 1) begin
            calibrate(0, ratio, outcome);
            exact  = exact_code(ratio, cal_v1, cal_mid, cal_v2);
            wanted = integer'($floor(exact + 0.5));
            if (outcome != 0 || band != 4'(kept_band(0, ratio)) || code != 4'(wanted)) begin
                failures = failures + 1;
                $display("FAIL N = %0d: outcome %0d, band %0d (kept %0d), code %0d (exact %0.3f)",
                         ratio, outcome, band, kept_band(0, ratio), code, exact);
            end
            if (cal_mid != 12'(table_count(0, band, 2'b00, 128))) begin
                failures = failures + 1;
                $display("FAIL N = %0d: vmid count of another band kept", ratio);
            end
            if (cycles_used > most_cycles) most_cycles = cycles_used;
            if (counts_taken > most_counts) most_counts = counts_taken;
            if (ratio == 24) begin
                $display("search_band_n24 = %0d", band);
                $display("search_code_n24 = %0d", code);
            end
        end
        $display("search_cycles_max = %0d", most_cycles);
        $display("search_counts_max = %0d", most_counts);

        // force stuck: all taps give one frequency
        calibrate(1, 24, outcome);
        if (outcome != 1) begin
            failures = failures + 1;
            $display("FAIL stuck force gave outcome %0d", outcome);
        end

        // table cut short: band 0 never reaches 1.2 GHz inside [v1, v2]
        calibrate(2, 24, outcome);
        if (outcome != 2) begin
            failures = failures + 1;
            $display("FAIL cut table gave outcome %0d", outcome);
        end

        // the kept band holds the target outside [v1, v2], its faster neighbour inside
        calibrate(3, 24, outcome);
        if (outcome != 0 || band != 4'd1) begin
            failures = failures + 1;
            $display("FAIL neighbour band: outcome %0d band %0d", outcome, band);
        end

        // dead ring
        calibrate(4, 24, outcome);
        $display("dead_ring_search_cycles = %0d", cycles_used);
        if (outcome != 1) begin
            failures = failures + 1;
            $display("FAIL dead ring gave outcome %0d", outcome);
        end

        // vmid count 25 % off the target
        calibrate(5, 12, outcome);
        if (outcome != 1) begin
            failures = failures + 1;
            $display("FAIL vmid range gave outcome %0d", outcome);
        end

        // band override skips the search and trims outside [v1, v2]
        override_en   = 1'b1;
        override_band = 4'd4;
        calibrate(0, 24, outcome);
        $display("override_counts = %0d", counts_taken);
        if (outcome != 0 || band != 4'd4 || counts_taken != 3) begin
            failures = failures + 1;
            $display("FAIL override: outcome %0d band %0d counts %0d", outcome, band, counts_taken);
        end
        override_en = 1'b0;

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
