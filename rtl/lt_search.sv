module lt_search #(
    parameter int FORCE_CYCLES = 50,
    parameter int BAND_CYCLES  = 4
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        abort,
    input  logic [4:0]  n,
    input  logic        override_en,
    input  logic [3:0]  override_band,

    output logic        count_start,
    output logic [10:0] count_length,
    input  logic        count_busy,
    input  logic        count_done,
    input  logic        count_dead,
    input  logic [11:0] count_value,

    output logic        trim_start,
    input  logic        trim_done,
    input  logic        trim_valid,
    input  logic        trim_below,
    input  logic        trim_above,
    input  logic [3:0]  trim_code,
    output logic [11:0] try_v1,
    output logic [11:0] try_mid,
    output logic [11:0] try_v2,

    input  logic        code_load,
    input  logic [3:0]  code_new,

    output logic        active,
    output logic [1:0]  phase,
    output logic [1:0]  frc_sel,
    output logic [3:0]  band_try,
    output logic        done,
    output logic        fail,
    output logic        no_band,
    output logic [3:0]  band,
    output logic [3:0]  code,
    output logic [11:0] cal_v1,
    output logic [11:0] cal_mid,
    output logic [11:0] cal_v2
);

    localparam logic [1:0] TAP_MID = 2'b00;
    localparam logic [1:0] TAP_V1  = 2'b01;
    localparam logic [1:0] TAP_V2  = 2'b10;

    typedef enum logic [2:0] {JOB_TRIAL, JOB_BAND0, JOB_MID, JOB_V1, JOB_V2} job_t;
    typedef enum logic [2:0] {IDLE, SETTLE, WAIT, COUNT, CHOOSE, CHECK, TRIM} state_t;

    state_t      state;
    job_t        job;
    logic [7:0]  timer;
    logic [7:0]  settle;
    logic        issued;
    logic [1:0]  bit_index;
    logic [3:0]  best;
    logic        kept;
    logic        any_low;
    logic [11:0] count_high;
    logic [11:0] count_low;
    logic        neighbour;

    logic [7:0]  target;
    logic [8:0]  mid_min, mid_max;
    logic signed [12:0] error_high, error_low;
    logic [11:0] abs_high, abs_low;
    logic        slower;

    assign target     = {n, 3'b000};
    assign mid_min    = 9'({n, 2'b00}) + 9'({n, 1'b0});
    assign mid_max    = 9'({n, 3'b000}) + 9'({n, 1'b0});
    assign error_high = $signed({1'b0, count_high}) - $signed({5'b00000, target});
    assign error_low  = $signed({1'b0, count_low}) - $signed({5'b00000, target});
    assign abs_high   = error_high[12] ? 12'(-error_high) : error_high[11:0];
    assign abs_low    = error_low[12] ? 12'(-error_low) : error_low[11:0];

    // the slower band is kept only where the target lies within 0.4 of the step between the two vmid counts
    // from its count (3 x its error under 2 x the faster band's). A band's curve is flatter above vmid than
    // below, so the faster band reaches further down than the slower band reaches up: the targets that both
    // hold inside [v1, v2] are centred at 0.27 to 0.39 of the step in the blocks tables at ss and ss_rc_low,
    // 0.35 to 0.43 for bands 1 and 2 at ss_rc_low, where the nearer count (0.5) kept band 2 above v2
    assign slower     = any_low && ({2'b00, abs_low} + {1'b0, abs_low, 1'b0}) < {1'b0, abs_high, 1'b0};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            job          <= JOB_TRIAL;
            phase        <= 2'd0;
            timer        <= '0;
            settle       <= '0;
            issued       <= 1'b0;
            bit_index    <= 2'd3;
            best         <= '0;
            kept         <= 1'b0;
            any_low      <= 1'b0;
            count_high   <= '0;
            count_low    <= '0;
            neighbour    <= 1'b0;
            count_start  <= 1'b0;
            count_length <= 11'd128;
            trim_start   <= 1'b0;
            try_v1       <= '0;
            try_mid      <= '0;
            try_v2       <= '0;
            frc_sel      <= TAP_MID;
            band_try     <= '0;
            done         <= 1'b0;
            fail         <= 1'b0;
            no_band      <= 1'b0;
            band         <= '0;
            code         <= 4'd1;
            cal_v1       <= '0;
            cal_mid      <= '0;
            cal_v2       <= '0;
        end else begin
            count_start <= 1'b0;
            trim_start  <= 1'b0;
            done        <= 1'b0;
            fail        <= 1'b0;
            no_band     <= 1'b0;
            if (code_load) code <= code_new;

            case (state)
                // the force waits at vmid, so that every search starts from there
                IDLE: begin
                    phase   <= 2'd0;
                    frc_sel <= TAP_MID;
                end

                // vctrl forced to vmid before the first count
                SETTLE: begin
                    timer <= timer + 1'b1;
                    if (timer == 8'(FORCE_CYCLES - 1)) begin
                        state  <= WAIT;
                        timer  <= '0;
                        settle <= 8'(BAND_CYCLES);
                        if (override_en) begin
                            job      <= JOB_MID;
                            phase    <= 2'd2;
                            band_try <= override_band;
                        end else begin
                            job       <= JOB_TRIAL;
                            phase     <= 2'd1;
                            bit_index <= 2'd3;
                            best      <= '0;
                            kept      <= 1'b0;
                            any_low   <= 1'b0;
                            band_try  <= 4'b1000;
                        end
                    end
                end

                WAIT: begin
                    timer <= timer + 1'b1;
                    if (timer >= settle) begin
                        state  <= COUNT;
                        issued <= 1'b0;
                    end
                end

                COUNT: begin
                    if (!issued && !count_busy) begin
                        count_start  <= 1'b1;
                        count_length <= (job == JOB_V1 || job == JOB_V2) ? 11'd192 : 11'd128;
                        issued       <= 1'b1;
                    end
                    if (issued && count_done) begin
                        timer <= '0;
                        if (count_dead) begin
                            state <= IDLE;
                            fail  <= 1'b1;
                        end else begin
                            case (job)
                                JOB_TRIAL: begin
                                    if (count_value >= 12'(target)) begin
                                        best       <= band_try;
                                        kept       <= 1'b1;
                                        count_high <= count_value;
                                    end else begin
                                        any_low   <= 1'b1;
                                        count_low <= count_value;
                                    end
                                    if (bit_index == 2'd0) begin
                                        if (kept || count_value >= 12'(target)) begin
                                            state <= CHOOSE;
                                        end else begin
                                            job      <= JOB_BAND0;
                                            band_try <= 4'd0;
                                            state    <= WAIT;
                                        end
                                    end else begin
                                        bit_index <= bit_index - 1'b1;
                                        band_try  <= (count_value >= 12'(target) ? band_try : best)
                                                   | (4'b0001 << (bit_index - 1'b1));
                                        state     <= WAIT;
                                    end
                                end
                                JOB_BAND0: begin
                                    count_high <= count_value;
                                    state      <= CHOOSE;
                                end
                                JOB_MID: begin
                                    try_mid <= count_value;
                                    state   <= CHECK;
                                end
                                JOB_V1: begin
                                    try_v1  <= count_value;
                                    job     <= JOB_V2;
                                    frc_sel <= TAP_V2;
                                    settle  <= 8'(FORCE_CYCLES);
                                    state   <= WAIT;
                                end
                                default: begin
                                    try_v2 <= count_value;
                                    state  <= TRIM;
                                    issued <= 1'b0;
                                end
                            endcase
                        end
                    end
                end

                // the last band at or above the target, or the one below it
                CHOOSE: begin
                    phase <= 2'd2;
                    if (slower) begin
                        band_try <= best + 1'b1;
                        try_mid  <= count_low;
                    end else begin
                        band_try <= best;
                        try_mid  <= count_high;
                    end
                    state <= CHECK;
                end

                CHECK: begin
                    if (try_mid < 12'(mid_min) || try_mid > 12'(mid_max)) begin
                        state   <= IDLE;
                        fail    <= !neighbour;
                        no_band <= neighbour;
                    end else begin
                        job     <= JOB_V1;
                        frc_sel <= TAP_V1;
                        settle  <= 8'(FORCE_CYCLES);
                        timer   <= '0;
                        state   <= WAIT;
                    end
                end

                default: begin
                    if (!issued) begin
                        issued <= 1'b1;
                        if (try_v2 < try_v1 + 12'd4) begin
                            state <= IDLE;
                            fail  <= 1'b1;
                        end else begin
                            trim_start <= 1'b1;
                        end
                    end else if (trim_done) begin
                        if (!trim_valid) begin
                            state <= IDLE;
                            fail  <= 1'b1;
                        end else if (override_en || !(trim_below || trim_above)) begin
                            state   <= IDLE;
                            done    <= 1'b1;
                            band    <= band_try;
                            code    <= trim_code;
                            cal_v1  <= try_v1;
                            cal_mid <= try_mid;
                            cal_v2  <= try_v2;
                        end else if (!neighbour && trim_below && band_try != 4'd15) begin
                            neighbour <= 1'b1;
                            band_try  <= band_try + 1'b1;
                            job       <= JOB_MID;
                            frc_sel   <= TAP_MID;
                            settle    <= 8'(FORCE_CYCLES);
                            timer     <= '0;
                            state     <= WAIT;
                        end else if (!neighbour && trim_above && band_try != 4'd0) begin
                            neighbour <= 1'b1;
                            band_try  <= band_try - 1'b1;
                            job       <= JOB_MID;
                            frc_sel   <= TAP_MID;
                            settle    <= 8'(FORCE_CYCLES);
                            timer     <= '0;
                            state     <= WAIT;
                        end else begin
                            state   <= IDLE;
                            no_band <= 1'b1;
                        end
                    end
                end
            endcase

            // a start in any state starts again from vmid
            if (start) begin
                state     <= SETTLE;
                phase     <= 2'd0;
                timer     <= '0;
                frc_sel   <= TAP_MID;
                band_try  <= band;
                neighbour <= 1'b0;
            end

            if (abort) begin
                state   <= IDLE;
                frc_sel <= TAP_MID;
            end
        end
    end

    assign active = state != IDLE;

endmodule
