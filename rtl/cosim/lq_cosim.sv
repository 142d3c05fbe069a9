// lq_cosim: lq_logic for ngspice's d_cosim (XSPICE) through Icarus Verilog (simulation="ivlng").
//
// SPICE sees one 57-pin input vector and one 34-pin output vector, pins listed from the highest
// bit down (pin k of the input vector is din[56-k], pin k of the output vector is dout[33-k]):
//   din  [0] ck_div  [1] hclk  [2] rst_n  [3] bb_q  [4] ref_lost  [5] we  [8:6] addr
//        [24:9] wdata  [56:25] tdc_q[31:0]
//   dout [7:0] c  [13:8] f  [14] tdc_en  [15] oe  [16] lock  [17] cal_fail  [33:18] rdata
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
    output logic [33:18] dout_hi,  // dout[33:18]: rdata
    output logic [17:0]  dout_lo   // dout[17:0]
);
    logic [56:0] din;
    logic [33:0] dout;

    assign din                = {din_hi, din_lo};
    assign {dout_hi, dout_lo} = dout;

    lq_logic u_logic (
        .ck_div(din[0]), .hclk(din[1]), .rst_n(din[2]), .bb_q(din[3]), .ref_lost(din[4]),
        .we(din[5]), .addr(din[8:6]), .wdata(din[24:9]), .tdc_q(din[56:25]),
        .c(dout[7:0]), .f(dout[13:8]), .tdc_en(dout[14]), .oe(dout[15]), .lock(dout[16]),
        .cal_fail(dout[17]), .rdata(dout[33:18])
    );
endmodule
