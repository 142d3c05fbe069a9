// lq_seq: start-up sequencer, binary search, tracking, calibration failure and override.
//
// Decision timing: the bus changes at ck_div rise k, the segments load it in the low phase of
// cycle k, the phase detector samples in cycle k+1, its decision is captured on the fall of k+1
// and read at rise k+2. A decision is used only when the bus did not change at the previous rise
// (lq_track's fresh is low), so a step is judged by a decision read two rises after it, and the
// search and the tracker step at most every second cycle.
//
// States (status code in brackets):
//   WAIT   [0] hold the bus, count wcnt down, then MEAS
//   MEAS   [1] tdc_en high for this one cycle; at the next rise the decoder captures tdc_q
//   READ   [2] 2 cycles: the decoder counts the captured word, then looks up its bracket
//              in the tap table
//   DEC    [3] valid count: load (C, f), centre the window, SEARCH at step 16, clear cal_fail
//              (unless a loss repeated); invalid count: set cal_fail, WAIT 4 cycles (bus held
//              at the measurement code), measure again
//   SEARCH [4] fine steps of 16, 8, 4, 2, 1 in the decision's direction, one per used decision
//   TRACK  [5] +-1 per used decision; lock from lq_lock; six outward decisions at a code end:
//              lost -> LOST. A step that takes a coarse hand-over starts a hand-over search
//              (hsearch): the masters' fine code moves by 16, 8, 4, 2, 1 at the new coarse code,
//              one step per used decision, cut at 0 and 63 (no further hand-over), while the
//              slave's bus holds the code it had before the hand-over. The slave takes the
//              masters' code at the rise of the size-1 step and follows them from then on. lock,
//              oe and the loss rule run on as in TRACK; a loss, an override or a blanked
//              decision (lost reference) ends the search, and the slave takes the masters' code.
//   LOST   [6] oe and lock fell at the rise that entered LOST; the code is held for 2 cycles,
//              then the bus takes the measurement code and WAIT gives the line 2 cycles to
//              settle before tdc_en. A second loss with no lock since the first (the re-measure
//              found the same unreachable target, as for an input no code serves) sets
//              cal_fail, which then holds through the retries until lock or an override.
//   HOLD   [7] override outside [CFIT_MIN, CFIT_MAX]: code held, cal_fail high, oe low, no
//              steps, until the next override or reset
// After reset: WAIT 2 cycles (the segments were preset to the measurement code by rst_n).
// Override (go, in any state): bus <- (ov_c, ov_f), window centre <- ov_c; inside
// [CFIT_MIN, CFIT_MAX] clear cal_fail and enter TRACK, else set cal_fail and HOLD.
// Blanked decisions (after a lost reference) take no step and are not counted.
// oe is registered from lq_lock's next lock value: it rises and falls at the same ck_div rise as
// the lock register, so it never rises without lock and falls at once on a loss of lock.
`timescale 1ps / 1ps
module lq_seq #(
    parameter logic [2:0] CFIT_MIN = 3'd1,  // lowest coarse code fitted for 3.6 to 4.4 GHz
    parameter logic [2:0] CFIT_MAX = 3'd6   // highest
) (
    input  logic       clk,
    input  logic       rst_n,      // synchronised to clk
    input  logic       go,         // override pulse, already in the clk domain
    input  logic [2:0] ov_c,
    input  logic [5:0] ov_f,
    input  logic       blank,      // decisions read at this rise are blanked
    input  logic       bb_q,       // decision: 1 = line too short -> slower
    input  logic       fresh,      // bus written at the last rise: decision not settled
    input  logic       dec_valid,  // decoder result of the last count
    input  logic [2:0] dec_c,
    input  logic [5:0] dec_f,
    input  logic       lost,       // from lq_lock
    input  logic       lock_d,     // from lq_lock
    input  logic       handover,   // from lq_track: this rise's step takes a hand-over
    output logic       tdc_en,
    output logic       oe,
    output logic       cal_fail,
    output logic       cap,        // decoder: capture tdc_q at this rise
    output logic       set_meas,   // track: bus <- measurement code
    output logic       load,       // track: bus <- (load_c, load_f)
    output logic [2:0] load_c,
    output logic [5:0] load_f,
    output logic       step,       // track: one step this rise
    output logic       up,
    output logic [4:0] size,
    output logic       clamp,      // track: no hand-over, steps cut at the fine ends
    output logic       hold,       // track: the slave's bus keeps its word
    output logic       hsearch,    // a hand-over search is running
    output logic       in_track,   // TRACK, and no override this rise
    output logic       dec_used,   // a settled, unblanked decision is used at this rise
    output logic [2:0] state
);
    localparam logic [2:0] WAIT = 3'd0, MEAS = 3'd1, READ = 3'd2, DEC = 3'd3,
                           SEARCH = 3'd4, TRACK = 3'd5, LOST = 3'd6, HOLD = 3'd7;

    logic [2:0] state_n;
    logic [1:0] wcnt, wcnt_n;
    logic [4:0] ssize, ssize_n;   // search step size
    logic       tdc_en_n, cal_fail_n;
    logic       hsearch_n;
    logic       lost_once, lost_once_n;   // a loss since the last lock, override or reset
    logic       fail_loss, fail_loss_n;   // the loss repeated: cal_fail held
    logic       ov_ok;

    assign ov_ok    = (ov_c >= CFIT_MIN) && (ov_c <= CFIT_MAX);
    assign dec_used = !go && !fresh && !blank && (state == SEARCH || state == TRACK);
    assign in_track = !go && (state == TRACK);
    assign up       = bb_q;
    assign step     = dec_used;
    assign size     = (state == SEARCH || hsearch) ? ssize : 5'd1;
    assign clamp    = hsearch;
    assign cap      = !go && (state == MEAS);

    always_comb begin
        set_meas   = 1'b0;
        load       = 1'b0;
        load_c     = dec_c;
        load_f     = dec_f;
        state_n    = state;
        wcnt_n     = wcnt;
        ssize_n    = ssize;
        tdc_en_n   = 1'b0;
        cal_fail_n = cal_fail;
        lost_once_n = lost_once;
        fail_loss_n = fail_loss;
        hsearch_n  = 1'b0;
        hold       = 1'b0;
        if (go) begin
            load       = 1'b1;
            load_c     = ov_c;
            load_f     = ov_f;
            cal_fail_n = !ov_ok;
            lost_once_n = 1'b0;
            fail_loss_n = 1'b0;
            state_n    = ov_ok ? TRACK : HOLD;
        end else begin
            case (state)
                WAIT:
                    if (wcnt == 2'd0) begin
                        state_n  = MEAS;
                        tdc_en_n = 1'b1;
                    end else
                        wcnt_n = wcnt - 2'd1;
                MEAS: begin
                    wcnt_n  = 2'd1;
                    state_n = READ;
                end
                READ:
                    if (wcnt == 2'd0)
                        state_n = DEC;
                    else
                        wcnt_n = wcnt - 2'd1;
                DEC:
                    if (dec_valid) begin
                        load       = 1'b1;
                        cal_fail_n = fail_loss;
                        ssize_n    = 5'd16;
                        state_n    = SEARCH;
                    end else begin
                        cal_fail_n = 1'b1;
                        wcnt_n     = 2'd3;
                        state_n    = WAIT;
                    end
                SEARCH:
                    if (dec_used) begin
                        ssize_n = ssize >> 1;
                        if (ssize == 5'd1) state_n = TRACK;
                    end
                TRACK: begin
                    if (lost) begin
                        wcnt_n      = 2'd1;
                        state_n     = LOST;
                        lost_once_n = 1'b1;
                        if (lost_once) begin
                            cal_fail_n  = 1'b1;
                            fail_loss_n = 1'b1;
                        end
                    end else if (lock_d) begin
                        lost_once_n = 1'b0;
                        fail_loss_n = 1'b0;
                        cal_fail_n  = 1'b0;
                    end

                    // hand-over search: start at 16, halve per used decision, end after 1
                    if (!lost && !blank) begin
                        if (hsearch) begin
                            hsearch_n = !(dec_used && ssize == 5'd1);
                            hold      = hsearch_n;
                            if (dec_used) ssize_n = ssize >> 1;
                        end else if (dec_used && handover) begin
                            hsearch_n = 1'b1;
                            hold      = 1'b1;
                            ssize_n   = 5'd16;
                        end
                    end
                end
                LOST:
                    if (wcnt == 2'd0) begin
                        set_meas = 1'b1;
                        wcnt_n   = 2'd1;
                        state_n  = WAIT;
                    end else
                        wcnt_n = wcnt - 2'd1;
                default: ;  // HOLD
            endcase
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state    <= WAIT;
            wcnt     <= 2'd1;
            ssize    <= 5'd16;
            lost_once <= 1'b0;
            fail_loss <= 1'b0;
            hsearch  <= 1'b0;
            tdc_en   <= 1'b0;
            cal_fail <= 1'b0;
            oe       <= 1'b0;
        end else begin
            state    <= state_n;
            wcnt     <= wcnt_n;
            ssize    <= ssize_n;
            lost_once <= lost_once_n;
            fail_loss <= fail_loss_n;
            hsearch  <= hsearch_n;
            tdc_en   <= tdc_en_n;
            cal_fail <= cal_fail_n;
            oe       <= lock_d;
        end
    end
endmodule
