module lt_count #(
    parameter int WIDTH   = 12,
    parameter int TIMEOUT = 64
) (
    input  logic             clk_ref,
    input  logic             rst_n,
    input  logic             ring16,
    input  logic             start,
    input  logic [10:0]      length,
    output logic             busy,
    output logic             done,
    output logic             dead,
    output logic [WIDTH-1:0] count
);

    // ring16 side
    logic [1:0]       ring_rst;
    logic             ring_rst_n;
    logic             window_ring;
    logic             window_last;
    logic [WIDTH-1:0] ring_count;
    logic [WIDTH-1:0] ring_hold;
    logic             window;

    always_ff @(posedge ring16 or negedge rst_n) begin
        if (!rst_n) ring_rst <= 2'b00;
        else        ring_rst <= {ring_rst[0], 1'b1};
    end
    assign ring_rst_n = ring_rst[1];

    lt_sync u_window_sync (
        .clk(ring16), .rst_n(ring_rst_n), .d(window), .q(window_ring)
    );

    // the hold register changes only on the falling window, together with the acknowledge
    always_ff @(posedge ring16 or negedge ring_rst_n) begin
        if (!ring_rst_n) begin
            window_last <= 1'b0;
            ring_count  <= '0;
            ring_hold   <= '0;
        end else begin
            window_last <= window_ring;
            if (window_ring && !window_last)
                ring_count <= 1;
            else if (window_ring && ring_count != {WIDTH{1'b1}})
                ring_count <= ring_count + 1'b1;
            if (!window_ring && window_last)
                ring_hold <= ring_count;
        end
    end

    // clk_ref side
    typedef enum logic [1:0] {IDLE, CLEAR, OPEN, DRAIN} phase_t;

    phase_t phase;
    logic   ack;
    logic   seen;
    logic [10:0] timer;
    logic [10:0] stop_at;

    lt_sync u_ack_sync (
        .clk(clk_ref), .rst_n(rst_n), .d(window_last), .q(ack)
    );

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            phase  <= IDLE;
            window <= 1'b0;
            seen   <= 1'b0;
            timer  <= '0;
            stop_at   <= '0;
            done   <= 1'b0;
            dead   <= 1'b0;
            count  <= '0;
        end else begin
            done <= 1'b0;
            case (phase)
                IDLE: if (start) begin
                    stop_at  <= length - 1'b1;
                    dead  <= 1'b0;
                    seen  <= 1'b0;
                    timer <= '0;
                    if (ack) begin
                        phase <= CLEAR;
                    end else begin
                        phase  <= OPEN;
                        window <= 1'b1;
                    end
                end

                // a window left open by a ring that stopped must close first
                CLEAR: begin
                    timer <= timer + 1'b1;
                    if (!ack) begin
                        phase  <= OPEN;
                        window <= 1'b1;
                        timer  <= '0;
                    end else if (timer == 11'(TIMEOUT - 1)) begin
                        phase <= IDLE;
                        done  <= 1'b1;
                        dead  <= 1'b1;
                        count <= '0;
                    end
                end

                OPEN: begin
                    timer <= timer + 1'b1;
                    if (ack) seen <= 1'b1;
                    if (timer == stop_at) begin
                        phase  <= DRAIN;
                        window <= 1'b0;
                        timer  <= '0;
                    end
                end

                DRAIN: begin
                    timer <= timer + 1'b1;
                    if (ack) seen <= 1'b1;
                    if (seen && !ack) begin
                        phase <= IDLE;
                        done  <= 1'b1;
                        count <= ring_hold;
                    end else if (timer == 11'(TIMEOUT - 1)) begin
                        phase <= IDLE;
                        done  <= 1'b1;
                        dead  <= 1'b1;
                        count <= '0;
                    end
                end
            endcase
        end
    end

    assign busy = phase != IDLE;

endmodule
