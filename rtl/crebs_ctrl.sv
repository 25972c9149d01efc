// CREBS control logic

module crebs_ctrl #(
    // 8 MHz crossover with the ring's local gain at lock, which the secant between taps 0 and 7 overstates
    parameter int K_TRIM = 71
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       reg_we,
    input  logic [1:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       fdiv,
    input  logic       early,
    input  logic [8:0] cnt_q,
    input  logic       lk,
    output logic [3:0] band,
    output logic [5:0] icp,
    output logic       hold,
    output logic [2:0] tap,
    output logic       pump_en,
    output logic       cnt_rst,
    output logic       cnt_en,
    output logic       cnt_div,
    output logic [8:0] cnt_ld,
    output logic [1:0] cnt_s,
    output logic       win,
    output logic       win_clr,
    output logic       bias_en,
    output logic       bias_run,
    output logic       pfd_clr,
    output logic       lock,
    output logic       lol,
    output logic       cal_fail,
    output logic       busy
);

    logic       active;
    logic       fallback_next;
    logic [4:0] n_next;
    logic       wide_next;
    logic       start;
    logic       restart;
    logic       fallback;
    logic [4:0] n;
    logic       wide;
    logic       first;
    logic       open;
    logic       decide;
    logic       take_high;
    logic       take_low;
    logic       boost_next;
    logic       closed;
    logic       locked;
    logic       last;
    logic       fail;
    logic [2:0] close_tap;
    logic [2:0] end_tap;
    logic       faster;
    logic       shift;
    logic       found;
    logic       steady;
    logic       lost;
    logic       early_sync;
    logic       lk_sync;
    logic [8:0] state_sync;
    logic [9:0] edges;

    // bring the analog side into the clock domain
    crebs_sync early_sync_stage (
        .clk  (clk),
        .rst_n(rst_n),
        .d    (early),
        .q    (early_sync)
    );

    crebs_sync lk_sync_stage (
        .clk  (clk),
        .rst_n(rst_n),
        .d    (lk),
        .q    (lk_sync)
    );

    crebs_sync #(.WIDTH(9)) state_sync_stage (
        .clk  (clk),
        .rst_n(rst_n),
        .d    (cnt_q),
        .q    (state_sync)
    );

    crebs_edge_count edge_count (
        .clk  (clk),
        .rst_n(rst_n),
        .fdiv (fdiv),
        .edges(edges)
    );

    crebs_regs regs (
        .clk          (clk),
        .rst_n        (rst_n),
        .reg_we       (reg_we),
        .reg_addr     (reg_addr),
        .reg_wdata    (reg_wdata),
        .active       (active),
        .fallback_next(fallback_next),
        .n_next       (n_next),
        .wide_next    (wide_next),
        .start        (start),
        .restart      (restart)
    );

    crebs_sequencer sequencer (
        .clk          (clk),
        .rst_n        (rst_n),
        .start        (start),
        .restart      (restart),
        .fallback_next(fallback_next),
        .n_next       (n_next),
        .wide_next    (wide_next),
        .last         (last),
        .fail         (fail),
        .close_tap    (close_tap),
        .end_tap      (end_tap),
        .faster       (faster),
        .found        (found),
        .steady       (steady),
        .lost         (lost),
        .active       (active),
        .fallback     (fallback),
        .n            (n),
        .wide         (wide),
        .first        (first),
        .open         (open),
        .decide       (decide),
        .take_high    (take_high),
        .take_low     (take_low),
        .shift        (shift),
        .closed       (closed),
        .locked       (locked),
        .hold         (hold),
        .tap          (tap),
        .pump_en      (pump_en),
        .boost_next   (boost_next),
        .cnt_rst      (cnt_rst),
        .cnt_en       (cnt_en),
        .cnt_div      (cnt_div),
        .cnt_ld       (cnt_ld),
        .cnt_s        (cnt_s),
        .win          (win),
        .win_clr      (win_clr),
        .bias_en      (bias_en),
        .bias_run     (bias_run),
        .pfd_clr      (pfd_clr),
        .lock         (lock),
        .lol          (lol),
        .cal_fail     (cal_fail),
        .busy         (busy)
    );

    crebs_search search (
        .clk     (clk),
        .rst_n   (rst_n),
        .first   (first),
        .open    (open),
        .decide  (decide),
        .shift   (shift),
        .fallback(fallback),
        .wide    (wide),
        .early   (early_sync),
        .edges   (edges),
        .band    (band),
        .last    (last)
    );

    crebs_trim #(.K_TRIM(K_TRIM)) trim (
        .clk       (clk),
        .rst_n     (rst_n),
        .n         (n),
        .band      (band),
        .state     (state_sync),
        .take_high (take_high),
        .take_low  (take_low),
        .boost_next(boost_next),
        .icp       (icp),
        .close_tap (close_tap),
        .end_tap   (end_tap),
        .faster    (faster),
        .fail      (fail)
    );

    crebs_lock lock_detect (
        .clk   (clk),
        .rst_n (rst_n),
        .closed(closed),
        .locked(locked),
        .lk    (lk_sync),
        .edges (edges),
        .found (found),
        .steady(steady),
        .lost  (lost)
    );

endmodule
