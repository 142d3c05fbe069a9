// Unit bench of lq_tdc_decode: known answers, bubbles, no low run, a run to the end, duty
// 40/50/60 %, first-run selection in both orders, range limits, rounding and clamping, tap
// polarity, and a table with segment boundaries (a gap of 3.75 coarse steps every 8 taps):
// counts across a boundary, targets moved to either end of the line, targets out of reach, a
// low run too long for where it starts; per-count offsets of both signs.
// Self-checking; closing line "N passed, M failed"; exits non-zero on a failure.
`timescale 1ps/1ps
module tb_decode;
    logic        clk = 1'b0, rst_n = 1'b0, cap = 1'b0;
    logic [31:0] q;
    logic [11:0] k0   = 12'd64;
    logic [6:0]  k    = 7'd40;
    logic [5:0]  fmid = 6'd32, nmin = 6'd4, nmax = 6'd31;
    logic [5:0]  n, n2, n3, n4, n5, n6;
    logic        found, valid, found2, valid2, found3, valid3, found4, valid4, found5, valid5;
    logic        found6, valid6;
    logic [2:0]  c_dec, c_dec2, c_dec3, c_dec4, c_dec5, c_dec6;
    logic [5:0]  f_dec, f_dec2, f_dec3, f_dec4, f_dec5, f_dec6;
    int          passed = 0, failed = 0;

    localparam logic [31:0] ALT = 32'hAAAA_AAAA;  // every second tap inverted

    // tap i at 16 i + 8 (Q.4): bracket middles 16 n, so x = n/4 - K0 as a straight line would give
    function automatic logic [319:0] table_line(input int pitch);
        logic [319:0] t;
        for (int i = 1; i <= 32; i++) t[10*(i-1) +: 10] = 10'(pitch * i + pitch / 2);
        return t;
    endfunction

    // four segments of 172 (Q.4): taps 28 + 16 j inside, so 60 from tap 8 to tap 9
    function automatic logic [319:0] table_seg();
        logic [319:0] t;
        for (int i = 1; i <= 32; i++) t[10*(i-1) +: 10] = 10'(172 * ((i - 1) / 8) + 28 + 16 * ((i - 1) % 8));
        return t;
    endfunction

    localparam logic [319:0] LINE   = table_line(16);
    localparam logic [319:0] LINE64 = table_line(64);
    localparam logic [319:0] LINE32 = table_line(32);
    localparam logic [319:0] SEG    = table_seg();
    // count 16 one coarse step later (+64, Q.6), count 17 half a step earlier (-32), others 0
    localparam logic [255:0] XOFF16 = (256'(8'sd64) << (8 * 15)) | (256'(8'hE0) << (8 * 16));

    lq_tdc_decode #(.TAPPOS(LINE)) u0 (
        .clk(clk), .rst_n(rst_n), .cap(cap), .tdc_q(q), .k0(k0), .k(k),
        .fmid(fmid), .nmin(nmin), .nmax(nmax), .n(n), .found(found), .valid(valid),
        .c_dec(c_dec), .f_dec(f_dec)
    );
    lq_tdc_decode #(.TAP_INV(ALT), .TAPPOS(LINE)) u1 (
        .clk(clk), .rst_n(rst_n), .cap(cap), .tdc_q(q ^ ALT), .k0(k0), .k(k),
        .fmid(fmid), .nmin(nmin), .nmax(nmax), .n(n2), .found(found2), .valid(valid2),
        .c_dec(c_dec2), .f_dec(f_dec2)
    );
    lq_tdc_decode #(.TAPPOS(SEG)) u2 (
        .clk(clk), .rst_n(rst_n), .cap(cap), .tdc_q(q), .k0(k0), .k(k),
        .fmid(fmid), .nmin(nmin), .nmax(nmax), .n(n3), .found(found3), .valid(valid3),
        .c_dec(c_dec3), .f_dec(f_dec3)
    );
    lq_tdc_decode #(.TAPPOS(LINE64)) u3 (
        .clk(clk), .rst_n(rst_n), .cap(cap), .tdc_q(q), .k0(k0), .k(k),
        .fmid(fmid), .nmin(nmin), .nmax(nmax), .n(n4), .found(found4), .valid(valid4),
        .c_dec(c_dec4), .f_dec(f_dec4)
    );
    lq_tdc_decode #(.TAPPOS(LINE32)) u4 (
        .clk(clk), .rst_n(rst_n), .cap(cap), .tdc_q(q), .k0(k0), .k(k),
        .fmid(fmid), .nmin(nmin), .nmax(nmax), .n(n5), .found(found5), .valid(valid5),
        .c_dec(c_dec5), .f_dec(f_dec5)
    );

    lq_tdc_decode #(.TAPPOS(LINE), .XOFF(XOFF16)) u5 (
        .clk(clk), .rst_n(rst_n), .cap(cap), .tdc_q(q), .k0(k0), .k(k),
        .fmid(fmid), .nmin(nmin), .nmax(nmax), .n(n6), .found(found6), .valid(valid6),
        .c_dec(c_dec6), .f_dec(f_dec6)
    );

    always #1000 clk = ~clk;

    // taps a..b-1 low, c..d-1 low (second low run), all others high (1-based taps)
    function automatic logic [31:0] word(input int a, input int b, input int c2 = 99,
                                         input int d2 = 99);
        logic [31:0] w;
        for (int t = 1; t <= 32; t++)
            w[t-1] = !((t >= a && t < b) || (t >= c2 && t < d2));
        return w;
    endfunction

    // taps sampled at a reference fall: tap t at t*tap ps reads high when (delay mod T) < duty*T
    function automatic logic [31:0] sampled(input real t_ps, input real duty, input real tap);
        logic [31:0] w;
        real         tau, ph;
        for (int t = 1; t <= 32; t++) begin
            tau = t * tap;
            ph  = tau - t_ps * $floor(tau / t_ps);
            w[t-1] = (ph < duty * t_ps);
        end
        return w;
    endfunction

    task automatic check(input bit ok, input string what);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL: %s", what);
        end
    endtask

    // capture a word and wait until the result is ready (third rise after the capture)
    task automatic decode(input logic [31:0] w);
        @(negedge clk) begin q = w; cap = 1'b1; end
        @(negedge clk) begin cap = 1'b0; q = ~w; end   // the word may change after the capture
        @(posedge clk);
        @(posedge clk);
        #1;
    endtask

    task automatic expect_ok(input logic [31:0] w, input int en, input int ec, input int ef,
                             input string name);
        decode(w);
        check(found && valid && n == en && c_dec == ec && f_dec == ef,
              $sformatf("%s: got found %0d valid %0d n %0d C %0d f %0d, want n %0d C %0d f %0d",
                        name, found, valid, n, c_dec, f_dec, en, ec, ef));
        check(n2 == n && valid2 == valid && c_dec2 == c_dec && f_dec2 == f_dec,
              $sformatf("%s: alternate tap polarity gave n %0d valid %0d C %0d f %0d",
                        name, n2, valid2, c_dec2, f_dec2));
    endtask

    task automatic expect_bad(input logic [31:0] w, input bit efound, input int en,
                              input string name);
        decode(w);
        check(!valid && found == efound && (!efound || n == en),
              $sformatf("%s: got found %0d valid %0d n %0d, want invalid, found %0d n %0d",
                        name, found, valid, n, efound, en));
        check(!valid2 && found2 == found && n2 == n,
              $sformatf("%s: alternate tap polarity gave found %0d valid %0d n %0d",
                        name, found2, valid2, n2));
    endtask

    // one of the other tables: 2 = SEG, 3 = LINE64, 4 = LINE32, 5 = LINE with XOFF16
    task automatic expect_table(input int u, input logic [31:0] w, input bit evalid, input int en,
                                input int ec, input int ef, input string name);
        logic [5:0] gn, gf;
        logic [2:0] gc;
        logic       gv, gfound;
        decode(w);
        case (u)
            2: begin gn = n3; gv = valid3; gc = c_dec3; gf = f_dec3; gfound = found3; end
            3: begin gn = n4; gv = valid4; gc = c_dec4; gf = f_dec4; gfound = found4; end
            5: begin gn = n6; gv = valid6; gc = c_dec6; gf = f_dec6; gfound = found6; end
            default: begin gn = n5; gv = valid5; gc = c_dec5; gf = f_dec5; gfound = found5; end
        endcase
        check(gfound && gn == en && gv == evalid && (!evalid || (gc == ec && gf == ef)),
              $sformatf("%s: got n %0d valid %0d C %0d f %0d, want n %0d valid %0d C %0d f %0d",
                        name, gn, gv, gc, gf, en, evalid, ec, ef));
    endtask

    initial begin
        q = 32'h0;
        repeat (2) @(posedge clk);
        #300 rst_n = 1'b1;
        repeat (2) @(posedge clk);

        // ---- known answers, LINE table (n/4 coarse steps), K0 1, K 40, FMID 32 ----
        // n = 16: x = 16/4 - 1 = 3.0   -> C 3, f = 32 + round(40*(0 - 1/2))    = 12
        expect_ok(word(8, 16), 16, 3, 12, "n16");
        // n = 17: x = 3.25             -> C 3, f = 32 + round(40*(1/4 - 1/2))  = 22
        expect_ok(word(8, 17), 17, 3, 22, "n17");
        // n = 18: x = 3.5              -> C 3, f = 32
        expect_ok(word(9, 18), 18, 3, 32, "n18");
        // n = 19: x = 3.75             -> C 3, f = 42
        expect_ok(word(9, 19), 19, 3, 42, "n19");
        // n = 20: x = 4.0              -> C 4, f = 12 (a factor 2 in the table would give C 9)
        expect_ok(word(10, 20), 20, 4, 12, "n20");
        // n = 4 (NMIN): x = 0          -> C 0, f = 12
        expect_ok(word(2, 4), 4, 0, 12, "n4 at NMIN");
        // n = 31 (NMAX): x = 6.75      -> C 6, f = 42
        expect_ok(word(16, 31), 31, 6, 42, "n31 at NMAX");

        // ---- sampled reference, 4 GHz (T = 250 ps), taps 16 ps apart, duty 40/50/60 % ----
        expect_ok(sampled(250.0, 0.5, 16.0), 16, 3, 12, "4 GHz duty 50");
        expect_ok(sampled(250.0, 0.4, 16.0), 16, 3, 12, "4 GHz duty 40");
        expect_ok(sampled(250.0, 0.6, 16.0), 16, 3, 12, "4 GHz duty 60");
        // 3.6 GHz (277.8 ps): n = 18; 4.4 GHz (227.3 ps): n = 15 -> x 2.75 -> C 2, f 42
        expect_ok(sampled(277.8, 0.5, 16.0), 18, 3, 32, "3.6 GHz duty 50");
        expect_ok(sampled(277.8, 0.4, 16.0), 18, 3, 32, "3.6 GHz duty 40");
        expect_ok(sampled(227.3, 0.6, 16.0), 15, 2, 42, "4.4 GHz duty 60");

        // ---- one-bit bubbles ----
        expect_ok(word(8, 16) ^ (32'h1 << 3), 16, 3, 12, "bubble in the first high run");
        expect_ok(word(8, 16) ^ (32'h1 << 10), 16, 3, 12, "bubble in the low run");
        expect_ok(word(8, 16) ^ (32'h1 << 22), 16, 3, 12, "bubble after the low run");
        expect_ok(word(8, 16, 24, 28) ^ (32'h1 << 25), 16, 3, 12,
                  "bubble in a second low run");
        // documented limits: the end taps are not filtered, two-bit bubbles are not filtered
        expect_bad(word(8, 16) ^ 32'h1, 1'b1, 2, "low tap 1 (end tap, unfiltered): n 2");
        expect_ok(word(8, 16) ^ (32'h3 << 10), 11, 1, 42, "two-bit bubble (unfiltered): n 11");

        // ---- first low run, whatever the lengths, in both orders ----
        expect_ok(word(3, 5, 7, 21), 5, 0, 22, "short run then long run: first ends at 5");
        expect_ok(word(7, 17, 19, 21), 17, 3, 22, "long run then short run: first ends at 17");

        // ---- no low run, run to the end, ends at the last tap ----
        expect_bad(32'hFFFF_FFFF, 1'b0, 0, "no low run");
        expect_bad(32'h0000_0000, 1'b0, 0, "all low: run to the end");
        expect_bad(word(8, 33), 1'b0, 0, "low run reaches tap 32");
        expect_bad(word(13, 32), 1'b1, 32, "run ends at tap 32: n 32 > NMAX");
        expect_bad(word(1, 3), 1'b1, 3, "n 3 < NMIN");

        // ---- range limits from the registers ----
        nmax = 6'd32;
        expect_ok(word(13, 32), 32, 7, 12, "n 32 with NMAX 32");
        nmax = 6'd31;
        nmin = 6'd17;
        expect_bad(word(8, 16), 1'b1, 16, "n 16 below NMIN 17");
        expect_ok(word(8, 17), 17, 3, 22, "n 17 at NMIN 17");
        nmin = 6'd4;
        k0 = 12'd300;   // bracket [-0.69, -0.56]: below C0 f0
        expect_bad(word(8, 16), 1'b1, 16, "bracket below C0 f0");
        k0 = 12'd64;
        // one coarse step a tap: n 9's bracket [7.5, 8.5] still reaches C7 f63
        expect_table(3, word(5, 8), 1'b1, 8, 7, 12, "LINE64: n 8 -> C 7");
        expect_table(3, word(5, 9), 1'b1, 9, 7, 52, "LINE64: n 9 -> middle 8.0, moved to C7 f52");
        expect_table(3, word(5, 10), 1'b0, 10, 0, 0, "LINE64: n 10 -> bracket beyond C7 f63");
        expect_table(4, word(8, 16), 1'b1, 16, 7, 12, "LINE32: n 16 -> C 7");

        // ---- per-count offsets (LINE table, XOFF16, K0 1, K 40, FMID 32) ----
        // n 16: x = 3.0 + 1.0 = 4.0 -> C4 f12; n 17: x = 3.25 - 0.5 = 2.75 -> C2 f42; n 18: no offset
        expect_table(5, word(8, 16), 1'b1, 16, 4, 12, "XOFF: n 16 one coarse step later: C4 f12");
        expect_table(5, word(8, 17), 1'b1, 17, 2, 42, "XOFF: n 17 half a step earlier: C2 f42");
        expect_table(5, word(9, 18), 1'b1, 18, 3, 32, "XOFF: n 18 without offset: C3 f32");

        // ---- segment boundaries (SEG table, K0 168, K 44) ----
        // taps 8 and 9 are 3.75 coarse steps apart; a straight line through the taps would put
        // n 9 a whole coarse step off
        k0 = 12'd168;
        k  = 7'd44;
        expect_table(2, word(4, 8), 1'b0, 8, 0, 0, "SEG: n 8 -> bracket [-0.69, -0.44] below C0 f0");
        expect_table(2, word(5, 9), 1'b1, 9, 0, 11, "SEG: n 9 -> middle 0.03 across the gap: C0 f11");
        expect_table(2, word(5, 10), 1'b1, 10, 0, 38, "SEG: n 10 -> C0 f38");
        expect_table(2, word(9, 16), 1'b1, 16, 2, 16, "SEG: n 16 -> C2 f16");
        expect_table(2, word(9, 17), 1'b1, 17, 2, 42, "SEG: n 17 -> middle 2.72 across the gap: C2 f42");
        expect_table(2, word(10, 18), 1'b1, 18, 3, 24, "SEG: n 18 -> C3 f24");
        // a low run that ends more than 2.5 times as far out as it starts is two runs joined (2T)
        expect_table(2, word(5, 14), 1'b0, 14, 0, 0, "SEG: run from tap 5 (92) to n 14 (264 > 2.5 x 92)");
        expect_table(2, word(6, 14), 1'b1, 14, 1, 38, "SEG: run from tap 6 (108) to n 14 (264 <= 2.5 x 108): C1 f38");
        k0 = 12'd180;
        expect_table(2, word(5, 9), 1'b1, 9, 0, 3, "SEG, K0 180: n 9 -> middle -0.16, moved to C0 f3");
        k0 = 12'd0;
        nmax = 6'd32;
        expect_table(2, word(13, 25), 1'b1, 25, 7, 55, "SEG, K0 0: n 25 -> middle 8.03, moved to C7 f55");
        expect_table(2, word(13, 26), 1'b0, 26, 0, 0, "SEG, K0 0: n 26 -> bracket beyond C7 f63");
        nmax = 6'd31;
        k0 = 12'd64;
        k  = 7'd40;

        // ---- rounding half up, both signs; clamping at both ends ----
        k = 7'd42;
        expect_ok(word(8, 17), 17, 3, 22, "K 42: 32 + round(-10.5) = 22");
        expect_ok(word(9, 19), 19, 3, 43, "K 42: 32 + round(+10.5) = 43");
        k = 7'd41;
        expect_ok(word(8, 17), 17, 3, 22, "K 41: 32 + round(-10.25) = 22");
        expect_ok(word(9, 19), 19, 3, 42, "K 41: 32 + round(+10.25) = 42");
        k = 7'd127;
        expect_ok(word(8, 16), 16, 3, 0, "K 127: 32 - 63.5 clamps to 0");
        fmid = 6'd60;
        expect_ok(word(9, 19), 19, 3, 63, "K 127, FMID 60: 60 + 32 clamps to 63");
        k = 7'd40;
        fmid = 6'd32;

        // ---- reset clears the result ----
        rst_n = 1'b0;
        #1;
        check(!valid && !found && n == 0, "reset clears the count");
        @(negedge clk) rst_n = 1'b1;

        $display("tb_decode done");
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "tb_decode: %0d failed", failed);
        $finish;
    end
endmodule
