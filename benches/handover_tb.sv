// Hand-over in lock: lq_logic around a line of measured segment delays
`timescale 1ps / 1ps
module handover_tb;
    logic        ck_div = 1'b0, hclk = 1'b0, rst_n = 1'b0, we = 1'b0;
    logic [2:0]  addr = 3'd0;
    logic [15:0] wdata = 16'd0;
    logic        bb_q = 1'b0;
    logic [31:0] tdc_q = 32'h0;
    logic [7:0]  c, cs;
    logic [5:0]  f, fs;
    logic        tdc_en, oe, lock, cal_fail;
    logic [15:0] rdata;

    lq_logic u_logic (
        .ck_div(ck_div), .hclk(hclk), .rst_n(rst_n), .bb_q(bb_q), .tdc_q(tdc_q),
        .ref_lost(1'b0), .addr(addr), .wdata(wdata), .we(we), .c(c), .f(f), .cs(cs), .fs(fs),
        .tdc_en(tdc_en), .oe(oe), .lock(lock), .cal_fail(cal_fail), .rdata(rdata)
    );

    always #1000 ck_div = ~ck_div;
    always #2500 hclk = ~hclk;

    // segment delays (fs, rising edge) at C*64 + f; four segments make the masters' line
    logic [31:0] delay_fs [0:511];
    real         t_ps = 1000.0;
    real         d_line = 1000.0;

    function automatic int coarse(input logic [7:0] cv);
        return $countones(cv);
    endfunction

    // decisions: the code loaded in the low phase of cycle k is judged on the fall of k+1
    always @(negedge ck_div) begin
        bb_q <= (4.0 * d_line < t_ps);
        d_line = (c == 8'hFF) ? 1000.0 : delay_fs[coarse(c) * 64 + f] / 1000.0;
    end

    task automatic reg_write(input logic [2:0] a, input logic [15:0] d);
        @(negedge hclk);
        addr  = a;
        wdata = d;
        we    = 1'b1;
        @(negedge hclk);
        we    = 1'b0;
    endtask

    string  table_file;
    int     start_c, start_f, rises, t0_fs, t1_fs, n;

    initial begin
        if (!$value$plusargs("table=%s", table_file) || !$value$plusargs("start_c=%d", start_c) ||
            !$value$plusargs("start_f=%d", start_f) || !$value$plusargs("t0_fs=%d", t0_fs) ||
            !$value$plusargs("t1_fs=%d", t1_fs) || !$value$plusargs("rises=%d", rises))
            $fatal(1, "handover_tb: needs +table= +start_c= +start_f= +t0_fs= +t1_fs= +rises=");
        $readmemh(table_file, delay_fs);
        for (int i = 0; i < 512; i++)
            if ($isunknown(delay_fs[i])) $fatal(1, "handover_tb: table entry %0d missing", i);

        // reset, then one write loads the start code and releases into TRACK
        repeat (3) @(posedge ck_div);
        #300 rst_n = 1'b1;
        repeat (3) @(posedge hclk);
        reg_write(3'd1, 16'h8000 | 16'((start_c << 6) | start_f));

        // lock at t0
        t_ps = t0_fs / 1000.0;
        n = 0;
        while (!lock && n < 200) begin
            @(posedge ck_div);
            n++;
        end
        if (!lock) $fatal(1, "handover_tb: no lock within 200 rises at t0");
        repeat (4) @(posedge ck_div);

        // the line drifts: its flip moves past the fine end
        t_ps = t1_fs / 1000.0;
        $display("drift");
        for (int i = 0; i < rises; i++) begin
            @(posedge ck_div);
            #2 $display("rise %0d c %0d f %0d sc %0d sf %0d lock %0d oe %0d", i, coarse(c), f,
                        coarse(cs), fs, lock, oe);
        end
        $display("done");
        $finish;
    end
endmodule
