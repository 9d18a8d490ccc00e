`timescale 1ps / 1ps

// Behavioural stand-in for the divide-by-2 and the multi-modulus divider, for
// the loop bench's settling run only. It counts the oscillator's half-rate
// clock and takes the modulus word at each output edge for the next division.
// While held in reset it takes the word on p, like the capture register, so
// the first division after release is the word presented at release.
module divider_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [4:0] p,
    output logic       fdiv
);

    logic [4:0] modulus;
    logic [4:0] count;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            modulus <= p;
            count   <= 5'd0;
            fdiv    <= 1'b0;
        end else if (count == modulus - 5'd1) begin
            modulus <= p;
            count   <= 5'd0;
            fdiv    <= 1'b1;
        end else begin
            count <= count + 5'd1;
            if (count == (modulus >> 1) - 5'd1)
                fdiv <= 1'b0;
        end
    end

endmodule
