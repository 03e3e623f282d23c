module lt_dvfs (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       request,
    input  logic [4:0] request_n,
    input  logic [2:0] request_p,
    input  logic       load,
    input  logic       commit,
    input  logic       clear,
    input  logic       ready,
    input  logic       guard_lo,
    input  logic       guard_hi,

    output logic       trim_start,
    output logic [9:0] trim_target,
    output logic [9:0] trim_present,
    output logic       trim_guard_lo,
    output logic       trim_guard_hi,
    input  logic       trim_done,
    input  logic       trim_valid,
    input  logic       trim_below,
    input  logic       trim_above,
    input  logic [3:0] trim_code,

    output logic       inband,
    output logic       crossband,
    output logic       changed,
    output logic [3:0] code_new,
    input  logic       relocked,
    input  logic       revert,

    output logic       busy,
    output logic       deciding,
    output logic       retarget,
    output logic [4:0] pending_n,
    output logic [4:0] n_use,
    output logic [2:0] p_use,
    output logic [1:0] sel
);

    logic       pending;
    logic [2:0] pending_p;
    logic       renewed;
    logic [4:0] next_n;
    logic [2:0] next_p;
    logic [4:0] good_n;
    logic [2:0] good_p;
    logic [2:0] p_hold;

    logic       admit;
    logic       rising;
    logic [2:0] p_wide;
    logic [2:0] p_step;

    function automatic logic [2:0] larger(input logic [2:0] a, input logic [2:0] b);
        return a > b ? a : b;
    endfunction

    // while N moves the wider of both ratios is held, and ÷2 at least when N rises at P = 1
    assign rising = next_n > n_use;
    assign p_step = larger(p_use, next_p);
    assign p_wide = (rising && p_step == 3'd1) ? 3'd2 : p_step;

    // the guard is read once, as the decision starts, and lt_trim places the present lock on its side
    assign admit = trim_valid && !trim_below && !trim_above
                && (trim_guard_lo == trim_guard_hi ? !trim_guard_lo : (trim_guard_hi ? !rising : rising));

    assign trim_target  = 10'(next_n) * 10'd24;
    assign trim_present = 10'(n_use) * 10'd24;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pending_n  <= 5'd12;
            pending_p  <= 3'd1;
            pending    <= 1'b0;
            renewed    <= 1'b0;
            deciding   <= 1'b0;
            next_n     <= 5'd12;
            next_p     <= 3'd1;
            good_n     <= 5'd12;
            good_p     <= 3'd1;
            n_use      <= 5'd12;
            p_use      <= 3'd1;
            p_hold     <= 3'd1;
            trim_start <= 1'b0;
            inband     <= 1'b0;
            crossband  <= 1'b0;
            changed    <= 1'b0;
            code_new   <= 4'd1;
            trim_guard_lo <= 1'b0;
            trim_guard_hi <= 1'b0;
        end else begin
            trim_start <= 1'b0;
            inband     <= 1'b0;
            crossband  <= 1'b0;
            changed    <= 1'b0;

            // the relock narrows P before a request is served, because lt_seq raises relocked and ready
            // together and a same-N request taken in that cycle must reach p_hold and good_p
            if (relocked) begin
                p_hold <= p_use;
                good_n <= n_use;
                good_p <= p_use;
            end

            if (deciding) begin
                if (trim_done) begin
                    deciding <= 1'b0;
                    if (ready) begin
                        pending <= renewed;
                        if (admit) begin
                            n_use    <= next_n;
                            p_use    <= next_p;
                            p_hold   <= p_wide;
                            inband   <= 1'b1;
                            code_new <= trim_code;
                        end else begin
                            crossband <= 1'b1;
                        end
                    end
                end
            end else if (ready && pending) begin
                next_n  <= pending_n;
                next_p  <= pending_p;
                renewed <= 1'b0;
                if (pending_n == n_use) begin
                    pending <= 1'b0;
                    changed <= 1'b1;
                    p_use   <= pending_p;
                    p_hold  <= pending_p;
                    good_p  <= pending_p;
                end else begin
                    deciding      <= 1'b1;
                    trim_start    <= 1'b1;
                    trim_guard_lo <= guard_lo;
                    trim_guard_hi <= guard_hi;
                end
            end

            // a cross-band target is applied once lt_seq has closed the gate
            if (commit) begin
                n_use  <= next_n;
                p_use  <= next_p;
                p_hold <= next_p;
            end

            if (revert) begin
                n_use  <= good_n;
                p_use  <= good_p;
                p_hold <= larger(p_hold, good_p);
            end

            if (request) begin
                pending_n <= request_n;
                pending_p <= request_p;
                pending   <= 1'b1;
                renewed   <= 1'b1;
            end

            if (load) begin
                n_use   <= request_n;
                p_use   <= request_p;
                p_hold  <= request_p;
                pending <= 1'b0;
            end

            if (clear) begin
                pending  <= 1'b0;
                deciding <= 1'b0;
            end
        end
    end

    assign busy     = pending || deciding || inband || crossband;
    assign retarget = pending && pending_n != n_use;

    // thermometer code: lt_postdiv samples the two pins apart, so a step between 2 and 4 must move one
    // pin only, and the mixed words of a step between 1 and 4 divide by 2 or 4
    assign sel = p_hold == 3'd4 ? 2'b11 : p_hold == 3'd2 ? 2'b01 : 2'b00;

endmodule
