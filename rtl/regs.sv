`timescale 1ps / 1ps

module regs #(
    // Icp code for each band (band 0 in the low bits), 200 uA times 290 MHz/V
    // over the band's middle-span gain from the qvco bench at tt (367 MHz/V in
    // band 0 to 307 MHz/V in band 7), rounded to the nearer code: code 1
    // (150 uA) in bands 0 to 4 and code 2 (200 uA) in bands 5 to 7
    parameter logic [15:0] ICP_DEFAULTS = 16'hA955
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        wr_en,
    input  logic [2:0]  wr_addr,
    input  logic [15:0] wr_data,
    output logic        enable,
    output logic        dither_en,
    output logic        hold_bank,
    output logic        restart,
    output logic        control_write,
    output logic [1:0]  ioff,
    output logic [15:0] icp_table,
    output logic [2:0]  manual_bank,
    output logic        reg_error
);

    // reset values
    // One bit per Ioff code. Codes below 3/16 of Icp leave the pump two-sided
    // on some fractional channel, so they are refused as reserved values.
    localparam logic [3:0]  IOFF_ACCEPTED = 4'b1000;
    localparam logic [1:0]  IOFF_RESET = 2'd3;

    localparam logic        ENABLE_RESET = 1'b1;
    localparam logic        DITHER_RESET = 1'b1;
    localparam logic        HOLD_RESET = 1'b0;
    localparam logic [2:0]  MANUAL_BANK_RESET = 3'd4;

    // register map
    localparam logic [2:0]  ADDR_CONTROL = 3'd0;
    localparam logic [2:0]  ADDR_IOFF = 3'd1;
    localparam logic [2:0]  ADDR_ICP = 3'd2;
    localparam logic [2:0]  ADDR_BANK = 3'd3;

    wire valid = (wr_addr == ADDR_CONTROL) ? (wr_data[15:4] == '0)
               : (wr_addr == ADDR_IOFF)    ? (wr_data[15:2] == '0) && IOFF_ACCEPTED[wr_data[1:0]]
               : (wr_addr == ADDR_ICP)     ? 1'b1
               : (wr_addr == ADDR_BANK)    ? (wr_data[15:3] == '0)
               : 1'b0;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            enable        <= ENABLE_RESET;
            dither_en     <= DITHER_RESET;
            hold_bank     <= HOLD_RESET;
            restart       <= 1'b0;
            control_write <= 1'b0;
            ioff          <= IOFF_RESET;
            icp_table     <= ICP_DEFAULTS;
            manual_bank   <= MANUAL_BANK_RESET;
            reg_error     <= 1'b0;
        end else begin
            restart       <= 1'b0;
            control_write <= 1'b0;

            if (wr_en && !valid) begin
                reg_error <= 1'b1;
            end else if (wr_en) begin
                case (wr_addr)
                    ADDR_CONTROL: begin
                        enable        <= wr_data[0];
                        dither_en     <= wr_data[1];
                        hold_bank     <= wr_data[2];
                        restart       <= wr_data[3];
                        control_write <= 1'b1;
                        reg_error     <= 1'b0;
                    end
                    ADDR_IOFF: ioff <= wr_data[1:0];
                    ADDR_ICP:  icp_table <= wr_data;
                    ADDR_BANK: manual_bank <= wr_data[2:0];
                    default: ;
                endcase
            end
        end
    end

endmodule
