// lq_lock: lock qualification and loss of lock.
//
// Only settled, unblanked decisions in TRACK count (dec). Lock is set after two settled
// alternations at step 1: three successive counted decisions of alternating sign. It is lost
// after six successive counted decisions at a code end that push outward (same sign), which the
// sequencer answers with oe low at once and a new measurement. Any clear (leaving TRACK, a new
// load, the blanking after a lost reference) drops lock and restarts both counts.
`timescale 1ps / 1ps
module lq_lock (
    input  logic clk,
    input  logic rst_n,    // synchronised to clk
    input  logic clr,      // drop lock, restart both counts
    input  logic dec,      // a counted decision is read at this rise
    input  logic up,       // its sign: 1 = line too short
    input  logic at_hi,    // code at the slow end of its window
    input  logic at_lo,    // code at the fast end of its window
    output logic lock,     // registered lock flag
    output logic lock_d,   // its next value (for registered followers such as oe)
    output logic lost      // this rise's decision is the sixth outward push at a code end
);
    logic       last_up;
    logic [1:0] run;       // successive alternating decisions, saturates at 3
    logic [2:0] endcnt;    // successive outward pushes at a code end
    logic       push;
    logic [1:0] run_d;
    logic [2:0] endcnt_d;

    assign push = (up && at_hi) || (!up && at_lo);
    assign lost = !clr && dec && push && (endcnt == 3'd5);

    always_comb begin
        run_d    = run;
        endcnt_d = endcnt;
        lock_d   = lock;
        if (clr) begin
            run_d    = 2'd0;
            endcnt_d = 3'd0;
            lock_d   = 1'b0;
        end else if (dec) begin
            if (run != 2'd0 && up != last_up)
                run_d = (run == 2'd3) ? 2'd3 : run + 2'd1;
            else
                run_d = 2'd1;
            endcnt_d = push ? ((endcnt == 3'd7) ? 3'd7 : endcnt + 3'd1) : 3'd0;
            if (lost)
                lock_d = 1'b0;
            else if (run_d == 2'd3)
                lock_d = 1'b1;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            last_up <= 1'b0;
            run     <= 2'd0;
            endcnt  <= 3'd0;
            lock    <= 1'b0;
        end else begin
            if (dec && !clr) last_up <= up;
            run    <= run_d;
            endcnt <= endcnt_d;
            lock   <= lock_d;
        end
    end
endmodule
