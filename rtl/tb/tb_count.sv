`timescale 1ns / 1ps

module tb_count;

    logic        clk_ref = 1'b0;
    logic        rst_n = 1'b0;
    logic        ring16 = 1'b0;
    logic        start = 1'b0;
    logic [10:0] length = 11'd128;
    logic        busy, done, dead;
    logic [11:0] count;

    lt_count #(.WIDTH(12), .TIMEOUT(64)) dut (.*);

    always #10 clk_ref = ~clk_ref;

    real    half = 5.0;
    logic   running = 1'b1;
    integer edges = 0;

    always begin
        if (running) begin
            ring16 = ~ring16;
            if (ring16) edges = edges + 1;
            #(half);
        end else begin
            #3;
        end
    end

    // fixed-seed generator, the same sequence in every simulator
    integer unsigned seed = 32'd20261;
    function automatic integer unsigned next_random();
        seed = seed * 32'd1664525 + 32'd1013904223;
        return seed >> 8;
    endfunction

    integer failures = 0;
    integer windows = 0;
    integer worst_milli = 0;

    task automatic measure(input integer cycles, output integer result, output logic was_dead,
                           output integer latency);
        integer waited;
        @(negedge clk_ref);
        length = 11'(cycles);
        start  = 1'b1;
        @(negedge clk_ref);
        start   = 1'b0;
        waited  = 0;
        while (!done && waited < cycles + 400) begin
            @(negedge clk_ref);
            waited = waited + 1;
        end
        result   = count;
        was_dead = dead;
        latency  = waited;
        if (!done) begin
            failures = failures + 1;
            $display("FAIL count handshake hung");
        end
    endtask

    integer result, latency, i, cycles;
    logic   was_dead;
    real    expected, error;

    initial begin
        repeat (3) @(posedge clk_ref);
        rst_n = 1'b1;
        repeat (3) @(posedge clk_ref);

        // random ring16 periods from 3 to 60 ns, random start phases
        for (i = 0; i < 200; i = i + 1) begin
            half = 1.5 + (next_random() % 28500) / 1000.0;
            #((next_random() % 1000) / 50.0);
            case (i % 4)
                0: cycles = 16;
                1: cycles = 128;
                2: cycles = 192;
                default: cycles = 1024;
            endcase
            measure(cycles, result, was_dead, latency);
            expected = cycles * 20.0 / (2.0 * half);
            if (expected > 4095.0) expected = 4095.0;
            error = result - expected;
            if (error < 0.0) error = -error;
            if (integer'(error * 1000.0) > worst_milli) worst_milli = integer'(error * 1000.0);
            if (was_dead || error > 1.0) begin
                failures = failures + 1;
                $display("FAIL window %0d: period %0.3f ns, %0d cycles, count %0d, expected %0.2f",
                         i, 2.0 * half, cycles, result, expected);
            end
            windows = windows + 1;
        end
        $display("count_windows = %0d", windows);
        $display("count_worst_error_milli = %0d", worst_milli);

        // saturation at 4095
        half = 2.0;
        measure(1024, result, was_dead, latency);
        $display("count_saturated = %0d", result);
        if (result != 4095 || was_dead) begin
            failures = failures + 1;
            $display("FAIL saturation");
        end

        // dead ring: the handshake times out
        running = 1'b0;
        measure(128, result, was_dead, latency);
        $display("dead_latency_cycles = %0d", latency);
        if (!was_dead || result != 0) begin
            failures = failures + 1;
            $display("FAIL dead ring not reported");
        end

        // ring stops inside a window, then starts again
        running = 1'b1;
        half = 5.0;
        fork
            measure(128, result, was_dead, latency);
            begin
                repeat (60) @(posedge clk_ref);
                running = 1'b0;
            end
        join
        if (!was_dead) begin
            failures = failures + 1;
            $display("FAIL stop inside a window not reported");
        end
        running = 1'b1;
        measure(128, result, was_dead, latency);
        $display("revived_count = %0d", result);
        if (was_dead || result < 255 || result > 257) begin
            failures = failures + 1;
            $display("FAIL count after the ring restarted");
        end

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
