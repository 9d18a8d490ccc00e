`timescale 1ps / 1ps

// The reference clock port is ref_clk because ref is a SystemVerilog keyword.
module driqo_logic #(
    // input cycles from the MMD's release to its first fdiv edge beyond the
    // presented word, as the mmd bench measures it at tt
    parameter int RELEASE_LATENCY = 3,
    parameter logic [15:0] ICP_DEFAULTS = 16'hA955
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic [4:0]  n_int,
    input  logic [19:0] n_frac,
    input  logic        word_load,
    input  logic        wr_en,
    input  logic [2:0]  wr_addr,
    input  logic [15:0] wr_data,
    input  logic        standby,
    input  logic        fdiv,
    input  logic        win_up,
    input  logic        win_dn,
    input  logic        vt_low,
    input  logic        vt_high,
    input  logic        bias_ok,

    output logic        lock,
    output logic        cal_done,
    output logic        cal_fail,
    output logic        lost_lock,
    output logic        reg_error,
    output logic        standby_ack,
    output logic        vco_en,
    output logic        div_en,
    output logic        buf_en,
    output logic        div_rst_n,
    output logic        pfd_en,
    output logic        cp_en,
    output logic        lf_hold,
    output logic        lf_cal,
    output logic [2:0]  bank,
    output logic [4:0]  p,
    output logic [1:0]  icp,
    output logic [1:0]  ioff
);

    logic        enable, dither_en, hold_bank, restart, control_write;
    logic [15:0] icp_table;
    logic [2:0]  manual_bank;
    logic [4:0]  word_int;
    logic [19:0] word_frac;
    logic        mash_run;
    logic [4:0]  mash_p, mash_p_next;
    logic [11:0] fdiv_count;
    logic [2:0]  cal_code;
    logic        cal_start, cal_abort, cal_busy, cal_found, cal_missed;
    logic        closed, lock_restart, change_pending, tune_outside;

    regs #(
        .ICP_DEFAULTS (ICP_DEFAULTS)
    ) registers (
        .ref_clk       (ref_clk),
        .rst_n         (rst_n),
        .wr_en         (wr_en),
        .wr_addr       (wr_addr),
        .wr_data       (wr_data),
        .enable        (enable),
        .dither_en     (dither_en),
        .hold_bank     (hold_bank),
        .restart       (restart),
        .control_write (control_write),
        .ioff          (ioff),
        .icp_table     (icp_table),
        .manual_bank   (manual_bank),
        .reg_error     (reg_error)
    );

    mash modulator (
        .ref_clk   (ref_clk),
        .rst_n     (rst_n),
        .run       (mash_run),
        .dither_en (dither_en),
        .n_int     (word_int),
        .n_frac    (word_frac),
        .p         (mash_p),
        .p_next    (mash_p_next)
    );

    fdiv_counter divider_count (
        .fdiv    (fdiv),
        .ref_clk (ref_clk),
        .rst_n   (rst_n),
        .count   (fdiv_count)
    );

    cal bank_search (
        .ref_clk    (ref_clk),
        .rst_n      (rst_n),
        .start      (cal_start),
        .abort      (cal_abort),
        .n_int      (word_int),
        .n_frac     (word_frac),
        .fdiv_count (fdiv_count),
        .code       (cal_code),
        .busy       (cal_busy),
        .done       (cal_found),
        .fail       (cal_missed)
    );

    seq #(
        .RELEASE_LATENCY (RELEASE_LATENCY)
    ) sequencer (
        .ref_clk        (ref_clk),
        .rst_n          (rst_n),
        .enable         (enable),
        .hold_bank      (hold_bank),
        .restart        (restart),
        .manual_bank    (manual_bank),
        .ioff           (ioff),
        .bias_ok        (bias_ok),
        .standby        (standby),
        .vt_low         (vt_low),
        .vt_high        (vt_high),
        .word_load      (word_load),
        .n_int          (n_int),
        .n_frac         (n_frac),
        .mash_p         (mash_p),
        .mash_p_next    (mash_p_next),
        .cal_code       (cal_code),
        .cal_busy       (cal_busy),
        .cal_found      (cal_found),
        .cal_missed     (cal_missed),
        .word_int       (word_int),
        .word_frac      (word_frac),
        .mash_run       (mash_run),
        .p              (p),
        .bank           (bank),
        .cal_start      (cal_start),
        .cal_abort      (cal_abort),
        .cal_done       (cal_done),
        .cal_fail       (cal_fail),
        .closed         (closed),
        .lock_restart   (lock_restart),
        .change_pending (change_pending),
        .tune_outside   (tune_outside),
        .vco_en         (vco_en),
        .div_en         (div_en),
        .buf_en         (buf_en),
        .div_rst_n      (div_rst_n),
        .pfd_en         (pfd_en),
        .cp_en          (cp_en),
        .lf_hold        (lf_hold),
        .lf_cal         (lf_cal),
        .standby_ack    (standby_ack)
    );

    lockdet lock_detector (
        .ref_clk        (ref_clk),
        .rst_n          (rst_n),
        .win_up         (win_up),
        .win_dn         (win_dn),
        .closed         (closed),
        .tune_outside   (tune_outside),
        .restart        (lock_restart),
        .change_pending (change_pending),
        .clear_lost     (control_write),
        .fdiv_count     (fdiv_count),
        .lock           (lock),
        .lost_lock      (lost_lock)
    );

    assign icp = icp_table[2*bank +: 2];

endmodule
