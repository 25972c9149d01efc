// Lock detector

module crebs_lock (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       closed,
    input  logic       locked,
    input  logic       lk,
    input  logic [9:0] edges,
    output logic       found,
    output logic       steady,
    output logic       lost
);

    // The first detector flag after closing reaches the synchroniser output on the fourth cycle.
    localparam logic [1:0] BLANK = 2'd3;

    logic        [1:0] blank;
    logic        [9:0] previous;
    logic        [9:0] step;
    logic signed [1:0] slip;
    logic signed [1:0] slip_next;
    logic              one_edge;
    logic              clean;
    logic        [5:0] run;
    logic        [6:0] flags;
    logic        [7:0] flags_next;
    logic        [3:0] flag_count;
    logic        [4:0] cycle;
    logic        [9:0] base;
    logic        [9:0] window_count;
    logic              count_off;
    logic              sample;

    assign sample = closed && blank == BLANK;
    assign step   = edges - previous;

    // allow one edge a cycle, give or take the sampling of an edge that lands on the reference edge
    always_comb begin
        one_edge  = 1'b1;
        slip_next = slip;
        if (step == 10'd0) begin
            one_edge  = slip != -2'sd1;
            slip_next = slip - 2'sd1;
        end else if (step == 10'd2) begin
            one_edge  = slip != 2'sd1;
            slip_next = slip + 2'sd1;
        end else if (step != 10'd1) begin
            one_edge = 1'b0;
        end
    end

    assign clean = !lk && one_edge;
    assign found = sample && !locked && clean && run == 6'd31;

    // End the pump's boost on the twelfth clean cycle. Halving the pump steps vtune by the phase error's
    // share of the pump current through R (0.14% of frequency at 75 ps, ss and N = 20), so lock is judged
    // over 20 cycles or more of the final loop gain, never on the edge of that step.
    assign steady = sample && !locked && clean && run == 6'd11;

    // count flags over the last 8 cycles and divider edges over each 32-cycle window
    assign flags_next   = {flags, lk};
    assign window_count = edges - base;
    assign count_off    = window_count > 10'd33 || window_count < 10'd31;

    always_comb begin
        flag_count = 4'd0;
        for (int i = 0; i < 8; i++) flag_count = flag_count + {3'd0, flags_next[i]};
    end

    assign lost = sample && locked && (flag_count >= 4'd4 || (cycle == 5'd31 && count_off));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            blank    <= 2'd0;
            previous <= '0;
            slip     <= 2'sd0;
            run      <= 6'd0;
            flags    <= 7'd0;
            cycle    <= 5'd0;
            base     <= '0;
        end else if (!closed) begin
            blank <= 2'd0;
            slip  <= 2'sd0;
            run   <= 6'd0;
        end else begin
            previous <= edges;
            if (!sample) blank <= blank + 2'd1;

            // count clean cycles until lock
            if (sample && !locked) begin
                if (clean) begin
                    run  <= run + 6'd1;
                    slip <= slip_next;
                end else begin
                    run  <= 6'd0;
                    slip <= 2'sd0;
                end
            end

            // start the loss-of-lock windows when lock is found
            if (found) begin
                flags <= 7'd0;
                cycle <= 5'd0;
                base  <= edges;
            end

            if (sample && locked) begin
                flags <= flags_next[6:0];
                cycle <= cycle + 5'd1;
                if (cycle == 5'd31) base <= edges;
            end
        end
    end

endmodule
