// lq_tdc_decode: flash TDC word -> period count n -> preset codes (C, f).
//
// The TDC latches the master line's 32 taps at one ck FALLING edge, so from the line input the
// (polarity-corrected) taps read high for delays below the input's high time, low up to one
// period T, then high again. T is the far end of the FIRST LOW RUN, whatever the duty cycle.
//
//   rise "cap":     q_r <= tdc_q ^ TAP_INV            (stage 1, raw word)
//   next rise:      n   <= count(bubble_filter(q_r))  (stage 2, held until the next capture)
//   next rise:      x_r <= n*gain - k0                (stage 3, Q.6 coarse steps)
//   combinational:  C = x >> 6, f = fmid + round(k * (frac(x) - 1/2)), clamped to 0..63
// so (C, f, valid) are ready at the third rise after cap.
//
// n is the 1-based index of the first high tap after the first low run. The word is invalid when
// it has no low run, when the low run does not end within the 32 taps, when n is outside
// [nmin, nmax], or when x is negative or x >> 6 exceeds 7. round() is round half up,
// floor(v + 1/2). The bubble filter replaces each interior bit (taps 2 to 31) by the majority of
// itself and its two neighbours, so a lone bit differing from both neighbours is removed; the two
// end taps have one neighbour only and pass unfiltered.
`timescale 1ps / 1ps
module lq_tdc_decode #(
    parameter logic [31:0] TAP_INV = 32'h0  // XORed onto tdc_q to undo the taps' polarity
) (
    input  logic        clk,
    input  logic        rst_n,   // synchronised to clk
    input  logic        cap,     // capture tdc_q at this rise
    input  logic [31:0] tdc_q,   // bit i = tap i+1, increasing delay
    input  logic [11:0] k0,      // offset, Q.6 coarse steps
    input  logic [7:0]  gain,    // coarse steps per tap, Q.6
    input  logic [6:0]  k,       // fine steps per coarse step
    input  logic [5:0]  fmid,    // fine code at the middle of a coarse step
    input  logic [5:0]  nmin,
    input  logic [5:0]  nmax,
    output logic [5:0]  n,       // last count (0 when no low run ends within the taps)
    output logic        found,   // the last word had a low run that ended within the taps
    output logic        valid,   // the last count gives a usable (C, f)
    output logic [2:0]  c_dec,
    output logic [5:0]  f_dec
);
    logic [31:0] q_r;     // stage 1: captured, polarity-corrected word
    logic        ncap;    // stage 2 loads one rise after a capture
    logic        xcap;    // stage 3 loads two rises after a capture
    logic [31:0] b;       // bubble-filtered word
    logic [5:0]  n_c;
    logic        found_c;
    logic [13:0] prod;
    logic signed [14:0] x_c, x_r;   // n*gain - k0, Q.6 coarse steps
    logic        nok_r;             // stage 3: count found and within [nmin, nmax]

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            q_r   <= 32'h0;
            ncap  <= 1'b0;
            xcap  <= 1'b0;
            n     <= 6'd0;
            found <= 1'b0;
            x_r   <= 15'sd0;
            nok_r <= 1'b0;
        end else begin
            ncap <= cap;
            xcap <= ncap;
            if (cap) q_r <= tdc_q ^ TAP_INV;
            if (ncap) begin
                n     <= n_c;
                found <= found_c;
            end
            if (xcap) begin
                x_r   <= x_c;
                nok_r <= found && (n >= nmin) && (n <= nmax);
            end
        end
    end

    assign prod = n * gain;
    assign x_c  = $signed({1'b0, prod}) - $signed({3'b000, k0});

    // bubble filter: majority of three on interior bits
    assign b[0]  = q_r[0];
    assign b[31] = q_r[31];
    assign b[30:1] = (q_r[29:0] & q_r[31:2]) | (q_r[30:1] & (q_r[29:0] | q_r[31:2]));

    // first high tap after the first low run: {found, n}
    function automatic logic [6:0] count(input logic [31:0] w);
        logic       seen_low, hit;
        logic [5:0] idx;
        seen_low = 1'b0;
        hit      = 1'b0;
        idx      = 6'd0;
        for (int i = 0; i < 32; i++) begin
            if (!w[i])
                seen_low = 1'b1;
            else if (seen_low && !hit) begin
                hit = 1'b1;
                idx = 6'(i + 1);
            end
        end
        return {hit, idx};
    endfunction

    assign {found_c, n_c} = count(b);

    // codes from the count
    logic signed [6:0]  fm;     // frac(x) - 1/2, in 1/64: -32 .. 31
    logic signed [13:0] kd;     // k * (frac(x) - 1/2), in 1/64 fine steps
    logic signed [7:0]  r;      // rounded fine offset
    logic signed [8:0]  fs;
    logic               x_ok;

    assign x_ok  = (x_r >= 0) && (x_r[14:9] == 6'd0);
    assign c_dec = x_r[8:6];
    assign fm    = $signed({1'b0, x_r[5:0]}) - 7'sd32;
    assign kd    = $signed({1'b0, k}) * fm;
    assign r     = 8'((kd + 14'sd32) >>> 6);
    assign fs    = $signed({3'd0, fmid}) + r;
    assign f_dec = (fs < 0) ? 6'd0 : (fs > 9'sd63) ? 6'd63 : fs[5:0];
    assign valid = nok_r && x_ok;
endmodule
