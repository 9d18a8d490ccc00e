`timescale 1ps / 1ps

// The settling run's single d_cosim image: the loop logic and the behavioural
// divider together, because ngspice can hold only one Icarus simulation. The
// divider's delay is the d_cosim output delay: a delay inside Icarus runs ahead
// of ngspice and stops the run with a time reversal when a step is rejected.
module settle_top (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic        dither_en,
    input  logic [4:0]  n_int,
    input  logic [19:0] n_frac,
    input  logic        clk,
    input  logic        mmd_rst_n,
    output logic [4:0]  p,
    output logic        fdiv
);

    loop_logic logic_core (
        .ref_clk   (ref_clk),
        .rst_n     (rst_n),
        .run       (run),
        .dither_en (dither_en),
        .n_int     (n_int),
        .n_frac    (n_frac),
        .p         (p)
    );

    divider_model divider (
        .clk   (clk),
        .rst_n (mmd_rst_n),
        .p     (p),
        .fdiv  (fdiv)
    );

endmodule
