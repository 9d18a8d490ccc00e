`timescale 1ps / 1ps

// The clock port is ref_clk because ref is a SystemVerilog keyword.
module mash (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic        dither_en,
    input  logic [4:0]  n_int,
    input  logic [19:0] n_frac,
    output logic [4:0]  p,
    output logic [4:0]  p_next
);

    localparam logic [22:0] LFSR_SEED = 23'h2C91B5;

    logic [22:0] lfsr;
    logic        dither_last;
    logic [19:0] acc1, acc2, acc3;
    logic        carry1, carry1_d1, carry1_d2;
    logic        carry2, carry2_d1, carry2_d2;
    logic        carry3, carry3_d1, carry3_d2;

    // zero-mean lsb dither
    // The dither is dropped at a zero fraction, so the input never goes
    // negative and the first carry stays 0 or 1. Telescoping keeps the mean.
    wire        dither_now = dither_en & lfsr[22] & (n_frac != 20'd0);
    wire [20:0] input_word = (n_frac == 20'd0) ? 21'd0
                           : {1'b0, n_frac} + dither_now - dither_last;

    wire [20:0] sum1 = {1'b0, acc1} + input_word;
    wire [20:0] sum2 = {1'b0, acc2} + {1'b0, acc1};
    wire [20:0] sum3 = {1'b0, acc3} + {1'b0, acc2};

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            lfsr        <= LFSR_SEED;
            dither_last <= 1'b0;
            acc1        <= '0;
            acc2        <= '0;
            acc3        <= '0;
            {carry1, carry1_d1, carry1_d2} <= '0;
            {carry2, carry2_d1, carry2_d2} <= '0;
            {carry3, carry3_d1, carry3_d2} <= '0;
        end else if (run) begin
            lfsr        <= {lfsr[21:0], lfsr[22] ^ lfsr[17]};
            dither_last <= dither_now;

            // pipelined accumulators
            // Each stage adds the previous cycle's residue of the one before,
            // so one adder sits between registers and the carries are
            // realigned below.
            {carry1, acc1} <= sum1;
            {carry2, acc2} <= sum2;
            {carry3, acc3} <= sum3;

            carry1_d1 <= carry1;
            carry1_d2 <= carry1_d1;
            carry2_d1 <= carry2;
            carry2_d2 <= carry2_d1;
            carry3_d1 <= carry3;
            carry3_d2 <= carry3_d1;
        end
    end

    // noise cancellation, y = c1[n-2] + (1 - z^-1) c2[n-1] + (1 - z^-1)^2 c3[n]
    wire signed [3:0] y = $signed({3'b000, carry1_d2})
                        + $signed({3'b000, carry2_d1}) - $signed({3'b000, carry2_d2})
                        + $signed({3'b000, carry3}) - $signed({2'b00, carry3_d1, 1'b0})
                        + $signed({3'b000, carry3_d2});

    assign p_next = n_int + {y[3], y};

    // output register on the falling edge
    // The modulus word changes half a reference period after the rising edge,
    // away from the divider's capture edge in lock.
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            p <= 5'd16;
        else if (run)
            p <= p_next;
    end

endmodule
