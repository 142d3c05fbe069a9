// lq_cosim: lq_logic for ngspice's d_cosim (XSPICE) through Icarus Verilog (simulation="ivlng").
//
// SPICE sees one 57-pin input vector and one 48-pin output vector, pins listed from the highest
// bit down (pin k of the input vector is din[56-k], pin k of the output vector is dout[47-k]):
//   din  [0] ck_div  [1] hclk  [2] rst_n  [3] bb_q  [4] ref_lost  [5] we  [8:6] addr
//        [24:9] wdata  [56:25] tdc_q[31:0]
//   dout [5:0] fs  [13:6] cs  [21:14] c  [27:22] f  [28] tdc_en  [29] oe  [30] lock
//        [31] cal_fail  [47:32] rdata
// So output pins 0 to 15 are rdata[15] down to rdata[0], 16 cal_fail, 17 lock, 18 oe, 19 tdc_en,
// 20 to 25 f[5] down to f[0], 26 to 33 c[7] down to c[0] (the masters' bus), 34 to 41 cs[7] down
// to cs[0] and 42 to 47 fs[5] down to fs[0] (the slave's bus).
//
// ngspice-45's Icarus shim (ivlng) passes each Verilog port as one 32-bit VPI word, so a port
// wider than 32 bits arrives garbled (seen here: a 57-bit input port sent din[0] to dout[32]).
// din and dout are therefore each declared as two ports, in order, highest bits first; the shim
// numbers pins port after port and, inside a port, from its highest bit, so the two ports
// together give exactly the single-vector pin order above. Keep this port order.
//
// The logic runs with its own reset constants, the product's. The timescale sets ivlng's tick:
// 1 ps.
`timescale 1ps / 1ps
module lq_cosim (
    input  logic [56:25] din_hi,   // din[56:25]: tdc_q[31:0]
    input  logic [24:0]  din_lo,   // din[24:0]
    output logic [47:32] dout_hi,  // dout[47:32]: rdata
    output logic [31:0]  dout_lo   // dout[31:0]
);
    logic [56:0] din;
    logic [47:0] dout;

    assign din                = {din_hi, din_lo};
    assign {dout_hi, dout_lo} = dout;

    lq_logic u_logic (
        .ck_div(din[0]), .hclk(din[1]), .rst_n(din[2]), .bb_q(din[3]), .ref_lost(din[4]),
        .we(din[5]), .addr(din[8:6]), .wdata(din[24:9]), .tdc_q(din[56:25]),
        .c(dout[21:14]), .f(dout[27:22]), .cs(dout[13:6]), .fs(dout[5:0]), .tdc_en(dout[28]),
        .oe(dout[29]), .lock(dout[30]), .cal_fail(dout[31]), .rdata(dout[47:32])
    );
endmodule
