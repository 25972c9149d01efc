// Register file

module crebs_regs (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       reg_we,
    input  logic [1:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       active,
    output logic       fallback_next,
    output logic [4:0] n_next,
    output logic       wide_next,
    output logic       start,
    output logic       restart
);

    logic       fallback;
    logic [4:0] n;
    logic       wide;
    logic       write_mode;
    logic       write_n;
    logic       write_window;

    assign write_mode   = reg_we && reg_addr == 2'd0;
    assign write_n      = reg_we && reg_addr == 2'd1;
    assign write_window = reg_we && reg_addr == 2'd2;

    // merge this cycle's write, N held to 12..20 and the window to 80 or 160
    assign fallback_next = write_mode ? reg_wdata[0] : fallback;
    assign wide_next     = write_window ? reg_wdata == 8'd160 : wide;
    assign n_next        = !write_n ? n :
                           reg_wdata < 8'd12 ? 5'd12 :
                           reg_wdata > 8'd20 ? 5'd20 : reg_wdata[4:0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fallback <= 1'b0;
            n        <= 5'd16;
            wide     <= 1'b0;
        end else begin
            fallback <= fallback_next;
            n        <= n_next;
            wide     <= wide_next;
        end
    end

    // start from idle, restart on any register write while running or locked
    assign start   = write_mode && reg_wdata[1] && !active;
    assign restart = (write_mode || write_n || write_window) && active;

endmodule
