module lt_seq #(
    parameter int BIAS_CYCLES   = 50,
    parameter int GATE_CYCLES   = 4,
    parameter int REBAND_CYCLES = 64,
    parameter int RECENT_CYCLES = 1024
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       reband_mask,
    input  logic       override_en,
    input  logic       edge_any,

    output logic       search_start,
    output logic       search_abort,
    input  logic       search_active,
    input  logic [1:0] search_phase,
    input  logic       search_done,
    input  logic       search_fail,
    input  logic       search_no_band,

    output logic       lock_run,
    output logic       lock_blank,
    input  logic       locked,
    input  logic       lock_qualified,
    input  logic       lock_lost,
    input  logic       lock_timeout,

    input  logic       pending,
    input  logic       retarget,
    input  logic       retarget_near,
    input  logic       deciding,
    output logic       dvfs_ready,
    output logic       dvfs_load,
    output logic       dvfs_commit,
    output logic       dvfs_clear,
    input  logic       dvfs_inband,
    input  logic       dvfs_crossband,
    output logic       relocked,
    output logic       revert,

    output logic       en,
    output logic       frc_en,
    output logic       cp_en,
    output logic       gate,
    output logic       clr,

    output logic [3:0] state_code,
    output logic       busy,
    output logic       quiet,
    output logic       set_cal_fail,
    output logic       set_no_band,
    output logic       set_reband
);

    typedef enum logic [3:0] {OFF, BIAS, CAL, ACQUIRE, LOCKED, RETUNE, HALT, CLOSE, DOWN} state_t;

    state_t      state;
    logic [7:0]  timer;
    logic [2:0]  gate_timer;
    logic [6:0]  edge_timer;
    logic [10:0] recent_timer;
    logic        has_good;
    logic        output_on;
    logic        allow;
    logic        closed;
    logic        trip;
    logic        close_commit;
    logic        close_halt;
    logic        reband_search;
    logic        reband_recent;
    logic        reband_blocked;

    assign trip   = state == LOCKED && edge_any && edge_timer == 7'(REBAND_CYCLES - 1);
    assign closed = !gate && (clr || gate_timer != '0);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= OFF;
            timer          <= '0;
            edge_timer     <= '0;
            recent_timer   <= '0;
            has_good       <= 1'b0;
            close_commit   <= 1'b0;
            close_halt     <= 1'b0;
            reband_search  <= 1'b0;
            reband_recent  <= 1'b0;
            reband_blocked <= 1'b0;
            search_start   <= 1'b0;
            search_abort   <= 1'b0;
            lock_blank     <= 1'b0;
            dvfs_load      <= 1'b0;
            dvfs_commit    <= 1'b0;
            relocked       <= 1'b0;
            revert         <= 1'b0;
            set_cal_fail   <= 1'b0;
            set_no_band    <= 1'b0;
            set_reband     <= 1'b0;
        end else begin
            search_start <= 1'b0;
            search_abort <= 1'b0;
            lock_blank   <= 1'b0;
            dvfs_load    <= 1'b0;
            dvfs_commit  <= 1'b0;
            relocked     <= 1'b0;
            revert       <= 1'b0;
            set_cal_fail <= 1'b0;
            set_no_band  <= 1'b0;
            set_reband   <= 1'b0;

            // drift beyond vlo or vhi while locked
            if (state != LOCKED || !edge_any)
                edge_timer <= '0;
            else if (edge_timer != 7'(REBAND_CYCLES))
                edge_timer <= edge_timer + 1'b1;

            // a second trip this soon after the lock that ended a re-band search means no band fits
            if (state == LOCKED && reband_recent) begin
                recent_timer <= recent_timer + 1'b1;
                if (recent_timer == 11'(RECENT_CYCLES - 1)) reband_recent <= 1'b0;
            end

            case (state)
                OFF: begin
                    reband_recent  <= 1'b0;
                    reband_blocked <= 1'b0;
                    if (enable) begin
                        state     <= BIAS;
                        timer     <= '0;
                        dvfs_load <= 1'b1;
                    end
                end

                BIAS: begin
                    timer <= timer + 1'b1;
                    if (timer == 8'(BIAS_CYCLES - 1)) begin
                        state        <= CAL;
                        search_start <= 1'b1;
                        dvfs_load    <= 1'b1;
                    end
                end

                // a request for another N restarts the search, unless the band is already chosen and
                // the new target lies near its vmid count, where the fresh calibration can serve it in band
                CAL: begin
                    if (search_done) begin
                        state <= ACQUIRE;
                    end else if (search_fail) begin
                        state        <= HALT;
                        set_cal_fail <= 1'b1;
                    end else if (search_no_band) begin
                        set_no_band <= 1'b1;
                        if (has_good) begin
                            state  <= ACQUIRE;
                            revert <= 1'b1;
                        end else begin
                            state <= HALT;
                        end
                    end else if (retarget && !retarget_near && !search_start && !dvfs_load) begin
                        search_start   <= 1'b1;
                        dvfs_load      <= 1'b1;
                        reband_search  <= 1'b0;
                        reband_blocked <= 1'b0;
                    end
                end

                ACQUIRE: begin
                    if (lock_qualified) begin
                        state         <= LOCKED;
                        relocked      <= 1'b1;
                        has_good      <= 1'b1;
                        reband_search <= 1'b0;
                        reband_recent <= reband_search;
                        recent_timer  <= '0;
                    end else if (lock_timeout) begin
                        state        <= HALT;
                        set_cal_fail <= 1'b1;
                    end
                end

                // a decision of lt_dvfs is never dropped for a trip in the same cycle
                LOCKED: begin
                    if (trip) set_reband <= 1'b1;
                    if (lock_lost) begin
                        state          <= CLOSE;
                        reband_blocked <= 1'b0;
                    end else if (dvfs_crossband) begin
                        state          <= CLOSE;
                        close_commit   <= 1'b1;
                        reband_blocked <= 1'b0;
                    end else if (dvfs_inband) begin
                        state         <= RETUNE;
                        lock_blank    <= 1'b1;
                        reband_recent <= 1'b0;
                    end else if (trip && !deciding && !reband_mask && !reband_blocked) begin
                        if (override_en) begin
                            state       <= CLOSE;
                            close_halt  <= 1'b1;
                            set_no_band <= 1'b1;
                        end else if (reband_recent) begin
                            reband_blocked <= 1'b1;
                            set_no_band    <= 1'b1;
                        end else begin
                            state         <= CLOSE;
                            reband_search <= 1'b1;
                        end
                    end
                end

                RETUNE: begin
                    if (lock_qualified) begin
                        state    <= LOCKED;
                        relocked <= 1'b1;
                    end else if (lock_lost) begin
                        state <= CLOSE;
                    end
                end

                // the gate is closed before the force, N or band moves
                CLOSE: if (closed) begin
                    close_commit <= 1'b0;
                    close_halt   <= 1'b0;
                    if (close_halt) begin
                        state <= HALT;
                    end else begin
                        state        <= CAL;
                        search_start <= 1'b1;
                        dvfs_commit  <= close_commit;
                    end
                end

                // gate, then clr, then en
                DOWN: if (!gate && clr) state <= OFF;

                default: if (pending) begin
                    state          <= CAL;
                    search_start   <= 1'b1;
                    dvfs_load      <= 1'b1;
                    reband_blocked <= 1'b0;
                end
            endcase

            if (!enable && state != OFF && state != DOWN) begin
                state         <= DOWN;
                has_good      <= 1'b0;
                close_commit  <= 1'b0;
                close_halt    <= 1'b0;
                reband_search <= 1'b0;
                search_start  <= 1'b0;
                search_abort  <= search_active;
            end
        end
    end

    // clr leads gate on the way up and trails it on the way down; a pending request keeps a closed
    // output closed until it is served
    assign output_on = state == LOCKED || state == RETUNE;
    assign allow     = output_on && (gate || (state == LOCKED && !pending));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gate       <= 1'b0;
            clr        <= 1'b1;
            gate_timer <= '0;
        end else if (state == OFF) begin
            gate       <= 1'b0;
            clr        <= 1'b1;
            gate_timer <= '0;
        end else if (allow) begin
            if (clr) begin
                clr        <= 1'b0;
                gate_timer <= '0;
            end else if (!gate) begin
                gate_timer <= gate_timer + 1'b1;
                if (gate_timer == 3'(GATE_CYCLES - 1)) gate <= 1'b1;
            end
        end else begin
            if (gate) begin
                gate       <= 1'b0;
                gate_timer <= '0;
            end else if (!clr) begin
                gate_timer <= gate_timer + 1'b1;
                if (gate_timer == 3'(GATE_CYCLES - 1)) clr <= 1'b1;
            end
        end
    end

    assign en         = state != OFF;
    assign frc_en     = state == CAL;
    assign cp_en      = state == ACQUIRE || state == LOCKED || state == RETUNE || state == CLOSE;
    assign lock_run   = cp_en;
    assign dvfs_ready = state == LOCKED && locked;
    assign dvfs_clear = state == OFF;
    assign busy       = pending || !(state == OFF || state == LOCKED || state == HALT);
    assign quiet      = state == LOCKED && !pending && gate;

    always_comb begin
        case (state)
            OFF:     state_code = 4'd0;
            BIAS:    state_code = 4'd1;
            CAL:     state_code = 4'd2 + {2'b00, search_phase};
            ACQUIRE: state_code = 4'd5;
            LOCKED:  state_code = 4'd6;
            RETUNE:  state_code = 4'd7;
            HALT:    state_code = 4'd8;
            CLOSE:   state_code = 4'd9;
            default: state_code = 4'd10;
        endcase
    end

endmodule
