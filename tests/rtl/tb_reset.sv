// Reset test of lq_logic in Icarus: with every input at a defined level, no output bit may be
// X or Z after reset. rst_n starts unknown (power-up) and is driven low at 5 ps. Outputs are
// sampled (1) during reset before any clock edge (asynchronous assertion), (2) during reset
// with both clocks running, (3) after release, at every ck_div rise for 40 rises; each time
// rdata is read at each of the 8 addresses. Prints "unknown_outputs = N", N the
// number of output bits (of 48: c 8, f 6, cs 8, fs 6, tdc_en, oe, lock, cal_fail, rdata 16) that
// were ever X or Z, and exits non-zero if N > 0 or a sample point was not reached.
`timescale 1ps/1ps
module tb_reset;
    logic        ck_div = 1'b0, hclk = 1'b0, bb_q = 1'b0, ref_lost = 1'b0;
    logic        rst_n;                 // unknown at power-up, then asserted
    logic        we = 1'b0;
    logic [31:0] tdc_q = 32'h0000_FF0F;   // a valid word: taps 5..8 low, n 9
    logic [2:0]  addr = 3'd0;
    logic [15:0] wdata = 16'd0;
    logic [7:0]  c, cs;
    logic [5:0]  f, fs;
    logic        tdc_en, oe, lock, cal_fail;
    logic [15:0] rdata;
    logic [47:0] unknown = 48'd0;   // bits ever seen as X or Z
    int          samples = 0;
    bit          run = 1'b0;

    lq_logic u_dut (
        .ck_div(ck_div), .hclk(hclk), .rst_n(rst_n), .bb_q(bb_q), .tdc_q(tdc_q),
        .ref_lost(ref_lost), .addr(addr), .wdata(wdata), .we(we), .c(c), .f(f), .cs(cs), .fs(fs),
        .tdc_en(tdc_en), .oe(oe), .lock(lock), .cal_fail(cal_fail), .rdata(rdata)
    );

    always #1000 if (run) ck_div = ~ck_div;
    always #4850 if (run) hclk = ~hclk;
    always @(negedge ck_div) bb_q <= ~bb_q;   // decisions alternate: the loop may lock

    task automatic sample();
        logic [47:0] v;
        v = {c, f, cs, fs, tdc_en, oe, lock, cal_fail, rdata};
        for (int i = 0; i < 48; i++)
            if (v[i] === 1'bx || v[i] === 1'bz) unknown[i] = 1'b1;
        samples++;
    endtask

    task automatic sample_all_addr();
        for (int a = 0; a < 8; a++) begin
            addr = a[2:0];
            #1 sample();
        end
    endtask

    initial begin
        #5 rst_n = 1'b0;
        #5 sample_all_addr();         // reset asserted, no clock edge yet
        run = 1'b1;
        repeat (4) @(posedge hclk);
        sample_all_addr();            // reset asserted, clocks running
        #333 rst_n = 1'b1;
        repeat (40) begin
            @(posedge ck_div);
            #100 sample_all_addr();
        end
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", $countones(unknown));
        if (samples != 8 * 42) $fatal(1, "tb_reset: %0d of %0d samples taken", samples, 8 * 42);
        if (unknown != 0) $fatal(1, "tb_reset: unknown output bits %b", unknown);
        $finish;
    end
endmodule
