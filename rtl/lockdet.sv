`timescale 1ps / 1ps

module lockdet #(
    parameter int LOCK_CYCLES = 128,
    parameter int OUT_OF_WINDOW_CYCLES = 4,
    parameter int GROSS_CYCLES = 256,
    parameter int GROSS_TOLERANCE = 4
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        win_up,
    input  logic        win_dn,
    input  logic        closed,
    input  logic        tune_outside,
    input  logic        restart,
    input  logic        change_pending,
    input  logic        clear_lost,
    input  logic [11:0] fdiv_count,
    output logic        lock,
    output logic        lost_lock
);

    logic [1:0]  up_sync, dn_sync;
    logic [7:0]  clear_run;
    logic [2:0]  out_run;
    logic [11:0] ref_count;
    logic [11:0] slip_reference;
    logic [7:0]  gross_timer;
    logic [11:0] gross_start;

    wire outside = up_sync[1] | dn_sync[1];

    // slip of ref minus fdiv since lock, one count either way is the synchroniser
    wire [11:0] slip = ref_count - fdiv_count - slip_reference;
    wire        slipped = !(slip == 12'd0 || slip == 12'd1 || slip == 12'hFFF);

    wire [11:0] gross_count = fdiv_count - gross_start;
    wire        gross_end = (gross_timer == GROSS_CYCLES - 1);
    wire        gross_loss = gross_end
                           && (gross_count > GROSS_CYCLES + GROSS_TOLERANCE
                               || gross_count < GROSS_CYCLES - GROSS_TOLERANCE);

    wire        loss = lock && (slipped || gross_loss || out_run == OUT_OF_WINDOW_CYCLES - 1 && outside);

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            up_sync <= '0;
            dn_sync <= '0;
        end else begin
            up_sync <= {up_sync[0], win_up};
            dn_sync <= {dn_sync[0], win_dn};
        end
    end

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            clear_run      <= '0;
            out_run        <= '0;
            ref_count      <= '0;
            slip_reference <= '0;
            gross_timer    <= '0;
            gross_start    <= '0;
            lock           <= 1'b0;
            lost_lock      <= 1'b0;
        end else begin
            ref_count <= ref_count + 1'b1;

            // clear cycles in a row, counted in closed loop only
            // A vtune comparator also holds lock off, so a loop held past the
            // window while seq waits to step the band is never reported locked.
            if (!closed || restart || outside || tune_outside)
                clear_run <= '0;
            else if (clear_run != LOCK_CYCLES)
                clear_run <= clear_run + 1'b1;

            if (!lock || !outside)
                out_run <= '0;
            else if (out_run != OUT_OF_WINDOW_CYCLES - 1)
                out_run <= out_run + 1'b1;

            // gross count window
            if (!lock || gross_end) begin
                gross_timer <= '0;
                gross_start <= fdiv_count;
            end else begin
                gross_timer <= gross_timer + 1'b1;
            end

            if (!closed || restart || loss) begin
                lock <= 1'b0;
            end else if (!lock && clear_run == LOCK_CYCLES) begin
                lock           <= 1'b1;
                slip_reference <= ref_count - fdiv_count;
            end

            if (clear_lost)
                lost_lock <= 1'b0;
            else if (loss && !change_pending && !restart)
                lost_lock <= 1'b1;
        end
    end

endmodule
