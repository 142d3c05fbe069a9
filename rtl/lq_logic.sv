// lq_logic: the Lerka-Quad DLL's logic (top).
//
// Clock domains: ck_div (450 to 550 MHz, from the transistor divide-by-8) runs the sequencer,
// decoder, tracker and lock; hclk (20 to 200 MHz) runs the register block only. No clock but
// ck_div ever moves a code.
//
// Resets: rst_n asserts asynchronously in both domains and is released synchronously through a
// two-flop reset synchroniser per domain. Every flop is reset.
//
// Crossings, all through two-flop synchronisers:
//  - go (hclk -> ck_div): lq_regs toggles go_t on each go write; the toggle is synchronised and
//    its edge is a one-cycle pulse in the ck_div domain.
//  - configuration and override codes (hclk -> ck_div): quasi-static values, each bit
//    synchronised on its own. They are meant to be written while the loop does not use them (a
//    count decoded while K0, GAIN, K, FMID, NMIN or NMAX change can use a mix of old and new
//    bits). One write of register 1 with bit 15 set loads the override codes and toggles go
//    together. The go toggle passes one flop more than the codes (three, then the edge
//    detector), so a code bit that resolved late in its first flop has reached the second
//    before the pulse uses it. The load lands at the third ck_div rise after the first one
//    that sees the write.
//  - status (ck_div -> hclk): quasi-static, each bit synchronised on its own.
//  - ref_lost (asynchronous, from the transistor missing-edge detector): drops the lock output
//    at once (combinational gating) and asynchronously sets a three-flop ck_div flag, released
//    synchronously. While the flag's last flop is high, decisions are blanked and lock is
//    cleared: the decisions read at the first 3 ck_div rises after ref_lost falls take no step,
//    then lock is re-qualified by 2 settled alternations.
//
// Status words (register 7; the page is bit 1 of register 0):
//   page 0: {lock, cal_fail, mcode, state[2:0], 1'b0, C[2:0], f[5:0]}
//           (mcode: the bus holds the measurement code; state: see lq_seq)
//   page 1: {valid, C_dec[2:0], f_dec[5:0], n[5:0]} of the last count
//
// GAIN, K0, K, FMID, NMIN and NMAX are the reset values of registers 3, 2, 4, 5 and 6;
// CFIT_MIN and CFIT_MAX are parameters only. TAP_INV undoes the taps' polarity; a TDC that
// samples on a ck RISING edge (taps low, high to T, low) is turned into the falling-edge view the
// decoder expects (high, low to T, high) by inverting every tap as well.
`timescale 1ps / 1ps
module lq_logic #(
    parameter logic [7:0]  GAIN     = 8'd21,   // coarse steps per tap, Q.6 (21: tap pitch 20.6 ps over 4 x 16.0 ps, tt)
    parameter logic [11:0] K0       = 12'd154,  // offset, Q.6 coarse steps (154 = 2.4: 32.3 ps shortest delay, see docs)
    parameter logic [6:0]  K        = 7'd44,   // fine steps per coarse step (16.0 / 0.36 ps at tt)
    parameter logic [5:0]  FMID     = 6'd32,   // fine preset at mid-step
    parameter logic [5:0]  NMIN     = 6'd4,    // lowest valid count
    parameter logic [5:0]  NMAX     = 6'd31,   // highest valid count
    parameter logic [2:0]  CFIT_MIN = 3'd0,    // coarse codes fitted for 3.6 to 4.4 GHz
    parameter logic [2:0]  CFIT_MAX = 3'd5,
    parameter logic [31:0] TAP_INV  = 32'h0    // tap polarity, XORed onto tdc_q
) (
    input  logic        ck_div,
    input  logic        hclk,
    input  logic        rst_n,
    input  logic        bb_q,
    input  logic [31:0] tdc_q,
    input  logic        ref_lost,
    input  logic [2:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [7:0]  c,
    output logic [5:0]  f,
    output logic        tdc_en,
    output logic        oe,
    output logic        lock,
    output logic        cal_fail,
    output logic [15:0] rdata
);
    // ---------------- reset synchronisers ----------------
    logic rck_m, rst_ck_n;   // ck_div domain
    logic rh_m, rst_h_n;     // hclk domain

    always_ff @(posedge ck_div or negedge rst_n)
        if (!rst_n) {rst_ck_n, rck_m} <= 2'b00;
        else        {rst_ck_n, rck_m} <= {rck_m, 1'b1};

    always_ff @(posedge hclk or negedge rst_n)
        if (!rst_n) {rst_h_n, rh_m} <= 2'b00;
        else        {rst_h_n, rh_m} <= {rh_m, 1'b1};

    // ---------------- register block (hclk) ----------------
    logic        go_t;
    logic [2:0]  h_ov_c;
    logic [5:0]  h_ov_f;
    logic [11:0] h_k0;
    logic [7:0]  h_gain;
    logic [6:0]  h_k;
    logic [5:0]  h_fmid, h_nmin, h_nmax;
    logic [31:0] st_ck, st_m, st_h;   // status: ck_div word, sync stage 1, sync stage 2

    lq_regs #(
        .K0_RST(K0), .GAIN_RST(GAIN), .K_RST(K), .FMID_RST(FMID), .NMIN_RST(NMIN), .NMAX_RST(NMAX)
    ) u_regs (
        .hclk(hclk), .rst_n(rst_h_n), .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
        .st0(st_h[15:0]), .st1(st_h[31:16]), .go_t(go_t), .ov_c(h_ov_c), .ov_f(h_ov_f),
        .k0(h_k0), .gain(h_gain), .k(h_k), .fmid(h_fmid), .nmin(h_nmin), .nmax(h_nmax)
    );

    always_ff @(posedge hclk or negedge rst_h_n)
        if (!rst_h_n) {st_h, st_m} <= 64'd0;
        else          {st_h, st_m} <= {st_m, st_ck};

    // ---------------- hclk -> ck_div ----------------
    localparam int CFGW = 3 + 6 + 12 + 8 + 7 + 6 + 6 + 6;   // 54
    localparam logic [CFGW-1:0] CFG_RST = {3'd0, 6'd0, K0, GAIN, K, FMID, NMIN, NMAX};
    logic [CFGW-1:0] cfg_h, cfg_m, cfg_s;
    logic [2:0]  ov_c;
    logic [5:0]  ov_f;
    logic [11:0] k0;
    logic [7:0]  gain;
    logic [6:0]  k;
    logic [5:0]  fmid, nmin, nmax;
    logic        go_m, go_d, go_s, go_p, go;

    assign cfg_h = {h_ov_c, h_ov_f, h_k0, h_gain, h_k, h_fmid, h_nmin, h_nmax};
    assign {ov_c, ov_f, k0, gain, k, fmid, nmin, nmax} = cfg_s;

    always_ff @(posedge ck_div or negedge rst_ck_n)
        if (!rst_ck_n) begin
            {cfg_s, cfg_m}     <= {CFG_RST, CFG_RST};
            {go_p, go_s, go_d, go_m} <= 4'b0000;
        end else begin
            {cfg_s, cfg_m}     <= {cfg_m, cfg_h};
            {go_p, go_s, go_d, go_m} <= {go_s, go_d, go_m, go_t};
        end

    assign go = go_s ^ go_p;

    // ---------------- lost reference flag ----------------
    logic rl_set, rl_1, rl_2, blank;

    assign rl_set = ref_lost || !rst_ck_n;

    always_ff @(posedge ck_div or posedge rl_set)
        if (rl_set) {blank, rl_2, rl_1} <= 3'b111;
        else        {blank, rl_2, rl_1} <= {rl_2, rl_1, 1'b0};

    // ---------------- ck_div core ----------------
    logic       cap, set_meas, load, step, up, in_track, dec_used;
    logic [2:0] load_c, c_code, centre, state, dec_c;
    logic [5:0] load_f, dec_f, n;
    logic [3:0] size;
    logic       fresh, mcode, at_hi, at_lo, dec_valid, found;
    logic       lock_r, lock_d, lost;

    lq_tdc_decode #(.TAP_INV(TAP_INV)) u_dec (
        .clk(ck_div), .rst_n(rst_ck_n), .cap(cap), .tdc_q(tdc_q),
        .k0(k0), .gain(gain), .k(k), .fmid(fmid), .nmin(nmin), .nmax(nmax),
        .n(n), .found(found), .valid(dec_valid), .c_dec(dec_c), .f_dec(dec_f)
    );

    lq_seq #(.CFIT_MIN(CFIT_MIN), .CFIT_MAX(CFIT_MAX)) u_seq (
        .clk(ck_div), .rst_n(rst_ck_n), .go(go), .ov_c(ov_c), .ov_f(ov_f), .blank(blank),
        .bb_q(bb_q), .fresh(fresh), .dec_valid(dec_valid), .dec_c(dec_c), .dec_f(dec_f),
        .lost(lost), .lock_d(lock_d), .tdc_en(tdc_en), .oe(oe), .cal_fail(cal_fail),
        .cap(cap), .set_meas(set_meas), .load(load), .load_c(load_c), .load_f(load_f),
        .step(step), .up(up), .size(size), .in_track(in_track), .dec_used(dec_used),
        .state(state)
    );

    lq_track u_track (
        .clk(ck_div), .rst_n(rst_ck_n), .set_meas(set_meas), .load(load), .load_c(load_c),
        .load_f(load_f), .step(step), .up(up), .size(size), .k(k), .c_bus(c), .f_bus(f),
        .c_code(c_code), .centre(centre), .mcode(mcode), .fresh(fresh), .at_hi(at_hi),
        .at_lo(at_lo)
    );

    lq_lock u_lock (
        .clk(ck_div), .rst_n(rst_ck_n), .clr(!in_track || blank), .dec(in_track && dec_used),
        .up(up), .at_hi(at_hi), .at_lo(at_lo), .lock(lock_r), .lock_d(lock_d), .lost(lost)
    );

    assign lock = lock_r && !ref_lost && !blank;

    assign st_ck = {dec_valid, dec_c, dec_f, n,
                    lock, cal_fail, mcode, state, 1'b0, c_code, f};
endmodule
