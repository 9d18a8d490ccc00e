`timescale 1ps / 1ps

module cal #(
    parameter int SETTLE_CYCLES = 16,
    parameter int COUNT_CYCLES = 1024,
    // 16 counts is 80 MHz at the output, past the reach of any band from vmid
    parameter int REACH = 16
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        abort,
    input  logic [4:0]  n_int,
    input  logic [19:0] n_frac,
    input  logic [11:0] fdiv_count,
    output logic [2:0]  code,
    output logic        busy,
    output logic        done,
    output logic        fail
);

    typedef enum logic [1:0] {IDLE, SETTLE, COUNT, DECIDE} state_t;

    state_t      state;
    logic [10:0] timer;
    logic [11:0] count_start;
    logic [11:0] measured;
    logic [1:0]  bit_index;
    logic        last_compare;
    logic [2:0]  known_code;
    logic [11:0] known_count;

    // 1024 cycles at modulus 16 give 64 N counts, so one count is 5 MHz
    wire [25:0] rounded = {1'b0, n_int, n_frac} + 26'd8192;
    wire [11:0] target = rounded[25:14];

    wire        high = (measured > target);
    wire [2:0]  bit_mask = 3'b001 << bit_index;
    wire [2:0]  base = high ? code : (code & ~bit_mask);

    function automatic logic [11:0] distance(input logic [11:0] a, input logic [11:0] b);
        return (a > b) ? a - b : b - a;
    endfunction

    wire [11:0] error_measured = distance(measured, target);
    wire [11:0] error_known = distance(known_count, target);

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            timer        <= '0;
            count_start  <= '0;
            measured     <= '0;
            bit_index    <= 2'd2;
            last_compare <= 1'b0;
            known_code   <= '0;
            known_count  <= '0;
            code         <= 3'd4;
            busy         <= 1'b0;
            done         <= 1'b0;
            fail         <= 1'b0;
        end else begin
            done <= 1'b0;
            fail <= 1'b0;

            if (abort) begin
                state <= IDLE;
                busy  <= 1'b0;
            end else if (start) begin
                state        <= SETTLE;
                busy         <= 1'b1;
                code         <= 3'b100;
                bit_index    <= 2'd2;
                last_compare <= 1'b0;
                timer        <= '0;
            end else begin
                case (state)
                    IDLE: ;

                    SETTLE: begin
                        timer <= timer + 1'b1;
                        if (timer == SETTLE_CYCLES - 1) begin
                            count_start <= fdiv_count;
                            timer       <= '0;
                            state       <= COUNT;
                        end
                    end

                    COUNT: begin
                        timer <= timer + 1'b1;
                        if (timer == COUNT_CYCLES - 1) begin
                            measured <= fdiv_count - count_start;
                            timer    <= '0;
                            state    <= DECIDE;
                        end
                    end

                    DECIDE: begin
                        state <= SETTLE;

                        // successive approximation, a higher code is a lower band
                        if (!last_compare && bit_index != 0) begin
                            code      <= base | (bit_mask >> 1);
                            bit_index <= bit_index - 1'b1;
                        end else if (!last_compare) begin
                            known_code  <= high ? code : base + 1'b1;
                            known_count <= measured;
                            if (high && code == 3'd7) begin
                                state <= IDLE;
                                busy  <= 1'b0;
                                done  <= (error_measured <= REACH);
                                fail  <= (error_measured > REACH);
                            end else begin
                                code         <= high ? code + 1'b1 : base;
                                last_compare <= 1'b1;
                            end
                        end else begin
                            // last compare between the two codes either side of the target
                            state <= IDLE;
                            busy  <= 1'b0;
                            if (error_measured < error_known) begin
                                done <= (error_measured <= REACH);
                                fail <= (error_measured > REACH);
                            end else begin
                                code <= known_code;
                                done <= (error_known <= REACH);
                                fail <= (error_known > REACH);
                            end
                        end
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
