module lt_lock #(
    parameter int WINDOW_CYCLES  = 16,
    parameter int BLANK_CYCLES   = 200,
    parameter int TIMEOUT_CYCLES = 500,
    parameter int SLIP_CYCLES    = 4
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic        blank,
    input  logic [4:0]  n,
    input  logic        slip,

    output logic        count_start,
    output logic [10:0] count_length,
    input  logic        count_busy,
    input  logic        count_done,
    input  logic        count_dead,
    input  logic [11:0] count_value,

    output logic        locked,
    output logic        qualified,
    output logic        lost,
    output logic        timeout
);

    typedef enum logic [2:0] {IDLE, ACQUIRE, LOCKED, BLANK, HOLD} state_t;

    state_t     state;
    logic       own;
    logic       fresh;
    logic       slip_seen;
    logic [2:0] slip_run;
    logic [8:0] timer;
    logic       after_blank;
    logic       last_in_window;
    logic [4:0] n_last;

    logic       in_window;
    logic       evaluate;
    logic       clean;

    assign in_window = !count_dead && count_value + 12'd1 >= 12'(n) && count_value <= 12'(n) + 12'd1;
    assign evaluate  = own && count_done && fresh && n == n_last;
    assign clean     = evaluate && in_window && !slip_seen && !slip;
    assign count_length = 11'(WINDOW_CYCLES);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= IDLE;
            own            <= 1'b0;
            fresh          <= 1'b0;
            slip_seen      <= 1'b0;
            slip_run       <= '0;
            timer          <= '0;
            after_blank    <= 1'b0;
            last_in_window <= 1'b0;
            n_last         <= 5'd12;
            count_start    <= 1'b0;
            locked         <= 1'b0;
            qualified      <= 1'b0;
            lost           <= 1'b0;
            timeout        <= 1'b0;
        end else begin
            count_start <= 1'b0;
            qualified   <= 1'b0;
            lost        <= 1'b0;
            timeout     <= 1'b0;

            // back-to-back count windows while released
            if (count_done) own <= 1'b0;
            if (state != IDLE && state != HOLD && !own && !count_busy && !count_start) begin
                count_start <= 1'b1;
                own         <= 1'b1;
                fresh       <= 1'b1;
                slip_seen   <= 1'b0;
            end else if (own && slip) begin
                slip_seen <= 1'b1;
            end
            if (evaluate) last_in_window <= in_window;

            // a window that saw the ratio change is dropped
            n_last <= n;
            if (n != n_last) fresh <= 1'b0;

            if (!slip)
                slip_run <= '0;
            else if (slip_run != 3'(SLIP_CYCLES))
                slip_run <= slip_run + 1'b1;

            if (timer != 9'(TIMEOUT_CYCLES)) timer <= timer + 1'b1;

            case (state)
                IDLE: if (run) begin
                    state       <= ACQUIRE;
                    timer       <= '0;
                    after_blank <= 1'b0;
                end

                ACQUIRE: begin
                    if (clean) begin
                        state     <= LOCKED;
                        locked    <= 1'b1;
                        qualified <= 1'b1;
                    end else if (after_blank && (evaluate && !in_window || timer == 9'(TIMEOUT_CYCLES - 1))) begin
                        state <= HOLD;
                        lost  <= 1'b1;
                    end else if (!after_blank && timer == 9'(TIMEOUT_CYCLES - 1)) begin
                        state   <= HOLD;
                        timeout <= 1'b1;
                    end
                end

                LOCKED: begin
                    if (evaluate && !in_window || slip_run == 3'(SLIP_CYCLES)) begin
                        state  <= HOLD;
                        locked <= 1'b0;
                        lost   <= 1'b1;
                    end
                end

                // loss is not declared here, only at the end, and only on the frequency count
                BLANK: begin
                    if (clean) begin
                        state     <= LOCKED;
                        locked    <= 1'b1;
                        qualified <= 1'b1;
                    end else if (timer == 9'(BLANK_CYCLES - 1)) begin
                        if (last_in_window) begin
                            state       <= ACQUIRE;
                            after_blank <= 1'b1;
                        end else begin
                            state <= HOLD;
                            lost  <= 1'b1;
                        end
                    end
                end

                default: ;
            endcase

            // the window in flight counted the old ratio, so it can neither qualify nor clear a loss
            if (blank && state != IDLE) begin
                state          <= BLANK;
                locked         <= 1'b0;
                timer          <= '0;
                fresh          <= 1'b0;
                last_in_window <= 1'b0;
            end

            if (!run) begin
                state  <= IDLE;
                locked <= 1'b0;
            end
        end
    end

endmodule
