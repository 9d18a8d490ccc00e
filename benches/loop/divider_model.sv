`timescale 1ps / 1ps

// Phase-domain stand-in for the divide-by-2 and the multi-modulus divider, for
// the loop bench's settling run only. The deck integrates the oscillator's
// half-rate phase on a node and compares it with two targets, which this
// module holds as whole half-rate cycles: fdiv rises where the phase passes
// rise_target and falls where it passes fall_target. The deck reports the
// comparisons back as fdiv_seen and rise_seen.
//
// The deck sums the target bits as analog voltages, and every bit of a target
// ramps at the same time and rate, so a target moves monotonically. Each target
// moves only while the other comparison holds fdiv low: rise_target after fdiv
// has fallen, and fall_target from the point where the rise comparison has
// cleared until the next rise.
//
// The modulus of a division is the word on p at its rising edge, as the
// capture register takes it. The first rising edge after reset is at start.
module divider_model (
    input  logic        fdiv_seen,
    input  logic        rise_seen,
    input  logic        rst_n,
    input  logic [13:0] start,
    input  logic [4:0]  p,
    output logic [13:0] rise_target,
    output logic [13:0] fall_target
);

    logic [4:0]  modulus;
    logic [13:0] counted;
    logic        started = 1'b0;
    logic        tracking = 1'b1;

    // held in reset, the rise target is start, whatever the order of the first inputs
    assign rise_target = started ? counted : start;

    always_ff @(posedge fdiv_seen)
        modulus <= p;

    always_ff @(negedge fdiv_seen or negedge rst_n) begin
        if (!rst_n) begin
            started <= 1'b0;
        end else begin
            counted <= rise_target + 14'(modulus);
            started <= 1'b1;
        end
    end

    // fall_target follows p from the clearing of the rise comparison to the next rising edge
    always_ff @(posedge fdiv_seen or negedge rise_seen or negedge rst_n) begin
        if (!rst_n)
            tracking <= 1'b1;
        else
            tracking <= !fdiv_seen;
    end

    always_latch begin
        if (tracking)
            fall_target = rise_target + 14'(p >> 1);
    end

endmodule
