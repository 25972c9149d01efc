// Gain trim

module crebs_trim #(
    // 8 MHz crossover with the ring's local gain at lock, which the secant between taps 0 and 7 overstates
    parameter int K_TRIM = 71
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [4:0] n,
    input  logic [8:0] state,
    input  logic       take_high,
    input  logic       take_low,
    output logic [5:0] icp,
    output logic [2:0] close_tap,
    output logic [2:0] end_tap,
    output logic       fail
);

    localparam int WIDTH = 18;

    logic        [8:0]       count_high;
    logic        [8:0]       count_low;
    logic        [2:0]       step;
    logic signed [WIDTH-1:0] delta;
    logic signed [WIDTH-1:0] error;
    logic signed [WIDTH-1:0] scaled;
    logic        [2:0]       tap;
    logic signed [WIDTH-1:0] numerator;
    logic        [WIDTH-1:0] divisor;
    logic                    overflow;
    logic        [WIDTH-1:0] remainder;
    logic        [3:0]       quotient;
    logic        [WIDTH-1:0] divisor_high;
    logic        [WIDTH-1:0] divisor_low;
    logic        [WIDTH-1:0] partial;
    logic        [WIDTH-1:0] remainder_next;
    logic                    bit_high;
    logic                    bit_low;

    // take the trim difference and the distance of the tap 0 count from the target 16N
    assign delta  = $signed({9'd0, count_high}) - $signed({9'd0, count_low});
    assign error  = $signed({9'd0, n, 4'd0}) - $signed({9'd0, count_low});
    assign scaled = 14 * error;

    // round K * N / delta, as (2KN + delta) / 2 delta
    assign numerator = WIDTH'(2 * K_TRIM) * $signed({13'd0, n}) + delta;

    // round the predicted lock voltage 7 * error / delta to a tap
    always_comb begin
        tap = 3'd0;
        for (int k = 1; k < 8; k++)
            if (scaled >= WIDTH'(2 * k - 1) * delta) tap = tap + 3'd1;
    end

    // divide two quotient bits a cycle, high bits first
    always_comb begin
        case (step)
            3'd2:    divisor_high = divisor << 5;
            3'd3:    divisor_high = divisor << 3;
            default: divisor_high = divisor << 1;
        endcase
        divisor_low    = divisor_high >> 1;
        bit_high       = remainder >= divisor_high;
        partial        = bit_high ? remainder - divisor_high : remainder;
        bit_low        = partial >= divisor_low;
        remainder_next = bit_low ? partial - divisor_low : partial;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count_high <= '0;
            count_low  <= '0;
            step       <= 3'd0;
            close_tap  <= 3'd0;
            end_tap    <= 3'd7;
            fail       <= 1'b0;
            divisor    <= '0;
            overflow   <= 1'b0;
            remainder  <= '0;
            quotient   <= '0;
            icp        <= 6'd32;
        end else begin
            // take the counts from the stopped counter, loaded with 511
            if (take_high) count_high <= 9'd511 - state;
            if (take_low) begin
                count_low <= 9'd511 - state;
                step      <= 3'd1;
            end

            // fail on a small difference or a lock voltage outside -7/6 to 49/6 taps, set up the division
            if (step == 3'd1) begin
                fail      <= delta < 8 || 42 * error < -7 * delta || 42 * error > 49 * delta;
                close_tap <= tap;
                end_tap   <= {n, 5'd0} >= count_low + count_high ? 3'd7 : 3'd0;
                divisor   <= 2 * delta;
                overflow  <= delta <= 0 || numerator >= 128 * delta;
                remainder <= numerator;
                quotient  <= '0;
                step      <= 3'd2;
            end

            if (step >= 3'd2 && step <= 3'd4) begin
                remainder <= remainder_next;
                quotient  <= {quotient[1:0], bit_high, bit_low};
                step      <= step == 3'd4 ? 3'd0 : step + 3'd1;
            end

            // clamp the pump code to 1..63
            if (step == 3'd4) begin
                if (overflow) icp <= 6'd63;
                else if ({quotient, bit_high, bit_low} == 6'd0) icp <= 6'd1;
                else icp <= {quotient, bit_high, bit_low};
            end
        end
    end

endmodule
