`timescale 1ps / 1ps

module mash_tb;

    localparam int HALF_PERIOD = 3125;
    localparam int CYCLES = 1 << 14;
    localparam int SETTLE = 16;
    localparam int DUMP_CYCLES = 4096;
    localparam int FREEZE_AT = 1000;
    localparam int FREEZE_FOR = 37;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        run = 1'b0;
    logic        dither_en = 1'b0;
    logic [4:0]  n_int = 5'd16;
    logic [19:0] n_frac = '0;
    logic [4:0]  p;
    logic [4:0]  p_next;

    int errors = 0;
    int cases = 0;
    logic [4:0] straight [0:2*FREEZE_AT-1];

    mash dut (.*);

    always #HALF_PERIOD ref_clk = ~ref_clk;

    // no unknown output once reset has been asserted
    logic reset_seen = 1'b0;
    always @(ref_clk) begin
        if (reset_seen && $isunknown(p)) begin
            $display("FAIL unknown output p=%b at %0t", p, $time);
            errors++;
        end
    end

    // Reset is released just after a falling edge, so the first output
    // register update follows the first accumulator update, as in the
    // Python reference.
    task automatic restart(input logic [19:0] fraction, input logic dither);
        @(negedge ref_clk);
        #100;
        rst_n = 1'b0;
        reset_seen = 1'b1;
        #1;
        if (p !== 5'd16) begin
            $display("FAIL reset value p=%b", p);
            errors++;
        end
        n_frac = fraction;
        dither_en = dither;
        run = 1'b1;
        @(negedge ref_clk);
        #100;
        rst_n = 1'b1;
    endtask

    task automatic check_mean(input logic [19:0] fraction, input logic dither);
        longint sum = 0;
        longint expected, excess;
        int lowest = 31;
        int highest = 0;

        restart(fraction, dither);
        repeat (SETTLE) @(posedge ref_clk);
        repeat (CYCLES) begin
            @(posedge ref_clk);
            sum += p;
            if (p < lowest) lowest = p;
            if (p > highest) highest = p;
        end

        // The sum of y differs from the sum of its input by the difference of
        // two second differences of a residue in [0, 1), so by less than 4,
        // and the dither adds at most one lsb.
        expected = longint'(CYCLES) * ((longint'(16) << 20) + fraction);
        excess = (sum << 20) - expected;
        cases++;
        if (excess > (longint'(4) << 20) + 1 || excess < -(longint'(4) << 20) - 1
            || lowest < 13 || highest > 20) begin
            $display("FAIL F=%0d dither=%0d sum excess %.6f range %0d..%0d",
                     fraction, dither, real'(excess) / 2.0 ** 20, lowest, highest);
            errors++;
        end else begin
            $display("ok   F=%0d dither=%0d sum excess %.6f range %0d..%0d",
                     fraction, dither, real'(excess) / 2.0 ** 20, lowest, highest);
        end
    endtask

    // a freeze must hold the output and resume the same sequence
    task automatic check_freeze();
        logic [4:0] held;
        int mismatches = 0;

        restart(20'h60000, 1'b1);
        for (int k = 0; k < 2 * FREEZE_AT; k++) begin
            @(posedge ref_clk);
            straight[k] = p;
        end

        restart(20'h60000, 1'b1);
        for (int k = 0; k < 2 * FREEZE_AT; k++) begin
            @(posedge ref_clk);
            if (p !== straight[k]) mismatches++;
            if (k == FREEZE_AT - 1) begin
                #100;
                run = 1'b0;
                held = p;
                repeat (FREEZE_FOR) begin
                    @(posedge ref_clk);
                    if (p !== held) mismatches++;
                end
                #100;
                run = 1'b1;
            end
        end

        cases++;
        if (mismatches != 0) begin
            $display("FAIL freeze: %0d cycles differ from the uninterrupted run", mismatches);
            errors++;
        end else begin
            $display("ok   freeze for %0d cycles resumes the same sequence", FREEZE_FOR);
        end
    endtask

    // channels 5180 to 5320 MHz in 20 MHz steps with dither, one without, and an odd fraction
    localparam int DUMPS = 10;
    logic [19:0] dump_fraction [0:DUMPS-1] = '{20'h30000, 20'h40000, 20'h50000, 20'h60000,
        20'h70000, 20'h80000, 20'h90000, 20'hA0000, 20'h30000, 20'd12345};
    logic dump_dither [0:DUMPS-1] = '{1'b1, 1'b1, 1'b1, 1'b1, 1'b1, 1'b1, 1'b1, 1'b1, 1'b0, 1'b1};

    task automatic dump_sequence(input string path);
        int file;

        file = $fopen(path, "w");
        for (int k = 0; k < DUMPS; k++) begin
            restart(dump_fraction[k], dump_dither[k]);
            repeat (DUMP_CYCLES) begin
                @(negedge ref_clk);
                #1;
                $fdisplay(file, "%0d %0d %0d", dump_fraction[k], dump_dither[k], p);
            end
        end
        $fclose(file);
    endtask

    initial begin
        string path;

        // channels 5180, 5240, 5320 and odd fractions
        check_mean(20'h30000, 1'b1);
        check_mean(20'h60000, 1'b1);
        check_mean(20'hA0000, 1'b1);
        check_mean(20'h30000, 1'b0);
        check_mean(20'd1, 1'b1);
        check_mean(20'd12345, 1'b1);
        check_mean(20'h55555, 1'b1);
        check_mean(20'hFFFFF, 1'b1);
        check_mean(20'hFFFFF, 1'b0);
        check_mean(20'd0, 1'b1);
        check_freeze();

        if ($value$plusargs("dump=%s", path))
            dump_sequence(path);

        if (errors == 0)
            $display("mash_tb PASS %0d cases", cases);
        else
            $fatal(1, "mash_tb FAIL %0d of %0d cases", errors, cases);
        $finish;
    end

endmodule
