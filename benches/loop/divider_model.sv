`timescale 1ps / 1ps

// Phase-domain stand-in for the divide-by-2 and the multi-modulus divider, for
// the loop bench's settling run only. The deck compares the integrated
// half-rate phase with the two targets, in whole half-rate cycles, and reports
// the comparisons back. A target moves only while the other comparison holds
// fdiv low, because the deck sums its bits as they ramp.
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

    // start holds in reset whatever order the first inputs arrive in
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

    // fall target follows p from the clearing of the rise comparison to the next rise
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
