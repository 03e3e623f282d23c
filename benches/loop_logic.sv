`timescale 1ps / 1fs

module loop_logic #(
    parameter int BAND      = 0,
    parameter int CODE      = 1,
    parameter int RATIO     = 24,
    parameter int COUNT_V1  = 0,
    parameter int COUNT_MID = 0,
    parameter int COUNT_V2  = 0,
    parameter string REPORT = "logic_report.txt"
) (
    // clk_ref, ring16, guard_lo, guard_hi, edge_lo, edge_hi, slip
    input  logic [6:0]  pins,
    // en, frc_en, frc_sel, cp_en, band, code, p, ext, then locked and irq for the bench
    output logic [19:0] drive
);

    localparam logic [7:0] ADDR_CTRL     = 8'h00;
    localparam logic [7:0] ADDR_TARGET   = 8'h04;
    localparam logic [7:0] ADDR_STATUS   = 8'h08;
    localparam logic [7:0] ADDR_IRQ_EN   = 8'h0C;
    localparam logic [7:0] ADDR_STATE    = 8'h10;
    localparam logic [7:0] ADDR_OVERRIDE = 8'h14;

    localparam logic [3:0] STATE_ACQUIRE = 4'd5;
    localparam realtime FAST_PERIOD = 10.0;
    localparam int START_CYCLES = 4000;

    localparam logic [3:0] P_PRESET   = RATIO >= 16 ? 4'(RATIO - 16) : 4'(RATIO - 8);
    localparam logic       EXT_PRESET = RATIO >= 16;
    localparam logic [17:0] PRESET = {1'b1, 1'b0, 2'b00, 1'b0, 4'(BAND), 4'(CODE), P_PRESET, EXT_PRESET};
    localparam logic [17:0] CP_EN_BIT = 18'h02000;

    // start-up clock and table ring, until the hand-over
    logic fast = 1'b0;
    logic table_ring16 = 1'b0;
    logic running = 1'b1;
    logic ready = 1'b0;
    logic released;

    logic clk_ref, ring16, guard_lo, guard_hi, edge_lo, edge_hi, slip;

    assign clk_ref  = ready ? pins[6] : fast;
    assign ring16   = ready ? pins[5] : table_ring16;
    assign guard_lo = ready && pins[4];
    assign guard_hi = ready && pins[3];
    assign edge_lo  = ready && pins[2];
    assign edge_hi  = ready && pins[1];
    assign slip     = ready && pins[0];

    // bus
    logic        rst_n = 1'b0;
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [7:0]  paddr = ADDR_STATE;
    logic [31:0] pwdata = '0;
    logic [31:0] prdata;
    logic        pready, pslverr, irq;

    logic        en, frc_en, cp_en, ext, gate, clr;
    logic [1:0]  frc_sel, sel;
    logic [3:0]  band, code, p;

    lt_ctrl u_ctrl (
        .clk_ref, .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr, .irq,
        .ring16, .guard_lo, .guard_hi, .edge_lo, .edge_hi, .slip,
        .en, .frc_en, .frc_sel, .cp_en, .band, .code, .p, .ext, .sel, .gate, .clr
    );

    logic [17:0] controls;

    assign controls = {en, frc_en, frc_sel, cp_en, band, code, p, ext};

    // d_cosim holds every output at 0 until its first step, so each control bit leaves as its difference
    // from the preset and the deck's bridge swaps its levels where the preset is 1. the flops of one edge
    // update one by one, so the vector waits a femtosecond to leave whole
    assign #0.001 drive = released === 1'b1 ? {controls ^ PRESET, prdata[0], irq} : '0;

    always #(FAST_PERIOD / 2) if (running) fast = !fast;

    // from the first reference edge the outputs are lt_ctrl's own
    always_ff @(posedge clk_ref) released <= ready;

    // the table ring gives the preset's calibration counts exactly: at the force tap in use its ring16
    // period is the count window over the count, v1 and v2 over 192 cycles, vmid over 128
    function automatic realtime ring_period(input logic [1:0] tap);
        case (tap)
            2'b01:   return FAST_PERIOD * 192.0 / COUNT_V1;
            2'b10:   return FAST_PERIOD * 192.0 / COUNT_V2;
            default: return FAST_PERIOD * 128.0 / COUNT_MID;
        endcase
    endfunction

    initial begin
        realtime edge_time, period;
        edge_time = 0.37 * FAST_PERIOD;
        while (running) begin
            period = ring_period(frc_sel);
            #(edge_time - $realtime) table_ring16 = 1'b1;
            #(edge_time + period / 2 - $realtime) table_ring16 = 1'b0;
            edge_time += period;
        end
    end

    task automatic write_register(input logic [7:0] address, input logic [31:0] data);
        @(negedge fast);
        psel   = 1'b1;
        pwrite = 1'b1;
        paddr  = address;
        pwdata = data;
        @(negedge fast);
        penable = 1'b1;
        @(negedge fast);
        psel    = 1'b0;
        penable = 1'b0;
        pwrite  = 1'b0;
    endtask

    integer report;
    int cycles;
    logic [31:0] state_word;

    // every count window that lt_lock judges, for the bench's check that the flag holds over a whole one
    int windows = 0;

    always @(posedge clk_ref) if (released === 1'b1 && u_ctrl.u_lock.evaluate) begin
        windows++;
        $fdisplay(report, "logic_window%0d_ns = %.4f", windows, $realtime / 1000.0);
        $fdisplay(report, "logic_window%0d_clean = %0d", windows, u_ctrl.u_lock.clean);
        $fflush(report);
    end

    // register script: every flag raises irq, the preset band by override, the loop's N with P = 1, then a
    // cold start, run on the start-up clock until the pump is about to be released
    initial begin
        report = $fopen(REPORT, "w");
        repeat (4) @(negedge fast);
        rst_n = 1'b1;
        write_register(ADDR_IRQ_EN, 32'h3F00);
        write_register(ADDR_OVERRIDE, 32'h100 | 32'(BAND));
        write_register(ADDR_TARGET, 32'h100 | 32'(RATIO));
        write_register(ADDR_CTRL, 32'h1);
        paddr = ADDR_STATE;
        cycles = 0;
        while (prdata[27:24] != STATE_ACQUIRE && cycles < START_CYCLES) begin
            @(negedge fast);
            cycles++;
        end
        state_word = prdata;

        // the reference is still off, so the hand-over makes no clock edge
        running = 1'b0;
        wait (!fast);
        $fdisplay(report, "logic_start_state = %0d", state_word[27:24]);
        $fdisplay(report, "logic_start_cycles = %0d", cycles);
        $fdisplay(report, "logic_start_band = %0d", state_word[3:0]);
        $fdisplay(report, "logic_start_code = %0d", state_word[7:4]);
        $fdisplay(report, "logic_start_n = %0d", state_word[12:8]);
        $fdisplay(report, "logic_start_ns = %.4f", $realtime / 1000.0);
        $fdisplay(report, "logic_ref_low = %0d", !pins[6]);
        $fflush(report);
        ready = 1'b1;
        paddr = ADDR_STATUS;

        @(posedge clk_ref);
        #1;
        $fdisplay(report, "logic_release_ns = %.4f", $realtime / 1000.0);
        $fdisplay(report, "logic_release_agree = %0d", (controls ^ PRESET) == CP_EN_BIT);
        $fflush(report);
    end

endmodule
