// Calibration sequencer

module crebs_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       restart,
    input  logic       fallback_next,
    input  logic [4:0] n_next,
    input  logic       wide_next,
    input  logic       last,
    input  logic       fail,
    input  logic [2:0] close_tap,
    input  logic [2:0] end_tap,
    input  logic       faster,
    input  logic       found,
    input  logic       steady,
    input  logic       lost,
    output logic       active,
    output logic       fallback,
    output logic [4:0] n,
    output logic       wide,
    output logic       first,
    output logic       open,
    output logic       decide,
    output logic       take_high,
    output logic       take_low,
    output logic       shift,
    output logic       closed,
    output logic       locked,
    output logic       hold,
    output logic [2:0] tap,
    output logic       pump_en,
    output logic       boost_next,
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

    localparam logic [7:0] BIAS_CYCLES   = 8'd30;
    localparam logic [7:0] SETTLE_CYCLES = 8'd10;
    localparam logic [7:0] SEARCH_CYCLES = 8'd16;
    localparam logic [7:0] SYNC_CYCLES   = 8'd2;
    localparam logic [7:0] TRIM_CYCLES   = 8'd64;
    localparam logic [7:0] READ_CYCLES   = 8'd3;
    // Run the pump at twice its code from closing to shorten the acquisition, until the lock detector has
    // seen twelve clean cycles, or for 96 cycles when it does not, as after cal_fail.
    localparam logic [7:0] BOOST_CYCLES  = 8'd96;
    localparam logic [8:0] TRIM_LOAD     = 9'd511;
    // Open the ring bias's filter bypass 4 cycles before the first window's counter reset. The diode then
    // settles the filter for as long as the bias step allows, and the bypass's edge and charge step still
    // have 16 ns to pass before the reset.
    localparam logic [7:0] RUN_CYCLES    = 8'd4;

    typedef enum logic [3:0] {
        IDLE,
        BIAS,
        HOLD,
        RESET,
        WINDOW,
        SYNC,
        COUNT,
        READ,
        LOW_TAP,
        SETTLE,
        LOOP,
        LOCKED
    } state_t;

    state_t     state;
    state_t     state_next;
    logic [7:0] count;
    logic [7:0] count_next;
    logic       low;
    logic       low_next;
    logic       retried;
    logic       retried_next;
    logic [2:0] tap_next;
    logic       cal_fail_next;
    logic       lol_next;
    logic       fallback_latch;
    logic [4:0] n_latch;
    logic       wide_latch;
    logic [8:0] search_load;
    logic       divide;
    logic       trim_load;

    assign active = state != IDLE;
    assign closed = state == LOOP || state == LOCKED;
    assign locked = state == LOCKED;

    // mark the edges that the search, trim and lock detector act on
    assign first     = state == HOLD && count == 8'd0 && !restart;
    assign open      = state == RESET && !restart;
    assign decide    = state == SYNC && count == 8'd0 && !restart;
    assign take_high = state == LOW_TAP && count == SETTLE_CYCLES - READ_CYCLES && !restart;
    assign take_low  = state == READ && count == 8'd0 && low && !restart;
    assign shift     = take_low && !fail && faster;

    // step through the sequence
    always_comb begin
        state_next    = state;
        count_next    = count == 8'd0 ? 8'd0 : count - 8'd1;
        low_next      = low;
        retried_next  = retried;
        tap_next      = tap;
        cal_fail_next = cal_fail;
        lol_next      = lol;

        case (state)
            // wait for the ring's bias filter with the divider at tap 7, 40 cycles with the hold step
            IDLE:
                if (start) begin
                    state_next    = BIAS;
                    count_next    = BIAS_CYCLES - 8'd1;
                    tap_next      = 3'd7;
                    cal_fail_next = 1'b0;
                    lol_next      = 1'b0;
                end
            BIAS:
                if (count == 8'd0) begin
                    state_next = HOLD;
                    count_next = SETTLE_CYCLES - 8'd1;
                    tap_next   = 3'd7;
                end
            HOLD:
                if (count == 8'd0) begin
                    state_next = RESET;
                    count_next = 8'd0;
                end
            RESET: begin
                state_next = WINDOW;
                if (!fallback) count_next = SEARCH_CYCLES - 8'd1;
                else if (wide) count_next = 8'd159;
                else count_next = 8'd79;
            end
            WINDOW:
                if (count == 8'd0) begin
                    state_next = SYNC;
                    count_next = SYNC_CYCLES - 8'd1;
                end
            SYNC:
                if (count == 8'd0 && last) begin
                    state_next = COUNT;
                    count_next = TRIM_CYCLES - 8'd1;
                    low_next   = 1'b0;
                end else if (count == 8'd0) begin
                    state_next = RESET;
                end
            // read the tap 7 count while the divider moves to tap 0
            COUNT:
                if (count == 8'd0 && !low) begin
                    state_next = LOW_TAP;
                    count_next = SETTLE_CYCLES - 8'd1;
                    low_next   = 1'b1;
                    tap_next   = 3'd0;
                end else if (count == 8'd0) begin
                    state_next = READ;
                    count_next = READ_CYCLES - 8'd1;
                end
            LOW_TAP:
                if (count == 8'd0) begin
                    state_next = COUNT;
                    count_next = TRIM_CYCLES - 8'd1;
                end
            // move to the closing tap on the edge that takes the tap 0 count
            READ:
                if (count == 8'd0) begin
                    // retry once from the search, then close at the nearer end tap
                    if (fail && !retried) begin
                        state_next   = HOLD;
                        count_next   = SETTLE_CYCLES - 8'd1;
                        retried_next = 1'b1;
                        tap_next     = 3'd7;
                    end else begin
                        state_next    = SETTLE;
                        count_next    = SETTLE_CYCLES - 8'd1;
                        tap_next      = fail ? end_tap : close_tap;
                        cal_fail_next = fail;
                    end
                end
            SETTLE:
                if (count == 8'd0) begin
                    state_next = LOOP;
                    count_next = BOOST_CYCLES - 8'd1;
                end
            LOOP: begin
                if (steady) count_next = 8'd0;
                if (found) state_next = LOCKED;
            end
            LOCKED:
                if (lost) begin
                    state_next    = HOLD;
                    count_next    = SETTLE_CYCLES - 8'd1;
                    retried_next  = 1'b0;
                    tap_next      = 3'd7;
                    cal_fail_next = 1'b0;
                    lol_next      = 1'b1;
                end
            default: begin
                state_next = IDLE;
                count_next = 8'd0;
            end
        endcase

        // restart from the hold step on a register write, or finish the bias wait first
        if (restart) begin
            retried_next  = 1'b0;
            cal_fail_next = 1'b0;
            lol_next      = 1'b0;
            tap_next      = 3'd7;
            if (state != BIAS) begin
                state_next = HOLD;
                count_next = SETTLE_CYCLES - 8'd1;
            end
        end
    end

    // latch the registers at start and at every restart
    assign fallback_latch = start || restart ? fallback_next : fallback;
    assign n_latch        = start || restart ? n_next : n;
    assign wide_latch     = start || restart ? wide_next : wide;

    assign search_load = fallback_latch ? {6'd0, n_latch[4:2]} : {2'd0, n_latch, 2'd0};
    assign trim_load   = state_next == SYNC && last;
    assign divide      = state_next == SETTLE || state_next == LOOP || state_next == LOCKED;
    assign boost_next  = state_next == LOOP && count_next != 8'd0;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state    <= IDLE;
            count    <= 8'd0;
            low      <= 1'b0;
            retried  <= 1'b0;
            fallback <= 1'b0;
            n        <= 5'd16;
            wide     <= 1'b0;
            hold     <= 1'b0;
            tap      <= 3'd7;
            pump_en  <= 1'b0;
            cnt_rst  <= 1'b1;
            cnt_en   <= 1'b0;
            cnt_div  <= 1'b0;
            cnt_ld   <= TRIM_LOAD;
            cnt_s    <= 2'd0;
            win      <= 1'b0;
            win_clr  <= 1'b1;
            bias_en  <= 1'b0;
            bias_run <= 1'b0;
            pfd_clr  <= 1'b1;
            lock     <= 1'b0;
            lol      <= 1'b0;
            cal_fail <= 1'b0;
            busy     <= 1'b0;
        end else begin
            state    <= state_next;
            count    <= count_next;
            low      <= low_next;
            retried  <= retried_next;
            fallback <= fallback_latch;
            n        <= n_latch;
            wide     <= wide_latch;
            tap      <= tap_next;
            cal_fail <= cal_fail_next;
            lol      <= lol_next;

            // drive the analog controls from the next state
            bias_en <= state_next != IDLE;
            hold    <= !(state_next == IDLE || state_next == LOOP || state_next == LOCKED);
            pump_en <= state_next == LOOP || state_next == LOCKED;
            pfd_clr <= !(state_next == LOOP || state_next == LOCKED);
            cnt_rst <= !(state_next == WINDOW || state_next == COUNT || state_next == READ ||
                         state_next == LOOP || state_next == LOCKED ||
                         (state_next == LOW_TAP && count_next >= SETTLE_CYCLES - READ_CYCLES));
            cnt_en  <= state_next == WINDOW || state_next == COUNT || divide;
            win     <= state_next == WINDOW && !fallback_latch;
            win_clr <= !(state_next == WINDOW || state_next == SYNC);
            lock    <= state_next == LOCKED;
            busy    <= state_next != IDLE && state_next != LOCKED;

            // open the bias bypass late in the first hold step and keep it open until idle
            bias_run <= state_next != IDLE &&
                        (bias_run || (state_next == HOLD && count_next == RUN_CYCLES - 8'd1));

            // load the search target, the trim's full count or the loop's M and S
            if (divide) begin
                cnt_div <= 1'b1;
                cnt_ld  <= {6'd0, n_latch[4:2]};
                cnt_s   <= n_latch[1:0];
            end else if ((state_next == RESET || state_next == WINDOW || state_next == SYNC) && !trim_load) begin
                cnt_div <= fallback_latch;
                cnt_ld  <= search_load;
                cnt_s   <= fallback_latch ? n_latch[1:0] : 2'd0;
            end else begin
                cnt_div <= 1'b0;
                cnt_ld  <= TRIM_LOAD;
                cnt_s   <= 2'd0;
            end
        end
    end

endmodule
