// Divider edge counter

module crebs_edge_count (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fdiv,
    output logic [9:0] edges
);

    logic [9:0] count;
    logic [9:0] gray;
    logic [9:0] gray_sync;
    logic [9:0] next;

    // count divider edges in their own domain
    // The count crosses to clk in Gray code, so a sample taken while it moves is off by one edge at most.
    assign next = count + 10'd1;

    always_ff @(posedge fdiv or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
            gray  <= '0;
        end else begin
            count <= next;
            gray  <= next ^ (next >> 1);
        end
    end

    crebs_sync #(.WIDTH(10)) sync (
        .clk  (clk),
        .rst_n(rst_n),
        .d    (gray),
        .q    (gray_sync)
    );

    // convert back to binary
    for (genvar i = 0; i < 10; i++) begin : binary
        assign edges[i] = ^(gray_sync >> i);
    end

endmodule
