`timescale 1ns / 1ps

module tb_reset;

    logic        clk_ref = 1'b0;
    logic        rst_n = 1'b1;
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
    always #3.3 ring16 = ~ring16;

    logic [63:0] outputs;
    assign outputs = {prdata, pready, pslverr, irq, en, frc_en, frc_sel, cp_en, band, code, p, ext,
                      sel, gate, clr};

    integer worst = 0;

    task automatic sample(input string when);
        integer i, unknown;
        unknown = 0;
        for (i = 0; i < 63; i = i + 1)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown = unknown + 1;
        if (unknown > worst) worst = unknown;
        if (unknown != 0) $display("unknown outputs %s: %b", when, outputs[62:0]);
    endtask

    integer address;

    initial begin
        #1 rst_n = 1'b0;
        #1 sample("at reset");
        repeat (4) @(posedge clk_ref);
        #1 sample("in reset");
        rst_n = 1'b1;
        repeat (4) @(posedge clk_ref);
        #1 sample("after reset");

        // every register address read back once after reset
        for (address = 0; address < 48; address = address + 4) begin
            @(negedge clk_ref);
            psel  = 1'b1;
            paddr = 8'(address);
            @(negedge clk_ref);
            penable = 1'b1;
            #1 sample("on a read");
            @(negedge clk_ref);
            psel    = 1'b0;
            penable = 1'b0;
        end

        $display("reset_unknown_outputs = %0d", worst);
        $display("failures = %0d", worst == 0 ? 0 : 1);
        $finish;
    end

endmodule
