`timescale 1ps / 1ps

module reset_tb;

    localparam int HALF_PERIOD = 3125;
    localparam int FDIV_HALF_PERIOD = 3050;
    localparam int CYCLES = 12000;
    localparam int OUTPUTS = 18;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [4:0]  n_int = 5'd16;
    logic [19:0] n_frac = 20'h30000;
    logic        word_load = 1'b0;
    logic        wr_en = 1'b0;
    logic [2:0]  wr_addr = 3'd0;
    logic [15:0] wr_data = 16'h0000;
    logic        standby = 1'b0;
    logic        fdiv = 1'b0;
    logic        win_up = 1'b0;
    logic        win_dn = 1'b0;
    logic        vt_low = 1'b0;
    logic        vt_high = 1'b0;
    logic        bias_ok = 1'b0;

    logic        lock, cal_done, cal_fail, lost_lock, reg_error, standby_ack;
    logic        vco_en, div_en, buf_en, div_rst_n, pfd_en, cp_en, lf_hold, lf_cal;
    logic [2:0]  bank;
    logic [4:0]  p;
    logic [1:0]  icp, ioff;

    driqo_logic dut (.*);

    always #HALF_PERIOD ref_clk = ~ref_clk;

    // fdiv runs only while the divider is enabled and out of reset
    always #FDIV_HALF_PERIOD fdiv = ~fdiv & div_en & div_rst_n;

    // every output, once unknown, is counted once
    logic [OUTPUTS-1:0] unknown = '0;
    string names [OUTPUTS] = '{"lock", "cal_done", "cal_fail", "lost_lock", "reg_error", "standby_ack",
                               "vco_en", "div_en", "buf_en", "div_rst_n", "pfd_en", "cp_en", "lf_hold",
                               "lf_cal", "bank", "p", "icp", "ioff"};

    task automatic check_outputs;
        logic [OUTPUTS-1:0] now;
        now = {$isunknown(ioff), $isunknown(icp), $isunknown(p), $isunknown(bank),
               $isunknown(lf_cal), $isunknown(lf_hold), $isunknown(cp_en), $isunknown(pfd_en),
               $isunknown(div_rst_n), $isunknown(buf_en), $isunknown(div_en), $isunknown(vco_en),
               $isunknown(standby_ack), $isunknown(reg_error), $isunknown(lost_lock),
               $isunknown(cal_fail), $isunknown(cal_done), $isunknown(lock)};
        for (int i = 0; i < OUTPUTS; i++)
            if (now[i] && !unknown[i]) $display("unknown output %s at %0t ps", names[i], $time);
        unknown |= now;
    endtask

    // checked from the assertion of reset on
    logic reset_seen = 1'b0;
    always @(ref_clk) if (reset_seen) check_outputs();
    always @(posedge fdiv) if (reset_seen) check_outputs();

    task automatic write_register(input logic [2:0] address, input logic [15:0] data);
        @(posedge ref_clk);
        #500;
        wr_en = 1'b1;
        wr_addr = address;
        wr_data = data;
        @(posedge ref_clk);
        #500;
        wr_en = 1'b0;
    endtask

    initial begin
        int count;
        #100 rst_n = 1'b0;
        #1 reset_seen = 1'b1;
        check_outputs();

        repeat (4) @(posedge ref_clk);
        #700 rst_n = 1'b1;
        repeat (20) @(posedge ref_clk);
        #300 bias_ok = 1'b1;

        // bad writes, then a control write that clears the error
        write_register(3'd6, 16'h1234);
        write_register(3'd1, 16'h0001);
        write_register(3'd0, 16'h0003);
        write_register(3'd2, 16'hA5A5);

        // window flags and comparators in a fixed pattern through search and closed loop
        fork
            begin
                for (int k = 0; k < CYCLES; k++) begin
                    @(posedge ref_clk);
                    #900;
                    win_up = (k % 97) == 3;
                    win_dn = (k % 89) == 5;
                    vt_high = (k > 6000) && (k < 6100);
                end
            end
            begin
                repeat (5000) @(posedge ref_clk);
                #200 word_load = 1'b1;
                n_frac = 20'h60000;
                @(posedge ref_clk);
                #200 word_load = 1'b0;
                repeat (3000) @(posedge ref_clk);
                #1300 standby = 1'b1;
                repeat (200) @(posedge ref_clk);
                #1300 standby = 1'b0;
                repeat (1000) @(posedge ref_clk);
                write_register(3'd0, 16'h0007);
                #200 word_load = 1'b1;
                n_frac = 20'hA0000;
                @(posedge ref_clk);
                #200 word_load = 1'b0;
            end
        join

        count = 0;
        for (int i = 0; i < OUTPUTS; i++) count += unknown[i];
        $display("unknown_outputs = %0d", count);
        $display("cycles = %0d", CYCLES);
        $finish;
    end

endmodule
