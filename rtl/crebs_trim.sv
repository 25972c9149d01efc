// Gain trim

module crebs_trim #(
    // 8 MHz crossover with the ring's local gain at lock, which the secant between taps 0 and 7 overstates
    parameter int K_TRIM = 71
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [4:0] n,
    input  logic [3:0] band,
    input  logic [8:0] state,
    input  logic       take_high,
    input  logic       take_low,
    input  logic       boost_next,
    output logic [5:0] icp,
    output logic [2:0] close_tap,
    output logic [2:0] end_tap,
    output logic       faster,
    output logic       fail
);

    localparam int WIDTH = 18;

    logic        [8:0]       count_high;
    logic        [8:0]       count_low;
    logic        [2:0]       step;
    logic signed [WIDTH-1:0] delta;
    logic signed [WIDTH-1:0] error;
    logic signed [WIDTH-1:0] lock_far;
    logic                    above;
    logic                    near_top;
    logic        [4:0]       band_step;
    logic        [9:0]       target_drop;
    logic signed [WIDTH-1:0] shifted;
    logic signed [WIDTH-1:0] scaled;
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
    logic        [5:0]       code;

    // take the tap 0 count straight from the synchroniser, so the closing tap is known as it is read
    assign count_low = 9'd511 - state;

    // take the trim difference and the distance of the tap 0 count from the target 16N
    assign delta  = $signed({9'd0, count_high}) - $signed({9'd0, count_low});
    assign error  = $signed({9'd0, n, 4'd0}) - $signed({9'd0, count_low});

    // move to the next faster band when the lock lands within a third of a tap of the window's top
    // The secant between taps 0 and 7 puts a lock above tap 7 about 0.1 tap too low.
    assign lock_far = WIDTH'(42) * error;
    assign above    = lock_far > WIDTH'(49) * delta;
    assign near_top = band != 4'd0 && lock_far > WIDTH'(47) * delta && !above;

    // take the drop of the band's frequency against the next faster one, in 1/256, from the tt bank
    always_comb begin
        case (band)
            4'd1:    band_step = 5'd26;
            4'd2:    band_step = 5'd24;
            4'd3:    band_step = 5'd22;
            4'd4:    band_step = 5'd20;
            4'd5:    band_step = 5'd18;
            4'd6:    band_step = 5'd17;
            4'd7:    band_step = 5'd16;
            4'd8:    band_step = 5'd15;
            4'd9:    band_step = 5'd14;
            4'd10:   band_step = 5'd13;
            4'd11:   band_step = 5'd13;
            4'd12:   band_step = 5'd12;
            4'd13:   band_step = 5'd12;
            4'd14:   band_step = 5'd11;
            4'd15:   band_step = 5'd11;
            default: band_step = 5'd0;
        endcase
    end

    // put the target at 16N times that ratio for the faster band, in 1/16 count
    // Against a target scaled down by the ratio, the counts measured on this band predict the faster band's lock.
    assign target_drop = near_top ? n * band_step : 10'd0;
    assign shifted     = 16 * error - $signed({8'd0, target_drop});
    assign scaled      = 14 * shifted;

    // round K * N / delta, as (2KN + delta) / 2 delta
    assign numerator = WIDTH'(2 * K_TRIM) * $signed({13'd0, n}) + delta;

    // round the predicted lock voltage 7 * error / delta to a tap
    always_comb begin
        close_tap = 3'd0;
        for (int k = 1; k < 8; k++)
            if (scaled >= WIDTH'(16 * (2 * k - 1)) * delta) close_tap = close_tap + 3'd1;
    end

    // fail on a small difference or a lock voltage outside -7/6 to 49/6 taps
    assign fail    = delta < 8 || lock_far < -WIDTH'(7) * delta || above;
    assign faster  = near_top;
    assign end_tap = {n, 5'd0} >= count_low + count_high ? 3'd7 : 3'd0;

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
            step       <= 3'd0;
            divisor    <= '0;
            overflow   <= 1'b0;
            remainder  <= '0;
            quotient   <= '0;
            code       <= 6'd32;
            icp        <= 6'd32;
        end else begin
            // take the tap 7 count from the stopped counter, loaded with 511
            if (take_high) count_high <= 9'd511 - state;

            // set up the division
            if (take_low) begin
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
                if (overflow) code <= 6'd63;
                else if ({quotient, bit_high, bit_low} == 6'd0) code <= 6'd1;
                else code <= {quotient, bit_high, bit_low};
            end

            // double the pump code while the sequencer boosts it
            if (boost_next) icp <= code[5] ? 6'd63 : {code[4:0], 1'b0};
            else icp <= code;
        end
    end

endmodule
