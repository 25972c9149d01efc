// Reset testbench for crebs_ctrl

module tb_reset;

    logic       clk;
    logic       rst_n;
    logic       reg_we;
    logic [1:0] reg_addr;
    logic [7:0] reg_wdata;
    logic       fdiv;
    logic       early;
    logic [8:0] cnt_q;
    logic       lk;
    logic [3:0] band;
    logic [5:0] icp;
    logic       hold;
    logic [2:0] tap;
    logic       pump_en;
    logic       cnt_rst;
    logic       cnt_en;
    logic       cnt_div;
    logic [8:0] cnt_ld;
    logic [1:0] cnt_s;
    logic       win;
    logic       win_clr;
    logic       bias_en;
    logic       bias_run;
    logic       pfd_clr;
    logic       lock;
    logic       lol;
    logic       cal_fail;
    logic       busy;
    logic [37:0] outputs;
    logic [37:0] unknown;
    int          count;

    crebs_ctrl dut (.*);

    assign outputs = {band, icp, hold, tap, pump_en, cnt_rst, cnt_en, cnt_div, cnt_ld, cnt_s, win,
                      win_clr, bias_en, bias_run, pfd_clr, lock, lol, cal_fail, busy};

    // name the outputs with bits that are x or z
    task automatic check(input string name, input logic [8:0] value, input int width);
        int bits;
        bits = 0;
        for (int i = 0; i < width; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1) bits++;
        if (bits > 0) $display("unknown %s: %0d of %0d bits", name, bits, width);
    endtask

    task automatic check_outputs(input string when);
        $display("checking every output %s", when);
        check("band", band, 4);
        check("icp", icp, 6);
        check("hold", hold, 1);
        check("tap", tap, 3);
        check("pump_en", pump_en, 1);
        check("cnt_rst", cnt_rst, 1);
        check("cnt_en", cnt_en, 1);
        check("cnt_div", cnt_div, 1);
        check("cnt_ld", cnt_ld, 9);
        check("cnt_s", cnt_s, 2);
        check("win", win, 1);
        check("win_clr", win_clr, 1);
        check("bias_en", bias_en, 1);
        check("bias_run", bias_run, 1);
        check("pfd_clr", pfd_clr, 1);
        check("lock", lock, 1);
        check("lol", lol, 1);
        check("cal_fail", cal_fail, 1);
        check("busy", busy, 1);

        // mark every unknown bit, so a bit unknown at both checks counts once
        for (int i = 0; i < 38; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;

        // stop if bias_run is high, because the bias cell would open its filter bypass in reset
        if (bias_run === 1'b1) $fatal(1, "bias_run high %s", when);
    endtask

    initial begin
        // hold reset with every input known and the clock stopped
        unknown   = '0;
        clk       = 1'b0;
        rst_n     = 1'b0;
        reg_we    = 1'b0;
        reg_addr  = 2'd0;
        reg_wdata = 8'd0;
        fdiv      = 1'b0;
        early     = 1'b0;
        cnt_q     = 9'd0;
        lk        = 1'b0;
        #1;
        check_outputs("in reset before the first clock");

        // clock four cycles in reset, release it between edges and clock four more
        repeat (4) begin
            #2 clk = 1'b1;
            #2 clk = 1'b0;
        end
        #1 rst_n = 1'b1;
        repeat (4) begin
            #1 clk = 1'b1;
            #2 clk = 1'b0;
            #1;
        end
        check_outputs("four cycles after reset");

        count = 0;
        for (int i = 0; i < 38; i++) count += unknown[i];
        $display("RESULT unknown_outputs %0d", count);
        $finish;
    end

endmodule
