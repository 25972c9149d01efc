// Band search

module crebs_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       first,
    input  logic       open,
    input  logic       decide,
    input  logic       shift,
    input  logic       fallback,
    input  logic       wide,
    input  logic       early,
    input  logic [9:0] edges,
    output logic [3:0] band,
    output logic       last
);

    logic [1:0] bit_index;
    logic [9:0] base;
    logic [9:0] counted;
    logic [9:0] target;
    logic       fast;

    // judge the window, flop in the new mode, W divider edges in the fallback mode
    assign counted = edges - base;
    assign target  = wide ? 10'd160 : 10'd80;
    assign fast    = fallback ? counted >= target : early;
    assign last    = bit_index == 2'd0;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            band      <= 4'd0;
            bit_index <= 2'd3;
            base      <= '0;
        end else begin
            // take the divider count at the window start, while the divider is held
            if (open) base <= edges;

            // keep the trial bit when the ring is fast, then try the next one
            if (first) begin
                band      <= 4'b1000;
                bit_index <= 2'd3;
            end else if (shift) begin
                band <= band - 4'd1;
            end else if (decide) begin
                band[bit_index] <= fast;
                if (!last) begin
                    band[bit_index-1] <= 1'b1;
                    bit_index         <= bit_index - 2'd1;
                end
            end
        end
    end

endmodule
