`timescale 1ps / 1ps

module fdiv_counter #(
    parameter int WIDTH = 12
) (
    input  logic             fdiv,
    input  logic             ref_clk,
    input  logic             rst_n,
    output logic [WIDTH-1:0] count
);

    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] gray;
    logic [WIDTH-1:0] gray_meta, gray_sync;

    // fdiv domain
    wire [WIDTH-1:0] binary_next = binary + 1'b1;

    always_ff @(posedge fdiv or negedge rst_n) begin
        if (!rst_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary_next;
            gray   <= binary_next ^ (binary_next >> 1);
        end
    end

    // ref domain
    // The count is registered after the Gray decode, because the decode and the
    // lock detector's slip arithmetic take more than a reference period at the
    // slow corner. Every reader takes differences, so the extra cycle cancels.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
            count     <= '0;
        end else begin
            gray_meta <= gray;
            gray_sync <= gray_meta;
            count     <= gray_to_binary(gray_sync);
        end
    end

    function automatic logic [WIDTH-1:0] gray_to_binary(input logic [WIDTH-1:0] code);
        logic [WIDTH-1:0] value;
        value[WIDTH-1] = code[WIDTH-1];
        for (int i = WIDTH - 2; i >= 0; i--)
            value[i] = value[i+1] ^ code[i];
        return value;
    endfunction

endmodule
