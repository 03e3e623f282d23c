module lt_trim (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [9:0]  target,
    input  logic        anchor,
    input  logic [9:0]  present,
    input  logic        guard_lo,
    input  logic        guard_hi,
    input  logic [11:0] count_v1,
    input  logic [11:0] count_mid,
    input  logic [11:0] count_v2,
    input  logic [11:0] trim,
    output logic        done,
    output logic        valid,
    output logic        below,
    output logic        above,
    output logic [3:0]  code
);

    // every count in half counts over 192 reference cycles
    logic signed [15:0] point_v1, point_mid, point_v2, point_target, point_present, point_goal;
    logic [13:0]        goal;

    assign point_v1      = {3'b000, count_v1, 1'b0};
    assign point_v2      = {3'b000, count_v2, 1'b0};
    assign point_mid     = $signed({4'b0000, count_mid}) * 16'sd3;
    assign point_target  = {6'b000000, target};
    assign point_present = {6'b000000, present};
    assign point_goal    = {2'b00, goal};

    // a present lock off the guard's side of its calibrated place has drifted, so the new target is
    // scaled as if the present lock sat at the nearest trip point
    logic to_v1, to_v2;

    assign to_v2 = anchor && (guard_hi ? point_present < point_v2 : !guard_lo && point_present > point_v2);
    assign to_v1 = anchor && (guard_lo ? point_present > point_v1 : !guard_hi && point_present < point_v1);

    typedef enum logic [3:0] {
        IDLE, SPLIT, FRACTION, SPREAD_LOAD, SPREAD, PRODUCT_LOAD, PRODUCT, ROUND_LOAD, ROUND, QUOTIENT, FINISH
    } phase_t;

    phase_t             phase;
    logic               scaling;
    logic               upper;
    logic               falling;
    logic signed [15:0] slope_lo, slope_hi;
    logic [8:0]         weight;
    logic [21:0]        slope;
    logic [27:0]        accumulator;
    logic [27:0]        operand;
    logic [13:0]        bits;
    logic [3:0]         step;

    // one adder and one subtractor serve the multiplications and the divisions
    logic [28:0] difference;
    logic [27:0] sum;
    logic        fits;
    logic [8:0]  fraction;
    logic [15:0] spread;

    assign difference = {1'b0, accumulator} - {1'b0, operand};
    assign sum        = accumulator + operand;
    assign fits       = !difference[28];
    assign fraction   = {bits[7:0], fits};
    assign spread     = slope_hi >= slope_lo ? 16'(slope_hi - slope_lo) : 16'(slope_lo - slope_hi);

    // the goal's place against the gain points, from the target or from the last quotient bit
    logic [13:0]        quotient;
    logic signed [15:0] point_place;
    logic               place_below, place_above, place_upper;

    assign quotient    = bits[13] ? 14'h3fff : {bits[12:0], fits};
    assign point_place = phase == QUOTIENT ? {2'b00, quotient} : point_target;
    assign place_below = point_place < point_v1;
    assign place_above = point_place > point_v2;
    assign place_upper = point_place > point_mid;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase       <= IDLE;
            done        <= 1'b0;
            valid       <= 1'b0;
            below       <= 1'b0;
            above       <= 1'b0;
            code        <= 4'd1;
            scaling     <= 1'b0;
            upper       <= 1'b0;
            falling     <= 1'b0;
            slope_lo    <= '0;
            slope_hi    <= '0;
            weight      <= '0;
            slope       <= '0;
            accumulator <= '0;
            operand     <= '0;
            bits        <= '0;
            step        <= '0;
            goal        <= '0;
        end else begin
            done <= 1'b0;
            case (phase)
                // a scaled goal is round(target x trip point / present), through PRODUCT and QUOTIENT. Its
                // operands are loaded on every start and replaced before use when the goal is the target.
                IDLE: if (start) begin
                    slope_lo    <= point_mid - point_v1;
                    slope_hi    <= point_v2 - point_mid;
                    valid       <= point_mid > point_v1 && point_v2 > point_mid;
                    goal        <= 14'(target);
                    scaling     <= to_v1 || to_v2;
                    accumulator <= 28'(present >> 1);
                    operand     <= to_v2 ? 28'(point_v2) : 28'(point_v1);
                    bits        <= 14'(target);
                    step        <= 4'd9;
                    {below, above, upper} <= {place_below, place_above, place_upper};
                    phase       <= phase_t'(to_v1 || to_v2 ? PRODUCT : SPLIT);
                end

                // position on the chord that holds the target
                SPLIT: begin
                    if (!valid) begin
                        phase <= FINISH;
                    end else if (below || above) begin
                        weight <= above ? 9'd256 : 9'd0;
                        phase  <= SPREAD_LOAD;
                    end else begin
                        accumulator <= upper ? 28'({point_goal - point_mid, 8'd0})
                                             : 28'({point_goal - point_v1, 8'd0});
                        operand     <= upper ? 28'({slope_hi, 8'd0}) : 28'({slope_lo, 8'd0});
                        bits        <= '0;
                        step        <= 4'd8;
                        phase       <= FRACTION;
                    end
                end

                // chord slopes hold at the chord centres, so the weight is offset by one half
                FRACTION: begin
                    if (fits) accumulator <= difference[27:0];
                    bits    <= {bits[12:0], fits};
                    operand <= operand >> 1;
                    step    <= step - 1'b1;
                    if (step == 4'd0) begin
                        if (upper)
                            weight <= fraction >= 9'd128 ? 9'd256 : fraction + 9'd128;
                        else
                            weight <= fraction <= 9'd128 ? 9'd0 : fraction - 9'd128;
                        phase <= SPREAD_LOAD;
                    end
                end

                // slope x 256 = lower chord x 256 + (upper - lower chord) x weight
                SPREAD_LOAD: begin
                    accumulator <= 28'({slope_lo, 8'd0});
                    operand     <= 28'(spread);
                    falling     <= slope_hi < slope_lo;
                    bits        <= 14'(weight);
                    step        <= 4'd8;
                    phase       <= SPREAD;
                end

                SPREAD: begin
                    if (bits[0]) accumulator <= falling ? difference[27:0] : sum;
                    bits    <= bits >> 1;
                    operand <= operand << 1;
                    step    <= step - 1'b1;
                    if (step == 4'd0) phase <= PRODUCT_LOAD;
                end

                PRODUCT_LOAD: begin
                    slope       <= accumulator[21:0];
                    accumulator <= '0;
                    operand     <= 28'(trim);
                    bits        <= goal;
                    step        <= goal[13:10] == 4'd0 ? 4'd9 : 4'd13;
                    phase       <= PRODUCT;
                end

                // the divisor of the goal is loaded either way, and ROUND_LOAD replaces it
                PRODUCT: begin
                    if (bits[0]) accumulator <= sum;
                    bits    <= bits >> 1;
                    operand <= operand << 1;
                    step    <= step - 1'b1;
                    if (step == 4'd0) begin
                        operand <= 28'(present) << 14;
                        step    <= 4'd14;
                        phase   <= phase_t'(scaling ? QUOTIENT : ROUND_LOAD);
                    end
                end

                // code = round(trim x goal / slope): (2 trim goal + slope) / (2 slope)
                ROUND_LOAD: begin
                    accumulator <= accumulator << 1;
                    operand     <= 28'(slope);
                    phase       <= ROUND;
                end

                ROUND: begin
                    accumulator <= sum;
                    operand     <= {slope, 6'd0};
                    bits        <= '0;
                    step        <= 4'd5;
                    phase       <= QUOTIENT;
                end

                // six bits for the code, so that anything from 32 up is seen as too large, and fifteen for
                // the goal, so that a goal from 16384 up saturates
                QUOTIENT: begin
                    if (fits) accumulator <= difference[27:0];
                    bits    <= {bits[12:0], fits};
                    operand <= operand >> 1;
                    step    <= step - 1'b1;
                    if (step == 4'd0) begin
                        if (scaling) begin
                            goal <= quotient;
                            {below, above, upper} <= {place_below, place_above, place_upper};
                        end
                        scaling <= 1'b0;
                        phase   <= phase_t'(scaling ? SPLIT : FINISH);
                    end
                end

                default: begin
                    if (!valid || bits[5:0] == 6'd0)
                        code <= 4'd1;
                    else if (bits[5:4] != 2'b00)
                        code <= 4'd15;
                    else
                        code <= bits[3:0];
                    done  <= 1'b1;
                    phase <= IDLE;
                end
            endcase
        end
    end

endmodule
