// lq_track: the two code buses and their steps.
//
// The masters' bus (c thermometer, f binary) is registered and changes only on a ck_div rise.
// Coarse code C in 0..7 gives c = (1 << C) - 1 (more ones = slower); the measurement code is
// c = 8'hFF, f = 6'h00, and it is the reset value. A step moves f by +-size (16, 8, 4, 2, 1;
// up = slower). A step past a fine end hands over to the next coarse code with K fine steps per
// coarse step: f + size > 63 -> C + 1, f + size - K; f - size < 0 -> C - 1, f - size + K
// (f = 64 - K going up from 63 by 1, f = K - 1 going down from 0 by 1). The coarse code stays
// within +-1 of the window centre and within 0..7, because a window of +-2 reached the 2T point
// at ss, 4.4 GHz; a step that would leave that range is cut at the code end (f = 63 or 0), so a
// step outward from a code end is not taken. While clamp is high no hand-over is taken: every
// step is cut at f = 63 or 0 at the present coarse code.
//
// The slave's bus (cs, fs, same encoding) takes the masters' next word at every rise unless
// hold is high, when it keeps its own. K is one value for every corner, so a hand-over lands
// up to about 18 fine steps from the code of equal delay; the slave is held while the masters
// search that code. handover tells the sequencer that this rise's step takes a hand-over.
//
// fresh is high for the one cycle after the masters' bus was written: a decision read at that
// rise judges the code before the change and must not be used.
`timescale 1ps / 1ps
module lq_track (
    input  logic       clk,
    input  logic       rst_n,     // synchronised to clk
    input  logic       set_meas,  // bus <- measurement code
    input  logic       load,      // bus <- (load_c, load_f), window centre <- load_c
    input  logic [2:0] load_c,
    input  logic [5:0] load_f,
    input  logic       step,      // one step this rise
    input  logic       up,        // direction: 1 = slower (f up)
    input  logic [4:0] size,      // fine steps in this step
    input  logic [6:0] k,         // fine steps per coarse step
    input  logic       clamp,     // no hand-over: a step past a fine end is cut there
    input  logic       hold,      // the slave's bus keeps its word this rise
    output logic [7:0] c_bus,
    output logic [5:0] f_bus,
    output logic [7:0] cs_bus,    // slave's bus
    output logic [5:0] fs_bus,
    output logic       handover,  // this rise's step takes a hand-over
    output logic [2:0] c_code,    // coarse code behind c_bus (not meaningful while mcode)
    output logic [2:0] centre,    // coarse window centre
    output logic       mcode,     // the bus holds the measurement code
    output logic       fresh,     // the bus was written at the last rise
    output logic       at_hi,     // at the slow end of the window: C = min(7, centre+1), f = 63
    output logic       at_lo      // at the fast end of the window: C = max(0, centre-1), f = 0
);
    logic [2:0] c_hi, c_lo;
    logic [2:0] c_n, centre_n;
    logic [5:0] f_n;
    logic       mcode_n;
    logic [7:0] c_bus_n;
    logic signed [8:0] f_sum;     // f +- size: -16 .. 79
    logic signed [8:0] fh_up;     // f_sum - K, after a hand-over up
    logic signed [8:0] fh_dn;     // f_sum + K, after a hand-over down
    logic [5:0] f_step, f_hup, f_hdn;

    assign f_sum  = up ? $signed({3'b000, f_bus}) + $signed({4'b0000, size})
                       : $signed({3'b000, f_bus}) - $signed({4'b0000, size});
    assign fh_up  = f_sum - $signed({2'b00, k});
    assign fh_dn  = f_sum + $signed({2'b00, k});
    assign f_step = f_sum[5:0];
    assign f_hup  = (fh_up < 0) ? 6'd0 : (fh_up > 9'sd63) ? 6'd63 : fh_up[5:0];
    assign f_hdn  = (fh_dn < 0) ? 6'd0 : (fh_dn > 9'sd63) ? 6'd63 : fh_dn[5:0];
    assign c_hi   = (centre == 3'd7) ? 3'd7 : centre + 3'd1;
    assign c_lo   = (centre == 3'd0) ? 3'd0 : centre - 3'd1;
    assign at_hi  = !mcode && (c_code == c_hi) && (f_bus == 6'd63);
    assign at_lo  = !mcode && (c_code == c_lo) && (f_bus == 6'd0);

    always_comb begin
        c_n      = c_code;
        f_n      = f_bus;
        centre_n = centre;
        mcode_n  = mcode;
        handover = 1'b0;
        if (load) begin
            c_n      = load_c;
            f_n      = load_f;
            centre_n = load_c;
            mcode_n  = 1'b0;
        end else if (set_meas) begin
            mcode_n  = 1'b1;
            f_n      = 6'h00;
        end else if (step && !mcode) begin
            if (f_sum > 9'sd63) begin
                if (c_code < c_hi && !clamp) begin
                    c_n   = c_code + 3'd1;
                    f_n   = f_hup;
                    handover = 1'b1;
                end else
                    f_n = 6'd63;
            end else if (f_sum < 9'sd0) begin
                if (c_code > c_lo && !clamp) begin
                    c_n   = c_code - 3'd1;
                    f_n   = f_hdn;
                    handover = 1'b1;
                end else
                    f_n = 6'd0;
            end else
                f_n = f_step;
        end
    end

    assign c_bus_n = mcode_n ? 8'hFF : 8'((9'd1 << c_n) - 9'd1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            c_bus  <= 8'hFF;
            f_bus  <= 6'h00;
            cs_bus <= 8'hFF;
            fs_bus <= 6'h00;
            c_code <= 3'd0;
            centre <= 3'd0;
            mcode  <= 1'b1;
            fresh  <= 1'b1;
        end else begin
            c_bus  <= c_bus_n;
            f_bus  <= f_n;
            if (!hold) begin
                cs_bus <= c_bus_n;
                fs_bus <= f_n;
            end
            c_code <= c_n;
            centre <= centre_n;
            mcode  <= mcode_n;
            fresh  <= load || set_meas || (c_bus_n != c_bus) || (f_n != f_bus);
        end
    end
endmodule
