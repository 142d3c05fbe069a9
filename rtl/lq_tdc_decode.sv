// lq_tdc_decode: flash TDC word to preset codes
//
// The TDC latches the master line's 32 taps at one ck FALLING edge, so from the line input the
// (polarity-corrected) taps read high for delays below the input's high time, low up to one
// period T, then high again. T is the far end of the FIRST LOW RUN, whatever the duty cycle:
// with n the 1-based index of the first high tap after that run, T lies between tap n-1 and
// tap n.
//
// The taps are one coarse step apart inside a segment and about 1.2 steps apart on either side of
// a segment's output tap, and segment 4 has five taps, so T comes from a table of tap positions,
// not from n times a pitch. TAPPOS holds each tap's delay at the measurement code in coarse
// steps, Q.4 (tap 0, the line input, is 0). A delay in Q.4 coarse steps is a quarter of it in
// Q.6, so the bracket of the count in the code coordinate x (Q.6 coarse steps of one segment) is
//   x_lo = TAPPOS[n-1] - K0 + XOFF[n],  x_hi = TAPPOS[n] - K0 + XOFF[n],
//   x = (x_lo + x_hi) / 2 (rounded up).
// XOFF moves each count's bracket by its own amount. The line's excess in place over the taps is
// about the same in ps at every corner, so it is more coarse steps where the steps are short, and
// the count itself tells the corner, since the band spans 20 % of T and the corners' steps 80 %.
// The code position of any x, in fine steps from C0 f0, is P(x) = FMID + round(K (x - 1/2)),
// so C = floor(x), f = FMID + round(K (frac(x) - 1/2)). A target just outside C0..C7 is moved to
// the nearest end of the line (C0 or C7, f clamped).
//
// Pipeline: rise "cap" captures the word, the next rise registers n, the next registers the
// bracket, so (C, f, valid) are ready at the third rise after cap.
//
// The count is invalid when the word has no low run, when the run does not end within the 32
// taps, when n lies outside [nmin, nmax], when the whole bracket lies outside what the line
// reaches (P(x_hi) < 0: even the longest period the count allows is shorter than C0 f0;
// P(x_lo) > 7 K + 63: even the shortest is longer than C7 f63), or when the run ends more than
// 2.5 times as far out as it starts (2 TAPPOS[n-1] > 5 TAPPOS[s], s its first low tap). The
// last test rejects a word whose high run after T held one tap or none, as above about 7 GHz
// at tt and 5.9 GHz at ss on the first cut's taps, where that run fell into a segment boundary's
// gap: the bubble filter then joins the first two low runs and the count reads 2T (a ratio near
// 4, seen as 2.95 through the taps at ss). One run at a duty cycle of 40 to 60 % stays below 2.5.
//
// round() is floor(v + 1/2). The bubble filter replaces each interior bit (taps 2 to 31) by the
// majority of itself and its two neighbours; the two end taps pass unfiltered.
`timescale 1ps / 1ps
module lq_tdc_decode #(
    parameter logic [31:0]     TAP_INV = 32'h0,  // XORed onto tdc_q to undo the taps' polarity
    parameter logic [319:0] TAPPOS = '0,  // tap delays, Q.4 coarse steps, tap 1 in [9:0]
    parameter logic [255:0] XOFF   = '0   // per count n, signed Q.6 coarse steps, n = 1 in [7:0]
) (
    input  logic        clk,
    input  logic        rst_n,   // synchronised to clk
    input  logic        cap,     // capture tdc_q at this rise
    input  logic [31:0] tdc_q,   // bit i = tap i+1, increasing delay
    input  logic [11:0] k0,      // offset, Q.6 coarse steps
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
    logic [31:0] q_r;
    logic        ncap, xcap;
    logic [31:0] b;
    logic [5:0]  n_c, s_c, s_r;
    logic        found_c;
    logic signed [13:0] xlo_c, xhi_c, x_r;
    logic        nok_r, reach_r, span_r;

    // table lookup of the bracket
    function automatic logic [9:0] tap_at(input logic [5:0] i);
        return (i == 6'd0 || i > 6'd32) ? 10'd0 : TAPPOS[10 * (i - 1) +: 10];
    endfunction

    // the count's own offset, sign-extended
    function automatic logic signed [13:0] off_at(input logic [5:0] i);
        return (i == 6'd0 || i > 6'd32) ? 14'sd0 : 14'(signed'(XOFF[8 * (i - 1) +: 8]));
    endfunction

    // code position P(x) in fine steps from C0 f0
    function automatic logic signed [13:0] fine_pos(input logic signed [13:0] x,
                                                    input logic [6:0] kk, input logic [5:0] fm);
        logic signed [21:0] kx;
        kx = $signed({1'b0, kk}) * (x - 14'sd32);
        return 14'($signed({8'd0, fm}) + ((kx + 22'sd32) >>> 6));
    endfunction

    assign xlo_c = $signed({4'd0, tap_at(n - 6'd1)}) - $signed({2'd0, k0}) + off_at(n);
    assign xhi_c = $signed({4'd0, tap_at(n)}) - $signed({2'd0, k0}) + off_at(n);

    // capture, count, bracket
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            q_r     <= 32'h0;
            ncap    <= 1'b0;
            xcap    <= 1'b0;
            n       <= 6'd0;
            found   <= 1'b0;
            x_r     <= 14'sd0;
            nok_r   <= 1'b0;
            reach_r <= 1'b0;
            span_r  <= 1'b0;
            s_r     <= 6'd0;
        end else begin
            ncap <= cap;
            xcap <= ncap;
            if (cap) q_r <= tdc_q ^ TAP_INV;
            if (ncap) begin
                n     <= n_c;
                s_r   <= s_c;
                found <= found_c;
            end
            if (xcap) begin
                x_r     <= (xlo_c + xhi_c + 14'sd1) >>> 1;
                nok_r   <= found && (n >= nmin) && (n <= nmax);
                reach_r <= (fine_pos(xhi_c, k, fmid) >= 0) &&
                           (fine_pos(xlo_c, k, fmid) <= $signed({7'd0, k}) * 14'sd7 + 14'sd63);
                span_r  <= {2'b00, tap_at(n - 6'd1), 1'b0} <= 13'd5 * {3'b000, tap_at(s_r)};
            end
        end
    end

    // bubble filter: majority of three on interior bits
    assign b[0]  = q_r[0];
    assign b[31] = q_r[31];
    assign b[30:1] = (q_r[29:0] & q_r[31:2]) | (q_r[30:1] & (q_r[29:0] | q_r[31:2]));

    // first low tap and first high tap after the first low run: {found, s, n}
    function automatic logic [12:0] count(input logic [31:0] w);
        logic       seen_low, hit;
        logic [5:0] idx, first;
        seen_low = 1'b0;
        hit      = 1'b0;
        idx      = 6'd0;
        first    = 6'd0;
        for (int i = 0; i < 32; i++) begin
            if (!w[i]) begin
                if (!seen_low) first = 6'(i + 1);
                seen_low = 1'b1;
            end else if (seen_low && !hit) begin
                hit = 1'b1;
                idx = 6'(i + 1);
            end
        end
        return {hit, first, idx};
    endfunction

    assign {found_c, s_c, n_c} = count(b);

    // codes from the bracket's middle, moved to the nearest end of the line when outside it
    logic signed [7:0]  cx;     // floor(x)
    logic signed [6:0]  fm;     // frac(x) - 1/2, in 1/64: -32 .. 31
    logic signed [13:0] kd;
    logic signed [8:0]  fu;     // fine code inside floor(x), unclamped
    logic signed [9:0]  fs;     // fine code after moving to C0 or C7

    assign cx = 8'(x_r >>> 6);
    assign fm = $signed({1'b0, x_r[5:0]}) - 7'sd32;
    assign kd = $signed({1'b0, k}) * fm;
    assign fu = $signed({3'd0, fmid}) + 9'((kd + 14'sd32) >>> 6);

    assign c_dec = (cx < 0) ? 3'd0 : (cx > 8'sd7) ? 3'd7 : 3'(cx);
    assign fs    = (cx == -8'sd1) ? 10'(fu) - $signed({3'd0, k}) :
                   (cx == 8'sd8)  ? 10'(fu) + $signed({3'd0, k}) :
                   (cx < 0)       ? -10'sd1 :
                   (cx > 8'sd8)   ? 10'sd64 : 10'(fu);

    assign f_dec = (fs < 0) ? 6'd0 : (fs > 10'sd63) ? 6'd63 : fs[5:0];
    assign valid = nok_r && reach_r && span_r;
endmodule
