`timescale 1ns / 1ps

module tb_regs;

    logic        clk_ref = 1'b0;
    logic        rst_n = 1'b0;
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [7:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    logic [31:0] prdata;
    logic        pready, pslverr, irq;
    logic        enable, reband_mask, mon_en, request, override_en;
    logic [4:0]  target_n;
    logic [2:0]  target_p;
    logic [3:0]  override_band;
    logic [7:0]  mon_cfg;
    logic [11:0] trim;
    logic [5:0]  set_flags = '0;
    integer      requests = 0;

    lt_regs dut (
        .clk(clk_ref), .rst_n(rst_n),
        .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
        .prdata(prdata), .pready(pready), .pslverr(pslverr), .irq(irq),
        .enable(enable), .reband_mask(reband_mask), .mon_en(mon_en),
        .target_n(target_n), .target_p(target_p), .request(request),
        .override_en(override_en), .override_band(override_band), .mon_cfg(mon_cfg), .trim(trim),
        .locked(1'b1), .busy(1'b0),
        .set_cal_fail(set_flags[1]), .set_no_band(set_flags[2]), .set_reband(set_flags[3]),
        .set_lock_lost(set_flags[4]), .set_mon_flag(set_flags[5]),
        .band(4'd3), .code(4'd9), .n_use(5'd23), .p_use(3'd2), .state_code(4'd6),
        .mon_count(16'd1472), .mon_frequency(16'd11776),
        .cal_v1(12'd250), .cal_mid(12'd184), .cal_v2(12'd310)
    );

    always #10 clk_ref = ~clk_ref;

    always @(posedge clk_ref) if (request) requests = requests + 1;

    `include "tb_apb.svh"

    integer failures = 0;
    integer refused = 0;

    task automatic expect_read(input logic [7:0] address, input logic [31:0] wanted, input string what);
        logic [31:0] value;
        apb_read(address, value);
        if (value !== wanted) begin
            failures = failures + 1;
            $display("FAIL %s: read %h, expected %h", what, value, wanted);
        end
    endtask

    task automatic pulse_flag(input integer index);
        @(negedge clk_ref);
        set_flags[index] = 1'b1;
        @(negedge clk_ref);
        set_flags[index] = 1'b0;
    endtask

    logic        error;
    logic [31:0] value;
    integer      i, earlier;
    integer      trim_refused[5] = '{0, 1, 16, 278, 4095};
    integer      trim_taken[3] = '{17, 277, 203};

    initial begin
        repeat (3) @(posedge clk_ref);
        rst_n = 1'b1;

        // reset values
        expect_read(8'h00, 32'h0000_0000, "CTRL reset");
        expect_read(8'h04, 32'h0000_010C, "TARGET reset");
        expect_read(8'h08, 32'h0000_0001, "STATUS reset");
        expect_read(8'h1C, 32'h0000_0014, "MON_CFG reset");
        expect_read(8'h28, 32'h0000_00CB, "TRIM reset");

        // reserved bits read 0
        apb_write(8'h00, 32'hFFFF_FFFF, error);
        expect_read(8'h00, 32'h0000_0007, "CTRL reserved bits");
        apb_write(8'h14, 32'hFFFF_FFFF, error);
        expect_read(8'h14, 32'h0000_010F, "OVERRIDE reserved bits");
        apb_write(8'h0C, 32'hFFFF_FFFF, error);
        expect_read(8'h0C, 32'h0000_3F00, "IRQ_EN reserved bits");
        apb_write(8'h0C, 32'h0000_0000, error);
        expect_read(8'h2C, 32'h0000_0000, "unmapped address");

        // read-only views
        expect_read(8'h10, 32'h0602_1793, "STATE fields");
        expect_read(8'h18, 32'h2E00_05C0, "MON fields");
        expect_read(8'h20, 32'h0000_00B8, "CAL_MID fields");
        expect_read(8'h24, 32'h0136_00FA, "CAL_GAIN fields");

        // accepted targets, one request each
        earlier = requests;
        apb_write(8'h04, 32'h0000_0418, error);
        @(posedge clk_ref);
        #1;
        if (error || target_n != 5'd24 || target_p != 3'd4 || requests != earlier + 1) begin
            failures = failures + 1;
            $display("FAIL target 24 / 4 not taken");
        end

        // refused targets keep the register and raise err_range only
        for (i = 0; i < 32; i = i + 1) begin
            earlier = requests;
            apb_write(8'h04, {21'd0, 3'd1, 3'd0, 5'(i)}, error);
            @(posedge clk_ref);
            #1;
            if ((i < 12 || i > 24) != error) begin
                failures = failures + 1;
                $display("FAIL n = %0d: pslverr %0d", i, error);
            end
            if (error) refused = refused + 1;
            if (error && requests != earlier) begin
                failures = failures + 1;
                $display("FAIL refused n = %0d made a request", i);
            end
        end
        for (i = 0; i < 8; i = i + 1) begin
            apb_write(8'h04, {21'd0, 3'(i), 3'd0, 5'd12}, error);
            if ((i == 1 || i == 2 || i == 4) == error) begin
                failures = failures + 1;
                $display("FAIL p = %0d: pslverr %0d", i, error);
            end
            if (error) refused = refused + 1;
        end
        apb_write(8'h04, 32'h0000_0114, error);
        apb_write(8'h04, 32'h0000_0719, error);
        expect_read(8'h04, 32'h0000_0114, "TARGET after a refused write");
        expect_read(8'h08, 32'h0000_0101, "err_range after a refused write");
        $display("refused_writes = %0d", refused);

        // write 1 to clear, each flag alone
        apb_write(8'h08, 32'h0000_3F00, error);
        expect_read(8'h08, 32'h0000_0001, "flags cleared");
        for (i = 1; i < 6; i = i + 1) pulse_flag(i);
        expect_read(8'h08, 32'h0000_3E01, "flags set");
        apb_write(8'h08, 32'h0000_0A00, error);
        expect_read(8'h08, 32'h0000_3401, "cal_fail and reband cleared");
        apb_write(8'h08, 32'hFFFF_C0FF, error);
        expect_read(8'h08, 32'h0000_3401, "write 0 keeps the flags");

        // a flag raised during its clearing write stays set
        fork
            apb_write(8'h08, 32'h0000_3F00, error);
            begin
                @(negedge clk_ref);
                @(negedge clk_ref);
                set_flags[1] = 1'b1;
                @(negedge clk_ref);
                set_flags[1] = 1'b0;
            end
        join
        expect_read(8'h08, 32'h0000_0201, "set wins over clear");

        // interrupt follows the enabled flags
        if (irq) begin
            failures = failures + 1;
            $display("FAIL irq without enable");
        end
        apb_write(8'h0C, 32'h0000_0200, error);
        @(posedge clk_ref);
        #1 if (!irq) begin
            failures = failures + 1;
            $display("FAIL irq not raised");
        end
        apb_write(8'h08, 32'h0000_0200, error);
        @(posedge clk_ref);
        #1 if (irq) begin
            failures = failures + 1;
            $display("FAIL irq not cleared");
        end

        // trim outside 17..277 refused like a target, the bounds themselves taken
        apb_write(8'h08, 32'h0000_3F00, error);
        foreach (trim_refused[i]) begin
            apb_write(8'h28, trim_refused[i], error);
            apb_read(8'h08, value);
            if (!error || trim != 12'd203 || !value[8]) begin
                failures = failures + 1;
                $display("FAIL trim %0d not refused", trim_refused[i]);
            end
            apb_write(8'h08, 32'h0000_0100, error);
        end
        foreach (trim_taken[i]) begin
            apb_write(8'h28, trim_taken[i], error);
            apb_read(8'h08, value);
            if (error || trim != 12'(trim_taken[i]) || value[8]) begin
                failures = failures + 1;
                $display("FAIL trim %0d not taken", trim_taken[i]);
            end
        end

        // trim, monitor threshold and override
        apb_write(8'h28, 32'h0000_00AB, error);
        apb_write(8'h1C, 32'h0000_0033, error);
        if (trim != 12'hAB || mon_cfg != 8'h33 || !override_en || override_band != 4'hF) begin
            failures = failures + 1;
            $display("FAIL configuration outputs");
        end
        if (!pready) failures = failures + 1;

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
