`timescale 1ps / 1ps

// The settling run's single d_cosim image: the loop logic and the phase-domain
// divider together, because ngspice can hold only one Icarus simulation.
module settle_top (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic        dither_en,
    input  logic [4:0]  n_int,
    input  logic [19:0] n_frac,
    input  logic        fdiv_seen,
    input  logic        rise_seen,
    input  logic        mmd_rst_n,
    input  logic [13:0] start,
    output logic [4:0]  p,
    output logic [13:0] rise_target,
    output logic [13:0] fall_target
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
        .fdiv_seen   (fdiv_seen),
        .rise_seen   (rise_seen),
        .rst_n       (mmd_rst_n),
        .start       (start),
        .p           (p),
        .rise_target (rise_target),
        .fall_target (fall_target)
    );

endmodule
