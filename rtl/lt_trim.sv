module lt_trim (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [9:0]  target,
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
    logic signed [15:0] point_v1, point_mid, point_v2, point_target;

    assign point_v1     = {3'b000, count_v1, 1'b0};
    assign point_v2     = {3'b000, count_v2, 1'b0};
    assign point_mid    = $signed({4'b0000, count_mid}) * 16'sd3;
    assign point_target = {6'b000000, target};

    typedef enum logic [3:0] {
        IDLE, SPLIT, FRACTION, SPREAD_LOAD, SPREAD, PRODUCT_LOAD, PRODUCT, ROUND_LOAD, ROUND, CODE, FINISH
    } phase_t;

    phase_t             phase;
    logic               upper;
    logic               falling;
    logic signed [15:0] slope_lo, slope_hi;
    logic [8:0]         weight;
    logic [21:0]        slope;
    logic [27:0]        accumulator;
    logic [27:0]        operand;
    logic [9:0]         bits;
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

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase       <= IDLE;
            done        <= 1'b0;
            valid       <= 1'b0;
            below       <= 1'b0;
            above       <= 1'b0;
            code        <= 4'd1;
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
        end else begin
            done <= 1'b0;
            case (phase)
                IDLE: if (start) begin
                    slope_lo <= point_mid - point_v1;
                    slope_hi <= point_v2 - point_mid;
                    below    <= point_target < point_v1;
                    above    <= point_target > point_v2;
                    valid    <= point_mid > point_v1 && point_v2 > point_mid;
                    upper    <= point_target > point_mid;
                    phase    <= SPLIT;
                end

                // position on the chord that holds the target
                SPLIT: begin
                    if (!valid) begin
                        phase <= FINISH;
                    end else if (below || above) begin
                        weight <= above ? 9'd256 : 9'd0;
                        phase  <= SPREAD_LOAD;
                    end else begin
                        accumulator <= upper ? 28'({point_target - point_mid, 8'd0})
                                             : 28'({point_target - point_v1, 8'd0});
                        operand     <= upper ? 28'({slope_hi, 8'd0}) : 28'({slope_lo, 8'd0});
                        bits        <= '0;
                        step        <= 4'd8;
                        phase       <= FRACTION;
                    end
                end

                // chord slopes hold at the chord centres, so the weight is offset by one half
                FRACTION: begin
                    if (fits) accumulator <= difference[27:0];
                    bits    <= {bits[8:0], fits};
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
                    bits        <= {1'b0, weight};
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
                    bits        <= target;
                    step        <= 4'd9;
                    phase       <= PRODUCT;
                end

                PRODUCT: begin
                    if (bits[0]) accumulator <= sum;
                    bits    <= bits >> 1;
                    operand <= operand << 1;
                    step    <= step - 1'b1;
                    if (step == 4'd0) phase <= ROUND_LOAD;
                end

                // code = round(trim x target / slope): (2 trim target + slope) / (2 slope)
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
                    phase       <= CODE;
                end

                // six quotient bits, so that anything from 32 up is seen as too large
                CODE: begin
                    if (fits) accumulator <= difference[27:0];
                    bits    <= {bits[8:0], fits};
                    operand <= operand >> 1;
                    step    <= step - 1'b1;
                    if (step == 4'd0) phase <= FINISH;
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
