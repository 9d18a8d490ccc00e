`timescale 1ps / 1ps

module seq #(
    parameter int VCO_SETTLE_CYCLES = 16,
    parameter int WAKE_CYCLES = 16,
    parameter int STEP_CYCLES = 64,
    parameter int CENTRE_CYCLES = 256,
    parameter int LOOP_SETTLE_CYCLES = 256,
    parameter int RELEASE_LATENCY = 3
) (
    input  logic        ref_clk,
    input  logic        rst_n,

    input  logic        enable,
    input  logic        hold_bank,
    input  logic        restart,
    input  logic [2:0]  manual_bank,
    input  logic [1:0]  ioff,

    input  logic        bias_ok,
    input  logic        standby,
    input  logic        vt_low,
    input  logic        vt_high,

    input  logic        word_load,
    input  logic [4:0]  n_int,
    input  logic [19:0] n_frac,

    input  logic [4:0]  mash_p,
    input  logic [4:0]  mash_p_next,
    input  logic [2:0]  cal_code,
    input  logic        cal_busy,
    input  logic        cal_found,
    input  logic        cal_missed,

    output logic [4:0]  word_int,
    output logic [19:0] word_frac,
    output logic        mash_run,
    output logic [4:0]  p,
    output logic [2:0]  bank,
    output logic        cal_start,
    output logic        cal_abort,
    output logic        cal_done,
    output logic        cal_fail,
    output logic        closed,
    output logic        lock_restart,
    output logic        change_pending,
    output logic        tune_outside,

    output logic        vco_en,
    output logic        div_en,
    output logic        buf_en,
    output logic        div_rst_n,
    output logic        pfd_en,
    output logic        cp_en,
    output logic        lf_hold,
    output logic        lf_cal,
    output logic        standby_ack
);

    typedef enum logic [3:0] {
        IDLE, START, SEARCH, CENTRE, CLOSED, FAIL, STANDBY_HOLD, STANDBY, WAKE
    } state_t;

    typedef enum logic [1:0] {NO_STEP, STEP_UP, STEP_DOWN} step_t;

    state_t      state, next_state, resume;
    step_t       last_step;
    logic [8:0]  timer;
    logic [5:0]  low_run, high_run;
    logic [8:0]  settle;
    logic        pending_search;
    logic        loop_on, loop_on_fall;
    logic        override_sel;
    logic [4:0]  override_next, override_word;

    // synchronisers
    logic [1:0]  bias_sync, standby_sync, low_sync, high_sync;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            bias_sync    <= '0;
            standby_sync <= '0;
            low_sync     <= '0;
            high_sync    <= '0;
        end else begin
            bias_sync    <= {bias_sync[0], bias_ok};
            standby_sync <= {standby_sync[0], standby};
            low_sync     <= {low_sync[0], vt_low};
            high_sync    <= {high_sync[0], vt_high};
        end
    end

    wire bias_ready = bias_sync[1];
    wire standby_request = standby_sync[1];
    wire low = low_sync[1];
    wire high = high_sync[1];

    // band step toward the centre of the window
    // The comparators are counted only after the loop has been closed for
    // LOOP_SETTLE_CYCLES, because a relock from vmid overshoots by about a quarter
    // of its vtune step and would otherwise step a band that holds the channel.
    wire settled = (settle == LOOP_SETTLE_CYCLES - 1);
    wire counting = (state == CLOSED) && settled;
    wire step_low = counting && low && (low_run == STEP_CYCLES - 1);
    wire step_high = counting && high && (high_run == STEP_CYCLES - 1);
    wire step_due = step_low || step_high;
    wire step_fails = (step_low && (bank == 3'd7 || last_step == STEP_DOWN))
                   || (step_high && (bank == 3'd0 || last_step == STEP_UP));

    wire search_on_word = word_load && !hold_bank;
    wire begin_search = restart || search_on_word;
    wire [3:0] search_state = hold_bank ? CENTRE : SEARCH;

    // search, or the manual bank with hold bank set
    wire searching = enable && (
                     (state == START && timer == VCO_SETTLE_CYCLES - 1)
                  || ((state == SEARCH || state == CENTRE || state == CLOSED || state == FAIL) && !standby_request && begin_search)
                  || (state == WAKE && timer == WAKE_CYCLES - 1 && (pending_search || resume == SEARCH)));
    wire stepping = enable && state == CLOSED && !standby_request && !begin_search && step_due && !step_fails;

    // wake arithmetic
    // phase is the running sum of the modulus less N in input cycles, which is
    // what the fdiv edge lags by in lock beyond the Ioff offset. The fraction is
    // delayed through the modulator's three-edge pipeline, so a word change adds
    // no step to it.
    logic signed [25:0] phase;
    logic [19:0]        frac_line0, frac_line1, frac_line2;
    logic [22:0]        offset_sixteenths;
    logic signed [27:0] locked_sample;

    wire [24:0]        ratio = {word_int, word_frac};
    wire [26:0]        offset = ratio * ioff;
    wire signed [27:0] locked = $signed({3'b000, ratio}) + $signed({4'b0000, offset_sixteenths})
                              + $signed({{2{phase[25]}}, phase});
    wire signed [7:0]  first_length = $signed(locked_sample[27:20]) - 8'(RELEASE_LATENCY);
    wire [4:0]         first_word = (first_length < 8) ? 5'd8
                                  : (first_length > 31) ? 5'd31 : first_length[4:0];
    // mash_p_next is the word that the modulator's falling-edge register takes
    // in every cycle in which phase sums, so phase is timed over a whole period.
    wire signed [5:0]  modulus_step = $signed({1'b0, mash_p_next}) - $signed({1'b0, word_int});

    // The offset and the sum are registered in turn, because the product, the
    // sum and the first word's limits take more than a reference period at the
    // slow corner. phase stops when the loop opens, locked_sample is final at
    // the next edge, and p takes the word again in every WAKE cycle.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            offset_sixteenths <= '0;
            locked_sample     <= '0;
        end else begin
            offset_sixteenths <= offset[26:4];
            locked_sample     <= locked;
        end
    end

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            phase      <= '0;
            frac_line0 <= '0;
            frac_line1 <= '0;
            frac_line2 <= '0;
        end else if (mash_run) begin
            phase      <= phase + $signed({modulus_step, 20'd0}) - $signed({6'd0, frac_line2});
            frac_line0 <= word_frac;
            frac_line1 <= frac_line0;
            frac_line2 <= frac_line1;
        end
    end

    // next state
    always_comb begin
        next_state = state;
        case (state)
            IDLE:
                if (enable && bias_ready) next_state = START;

            START:
                if (timer == VCO_SETTLE_CYCLES - 1) next_state = state_t'(search_state);

            SEARCH:
                if (standby_request) next_state = STANDBY_HOLD;
                else if (begin_search) next_state = state_t'(search_state);
                else if (cal_missed) next_state = FAIL;
                else if (cal_found) next_state = CLOSED;

            CENTRE:
                if (standby_request) next_state = STANDBY_HOLD;
                else if (begin_search) next_state = state_t'(search_state);
                else if (timer == CENTRE_CYCLES - 1) next_state = CLOSED;

            CLOSED:
                if (standby_request) next_state = STANDBY_HOLD;
                else if (begin_search) next_state = state_t'(search_state);
                else if (step_fails) next_state = FAIL;
                else if (step_due) next_state = CENTRE;

            FAIL:
                if (standby_request) next_state = STANDBY_HOLD;
                else if (begin_search) next_state = state_t'(search_state);

            STANDBY_HOLD:
                next_state = STANDBY;

            STANDBY:
                if (!standby_request) next_state = WAKE;

            WAKE:
                if (timer == WAKE_CYCLES - 1) begin
                    if (pending_search || resume == SEARCH) next_state = state_t'(search_state);
                    else next_state = resume;
                end

            default:
                next_state = IDLE;
        endcase

        if (!enable) next_state = IDLE;
    end

    // state, counters and bank
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= IDLE;
            resume         <= CLOSED;
            timer          <= '0;
            low_run        <= '0;
            high_run       <= '0;
            settle         <= '0;
            last_step      <= NO_STEP;
            pending_search <= 1'b0;
            bank           <= 3'd4;
            word_int       <= 5'd16;
            word_frac      <= '0;
            cal_start      <= 1'b0;
            cal_abort      <= 1'b0;
            cal_done       <= 1'b0;
            cal_fail       <= 1'b0;
            lock_restart   <= 1'b0;
        end else begin
            state        <= next_state;
            timer        <= (next_state == state && !searching) ? timer + 1'b1 : '0;
            cal_start    <= 1'b0;
            cal_abort    <= 1'b0;
            lock_restart <= (next_state != state) || word_load || restart;

            if (word_load) begin
                word_int  <= n_int;
                word_frac <= n_frac;
            end

            if (state != CLOSED || next_state != CLOSED || word_load) settle <= '0;
            else if (!settled) settle <= settle + 1'b1;

            if (counting && low) low_run <= (low_run == STEP_CYCLES - 1) ? low_run : low_run + 1'b1;
            else low_run <= '0;
            if (counting && high) high_run <= (high_run == STEP_CYCLES - 1) ? high_run : high_run + 1'b1;
            else high_run <= '0;

            if (state == SEARCH && cal_busy) bank <= cal_code;

            // entry actions
            if (searching && !hold_bank) begin
                cal_start <= 1'b1;
                cal_done  <= 1'b0;
                cal_fail  <= 1'b0;
                last_step <= NO_STEP;
            end else if (searching) begin
                bank      <= manual_bank;
                cal_done  <= 1'b1;
                cal_fail  <= 1'b0;
                last_step <= NO_STEP;
            end

            if (stepping) begin
                if (step_low) begin
                    bank      <= bank + 1'b1;
                    last_step <= STEP_UP;
                end else begin
                    bank      <= bank - 1'b1;
                    last_step <= STEP_DOWN;
                end
            end

            if (state == SEARCH && cal_found && next_state == CLOSED) begin
                bank     <= cal_code;
                cal_done <= 1'b1;
            end

            if (next_state == FAIL && state != FAIL) begin
                cal_done <= 1'b0;
                cal_fail <= 1'b1;
            end

            if (next_state == STANDBY_HOLD && state != STANDBY_HOLD) begin
                resume         <= state;
                pending_search <= 1'b0;
            end

            if (next_state == IDLE)
                cal_done <= 1'b0;

            if (state == SEARCH && !((next_state == SEARCH || next_state == CLOSED || next_state == FAIL)))
                cal_abort <= 1'b1;

            if (state == STANDBY && begin_search)
                pending_search <= 1'b1;
        end
    end

    // analog controls, registered from the next state
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            vco_en        <= 1'b0;
            div_en        <= 1'b0;
            buf_en        <= 1'b0;
            div_rst_n     <= 1'b0;
            loop_on       <= 1'b0;
            lf_hold       <= 1'b0;
            lf_cal        <= 1'b1;
            mash_run      <= 1'b0;
            closed        <= 1'b0;
            standby_ack   <= 1'b0;
            override_next <= 5'd16;
        end else begin
            vco_en      <= !(next_state == IDLE || next_state == STANDBY);
            div_en      <= !(next_state == IDLE || next_state == STANDBY);
            buf_en      <= !(next_state == IDLE || next_state == STANDBY);
            div_rst_n   <= (next_state == SEARCH || next_state == CENTRE || next_state == CLOSED || next_state == FAIL || next_state == STANDBY_HOLD);
            loop_on     <= next_state == CLOSED;
            lf_hold     <= (next_state == STANDBY_HOLD || next_state == STANDBY || next_state == WAKE);
            lf_cal      <= (next_state == IDLE || next_state == START || next_state == SEARCH || next_state == CENTRE || next_state == FAIL);
            mash_run    <= next_state == CLOSED;
            closed      <= next_state == CLOSED;
            standby_ack <= (next_state == STANDBY || next_state == WAKE);

            // first division at wake, on p while the divider is held
            override_next <= (next_state == WAKE && resume == CLOSED && !pending_search) ? first_word : 5'd16;
        end
    end

    // falling-edge controls
    // The PFD and pump turn on at the falling edge after the loop closes, so the
    // first up pulse cannot start before the first fdiv edge. They turn off at
    // the rising edge.
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            loop_on_fall  <= 1'b0;
            override_sel  <= 1'b1;
            override_word <= 5'd16;
        end else begin
            loop_on_fall  <= loop_on;
            override_sel  <= !mash_run;
            override_word <= override_next;
        end
    end

    assign pfd_en = loop_on && loop_on_fall;
    assign cp_en = loop_on && loop_on_fall;
    assign p = override_sel ? override_word : mash_p;

    assign tune_outside = low | high;
    assign change_pending = word_load || restart || standby_request || step_due || !enable;

endmodule
