module lt_regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    // the bus is 32 bits wide, the widest field ends at bit 13
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [31:0] pwdata,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,
    output logic        irq,

    output logic        enable,
    output logic        reband_mask,
    output logic        mon_en,
    output logic [4:0]  target_n,
    output logic [2:0]  target_p,
    output logic        request,
    output logic        override_en,
    output logic [3:0]  override_band,
    output logic [7:0]  mon_cfg,
    output logic [11:0] trim,

    input  logic        locked,
    input  logic        busy,
    input  logic        set_cal_fail,
    input  logic        set_no_band,
    input  logic        set_reband,
    input  logic        set_lock_lost,
    input  logic        set_mon_flag,
    input  logic [3:0]  band,
    input  logic [3:0]  code,
    input  logic [4:0]  n_use,
    input  logic [2:0]  p_use,
    input  logic [3:0]  state_code,
    input  logic [15:0] mon_count,
    input  logic [15:0] mon_frequency,
    input  logic [11:0] cal_v1,
    input  logic [11:0] cal_mid,
    input  logic [11:0] cal_v2
);

    localparam logic [7:0] ADDR_CTRL     = 8'h00;
    localparam logic [7:0] ADDR_TARGET   = 8'h04;
    localparam logic [7:0] ADDR_STATUS   = 8'h08;
    localparam logic [7:0] ADDR_IRQ_EN   = 8'h0C;
    localparam logic [7:0] ADDR_STATE    = 8'h10;
    localparam logic [7:0] ADDR_OVERRIDE = 8'h14;
    localparam logic [7:0] ADDR_MON      = 8'h18;
    localparam logic [7:0] ADDR_MON_CFG  = 8'h1C;
    localparam logic [7:0] ADDR_CAL_MID  = 8'h20;
    localparam logic [7:0] ADDR_CAL_GAIN = 8'h24;
    localparam logic [7:0] ADDR_TRIM     = 8'h28;

    localparam logic [11:0] TRIM_MIN = 12'd17;
    localparam logic [11:0] TRIM_MAX = 12'd277;

    logic       write;
    logic       target_write;
    logic       target_ok;
    logic       trim_write;
    logic       trim_ok;
    logic       refused;
    logic [5:0] sticky;
    logic [5:0] irq_en;
    logic [5:0] sticky_set;

    assign write        = psel && penable && pwrite;
    assign target_write = write && paddr == ADDR_TARGET;
    assign target_ok    = pwdata[4:0] >= 5'd12 && pwdata[4:0] <= 5'd24
                       && (pwdata[10:8] == 3'd1 || pwdata[10:8] == 3'd2 || pwdata[10:8] == 3'd4);

    // a trim outside these bounds gives a code outside 1..15 somewhere in the ring's gain range
    assign trim_write = write && paddr == ADDR_TRIM;
    assign trim_ok    = pwdata[11:0] >= TRIM_MIN && pwdata[11:0] <= TRIM_MAX;

    assign refused = target_write && !target_ok || trim_write && !trim_ok;
    assign pready  = 1'b1;
    assign pslverr = refused;

    // err_range, cal_fail, no_band, reband, lock_lost, mon_flag
    assign sticky_set = {set_mon_flag, set_lock_lost, set_reband, set_no_band, set_cal_fail, refused};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable        <= 1'b0;
            reband_mask   <= 1'b0;
            mon_en        <= 1'b0;
            target_n      <= 5'd12;
            target_p      <= 3'd1;
            request       <= 1'b0;
            sticky        <= '0;
            irq_en        <= '0;
            override_en   <= 1'b0;
            override_band <= '0;
            mon_cfg       <= 8'd20;
            trim          <= 12'd203;
        end else begin
            request <= 1'b0;
            if (write) begin
                case (paddr)
                    ADDR_CTRL: begin
                        enable      <= pwdata[0];
                        reband_mask <= pwdata[1];
                        mon_en      <= pwdata[2];
                    end
                    ADDR_TARGET: if (target_ok) begin
                        target_n <= pwdata[4:0];
                        target_p <= pwdata[10:8];
                        request  <= 1'b1;
                    end
                    ADDR_IRQ_EN: irq_en <= pwdata[13:8];
                    ADDR_OVERRIDE: begin
                        override_band <= pwdata[3:0];
                        override_en   <= pwdata[8];
                    end
                    ADDR_MON_CFG: mon_cfg <= pwdata[7:0];
                    ADDR_TRIM:    if (trim_ok) trim <= pwdata[11:0];
                    default: ;
                endcase
            end
            sticky <= (write && paddr == ADDR_STATUS ? sticky & ~pwdata[13:8] : sticky) | sticky_set;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) irq <= 1'b0;
        else        irq <= |(sticky & irq_en);
    end

    always_comb begin
        case (paddr)
            ADDR_CTRL:     prdata = {29'd0, mon_en, reband_mask, enable};
            ADDR_TARGET:   prdata = {21'd0, target_p, 3'd0, target_n};
            ADDR_STATUS:   prdata = {18'd0, sticky, 6'd0, busy, locked};
            ADDR_IRQ_EN:   prdata = {18'd0, irq_en, 8'd0};
            ADDR_STATE:    prdata = {4'd0, state_code, 5'd0, p_use, 3'd0, n_use, code, band};
            ADDR_OVERRIDE: prdata = {23'd0, override_en, 4'd0, override_band};
            ADDR_MON:      prdata = {mon_frequency, mon_count};
            ADDR_MON_CFG:  prdata = {24'd0, mon_cfg};
            ADDR_CAL_MID:  prdata = {20'd0, cal_mid};
            ADDR_CAL_GAIN: prdata = {4'd0, cal_v2, 4'd0, cal_v1};
            ADDR_TRIM:     prdata = {20'd0, trim};
            default:       prdata = 32'd0;
        endcase
    end

endmodule
