// First code of one TDC word
`timescale 1ps / 1ps
module lq_tdc_first;
    logic        ck_div = 1'b0, hclk = 1'b0, rst_n = 1'b0;
    logic [31:0] word;
    logic [7:0]  c;
    logic [5:0]  f;
    logic        tdc_en, oe, lock, cal_fail;
    logic [15:0] rdata;
    int          cycles;

    lq_logic u_logic (
        .ck_div(ck_div), .hclk(hclk), .rst_n(rst_n), .bb_q(1'b0), .tdc_q(word), .ref_lost(1'b0),
        .addr(3'd0), .wdata(16'd0), .we(1'b0), .c(c), .f(f), .tdc_en(tdc_en), .oe(oe),
        .lock(lock), .cal_fail(cal_fail), .rdata(rdata)
    );

    always #1000 ck_div = !ck_div;
    always #2500 hclk = !hclk;

    // run from reset with tdc_q held at +word=HEX (bit i is tap i+1)
    initial begin
        if (!$value$plusargs("word=%h", word) || $isunknown(word))
            $fatal(1, "lq_tdc_first: give the TDC word as +word=HEX");
        $display("tdc_word = %08h", word);
        #5300 rst_n = 1'b1;

        // wait for the decoder's load (the bus leaves the measurement code) or cal_fail
        for (cycles = 0; cycles < 40; cycles++) begin
            @(posedge ck_div);
            #100;
            if (!u_logic.mcode || cal_fail) break;
        end
        $display("tdc_n = %0d", u_logic.n);
        $display("tdc_valid = %0d", u_logic.dec_valid);
        if (!u_logic.mcode) begin
            $display("tdc_first_c = %0d", u_logic.c_code);
            $display("tdc_first_f = %0d", f);
        end else if (cal_fail)
            $display("tdc_cal_fail = 1");
        else
            $fatal(1, "lq_tdc_first: no load and no cal_fail in 40 cycles");
        $finish;
    end
endmodule
