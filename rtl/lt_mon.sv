module lt_mon (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        ring16,
    input  logic        enable,
    input  logic        quiet,
    input  logic        restart,
    input  logic [4:0]  n,
    input  logic [2:0]  p,
    input  logic [7:0]  threshold,
    output logic [15:0] count,
    output logic [15:0] frequency,
    output logic        flag
);

    logic        start;
    logic        busy;
    logic        done;
    logic        dead;
    logic [11:0] value;
    logic        valid;

    lt_count #(.WIDTH(12)) u_count (
        .clk_ref(clk_ref), .rst_n(rst_n), .ring16(ring16),
        .start(start), .length(11'd1024),
        .busy(busy), .done(done), .dead(dead), .count(value)
    );

    // off by more than threshold / 4096 of the expected 64 N
    logic [11:0] expected;
    logic [11:0] deviation;
    logic [17:0] scaled;
    logic [12:0] limit;

    assign expected  = {1'b0, n, 6'd0};
    assign deviation = value >= expected ? value - expected : expected - value;
    assign scaled    = {deviation, 6'd0};
    assign limit     = 13'(threshold) * 13'(n);

    // a window overlapping a request, search or gate is dropped
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            start     <= 1'b0;
            valid     <= 1'b0;
            count     <= '0;
            frequency <= '0;
            flag      <= 1'b0;
        end else begin
            start <= 1'b0;
            flag  <= 1'b0;
            if (enable && quiet && !busy && !start && !done) begin
                start <= 1'b1;
                valid <= 1'b1;
            end
            if (done && valid) begin
                count     <= {4'd0, value};
                frequency <= {value, 4'd0} >> (p == 3'd4 ? 2 : p == 3'd2 ? 1 : 0);
                flag      <= dead || scaled > 18'(limit);
            end
            if (!enable || !quiet || restart) valid <= 1'b0;
        end
    end

endmodule
