// Behavioural stand-in of the master line, the bang-bang phase detector and the flash TDC, for
// the logic's unit benches only (never part of the IP).
//
// Segment delay d(c, f) = D0 + ones(c)*TC + f*TF (ps); K = TC/TF = 40 fine steps a coarse step.
// Timing follows the code timing of the design: the bus changes at ck_div rise k, the segments
// load it in the low phase of cycle k (modelled at the fall of k), the PD samples in cycle k+1
// and its decision is captured on the fall of k+1, so it is read at rise k+2. bb_q = 1 when the
// four segments are shorter than the period (line too short -> slower).
//
// TDC: while tdc_en is high, the fall of ck_div latches the 32 taps. Tap i (1..32) sits at
// i*TAP*d/d_meas from the line input (TAP apart at the measurement code), sampled at a reference
// falling edge: it reads high when (delay mod T) < duty*T, else low. The word is XORed with
// `inv` to model the taps' polarity. With TAP = TC the decode's table TAPPOS[i] = 16 i (Q.4),
// K0 = 1, K = 40 and FMID = 32 match this line when D0 = 0.7*TC.
//
// `extra` lengthens (or shortens) the four segments as the detector sees them but not the taps,
// as an in-place line error would: a large one gives a count whose target no code reaches.
`timescale 1ps/1ps
module lq_standin #(
    parameter real D0  = 11.2,
    parameter real TC  = 16.0,
    parameter real TF  = 0.4,
    parameter real TAP = 16.0
) (
    input  logic        ck_div,
    input  logic [7:0]  c,
    input  logic [5:0]  f,
    input  logic        tdc_en,
    output logic        bb_q,
    output logic [31:0] tdc_q
);
    real         t_ps     = 250.0;  // reference period
    real         duty     = 0.5;    // reference high time / period
    logic [31:0] inv      = 32'h0;  // tap polarity applied to the word
    int          force_pd = -1;     // -1: real decision; 0 or 1: forced decision
    int          strobes  = 0;      // TDC latches so far
    real         extra    = 0.0;    // ps added to the four segments at the detector
    real         d_line;            // segment delay the line holds now

    function automatic real seg_delay(input logic [7:0] cc, input logic [5:0] ff);
        return D0 + $countones(cc) * TC + ff * TF;
    endfunction

    function automatic logic [31:0] taps(input real d);
        logic [31:0] w;
        real         tau, ph;
        for (int i = 1; i <= 32; i++) begin
            tau = i * TAP * d / seg_delay(8'hFF, 6'h00);
            ph  = tau - t_ps * $floor(tau / t_ps);
            w[i-1] = (ph < duty * t_ps);
        end
        return w;
    endfunction

    initial begin
        d_line = seg_delay(8'hFF, 6'h00);
        bb_q   = 1'b0;
        tdc_q  = 32'h0;
    end

    always @(negedge ck_div) begin
        bb_q <= (force_pd >= 0) ? force_pd[0] : (4.0 * d_line + extra < t_ps);
        if (tdc_en) begin
            tdc_q   <= taps(d_line) ^ inv;
            strobes += 1;
        end
        d_line = seg_delay(c, f);
    end
endmodule
