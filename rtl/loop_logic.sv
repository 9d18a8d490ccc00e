`timescale 1ps / 1ps

// Top of the logic that runs inside ngspice through d_cosim. Icarus hands the
// ports to d_cosim in declaration order, inputs first, and every vector most
// significant bit first, so the deck lists its nodes in that order.
module loop_logic (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic        dither_en,
    input  logic [4:0]  n_int,
    input  logic [19:0] n_frac,
    output logic [4:0]  p
);

    mash modulator (
        .ref_clk   (ref_clk),
        .rst_n     (rst_n),
        .run       (run),
        .dither_en (dither_en),
        .n_int     (n_int),
        .n_frac    (n_frac),
        .p         (p),
        .p_next    ()
    );

endmodule
