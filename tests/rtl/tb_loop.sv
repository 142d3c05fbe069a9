// Unit bench of lq_logic closed around a behavioural stand-in of the line, PD and TDC
// (lq_standin.sv): acquisition (MEASURE, SEARCH 16/8/4/2/1, TRACK, lock) at 3.6, 4.0 and
// 4.4 GHz and duty 40/60 %, tap polarity, hand-over up and down (also with K from the register),
// loss of lock at a code end of the +-1 coarse window (locked, and from an override at the
// window's top), override inside and outside the fitted window, the one-write override and its
// latency, lost-reference blanking (a 50 ns stop and a short pulse), calibration failure and
// retry, a first code 24 fine steps off (SEARCH's reach), a target no code in the window serves
// (cal_fail at the repeated loss), register access and status, and the hand-over search in
// TRACK with register K 28 and 56 against the stand-in's 40 (search sizes and directions, the
// slave's bus held until the size-1 step, lock and oe held, the cut at f0 and f63).
// ck_div runs at 500 MHz, hclk at 103 MHz (unrelated phase). Every wait is bounded by a count
// of rises. Self-checking; closing line "N passed, M failed"; exits non-zero on a failure.
`timescale 1ps/1ps
module tb_loop;
    localparam logic [31:0] ALT = 32'hAAAA_AAAA;

    logic        ck_div = 1'b0, hclk = 1'b0, rst_n = 1'b0, ref_lost = 1'b0, we = 1'b0;
    logic [2:0]  addr = 3'd0;
    logic [15:0] wdata = 16'd0;
    logic        bb_q, bb_q1;
    logic [31:0] tdc_q, tdc_q1;
    logic [7:0]  c, c1, cs, cs1;
    logic [5:0]  f, f1, fs, fs1;
    logic        tdc_en, oe, lock, cal_fail, tdc_en1, oe1, lock1, cal_fail1;
    logic [15:0] rdata, rdata1;
    bit          ck_run = 1'b1;
    int          passed = 0, failed = 0;

    // the stand-in line's own fit (taps n/4 coarse steps, K0 1, K 40, fitted codes 1..6), not the
    // product's reset values, which come from the transistor segment
    function automatic logic [319:0] standin_taps();
        logic [319:0] t;
        for (int i = 1; i <= 32; i++) t[10*(i-1) +: 10] = 10'(16 * i);
        return t;
    endfunction

    localparam logic [319:0] TAPS = standin_taps();

    lq_logic #(.TAPPOS(TAPS), .XOFF(256'h0), .K0(12'd64), .K(7'd40), .CFIT_MIN(3'd1), .CFIT_MAX(3'd6)) u_dut (
        .ck_div(ck_div), .hclk(hclk), .rst_n(rst_n), .bb_q(bb_q), .tdc_q(tdc_q),
        .ref_lost(ref_lost), .addr(addr), .wdata(wdata), .we(we), .c(c), .f(f), .cs(cs), .fs(fs),
        .tdc_en(tdc_en), .oe(oe), .lock(lock), .cal_fail(cal_fail), .rdata(rdata)
    );
    lq_standin u_line (.ck_div(ck_div), .c(c), .f(f), .tdc_en(tdc_en), .bb_q(bb_q),
                       .tdc_q(tdc_q));

    // a second loop whose TDC taps alternate in polarity, undone by TAP_INV
    lq_logic #(.TAPPOS(TAPS), .XOFF(256'h0), .K0(12'd64), .K(7'd40), .CFIT_MIN(3'd1), .CFIT_MAX(3'd6),
               .TAP_INV(ALT)) u_dut1 (
        .ck_div(ck_div), .hclk(hclk), .rst_n(rst_n), .bb_q(bb_q1), .tdc_q(tdc_q1),
        .ref_lost(ref_lost), .addr(addr), .wdata(wdata), .we(we), .c(c1), .f(f1), .cs(cs1),
        .fs(fs1), .tdc_en(tdc_en1), .oe(oe1), .lock(lock1), .cal_fail(cal_fail1), .rdata(rdata1)
    );
    lq_standin u_line1 (.ck_div(ck_div), .c(c1), .f(f1), .tdc_en(tdc_en1), .bb_q(bb_q1),
                        .tdc_q(tdc_q1));

    // a third loop whose K0 puts the first code 24 fine steps above the target
    logic        bb_q2, tdc_en2, oe2, lock2, cal_fail2;
    logic [31:0] tdc_q2;
    logic [7:0]  c2, cs2;
    logic [5:0]  f2, fs2;
    logic [15:0] rdata2;

    lq_logic #(.TAPPOS(TAPS), .XOFF(256'h0), .K0(12'd24), .K(7'd40), .CFIT_MIN(3'd1), .CFIT_MAX(3'd6)) u_dut2 (
        .ck_div(ck_div), .hclk(hclk), .rst_n(rst_n), .bb_q(bb_q2), .tdc_q(tdc_q2),
        .ref_lost(ref_lost), .addr(addr), .wdata(wdata), .we(we), .c(c2), .f(f2), .cs(cs2),
        .fs(fs2), .tdc_en(tdc_en2), .oe(oe2), .lock(lock2), .cal_fail(cal_fail2), .rdata(rdata2)
    );
    lq_standin u_line2 (.ck_div(ck_div), .c(c2), .f(f2), .tdc_en(tdc_en2), .bb_q(bb_q2),
                        .tdc_q(tdc_q2));

    always #1000 if (ck_run) ck_div = ~ck_div;
    always #4850 hclk = ~hclk;

    // ---------------- per-rise record and monitors ----------------
    int          nr = 0;            // rises so far
    time         t_rise = 0;
    logic [7:0]  hc[$], hcs[$];
    logic [5:0]  hf[$], hfs[$];
    bit          hchg[$], hten[$], hoe[$], hlock[$], hcal[$];
    int          off_edge = 0;      // bus, tdc_en or oe changed away from a ck_div rise
    int          consec = 0;        // bus changed at two successive rises
    int          illegal = 0;       // c neither thermometer nor the measurement code
    int          oe_bad = 0;        // oe rose without lock
    int          ten_cnt = 0;       // rises with tdc_en high
    int          apart = 0;         // slave's bus apart from the masters' other than in a search

    always @(posedge ck_div) t_rise = $time;

    always @(c, f, cs, fs, tdc_en, oe)
        if (rst_n && $time != t_rise) begin
            off_edge++;
            $display("FAIL: output change off a ck_div rise at %0t", $time);
        end

    always @(posedge ck_div) begin
        #1;
        hc.push_back(c);
        hf.push_back(f);
        hcs.push_back(cs);
        hfs.push_back(fs);
        hten.push_back(tdc_en);
        hoe.push_back(oe);
        hlock.push_back(lock);
        hcal.push_back(cal_fail);
        hchg.push_back(nr > 0 && (c != hc[nr-1] || f != hf[nr-1]));
        if (nr > 1 && hchg[nr] && hchg[nr-1]) consec++;
        if (!(c == 8'hFF || c == 8'h00 || c == 8'h01 || c == 8'h03 || c == 8'h07 ||
              c == 8'h0F || c == 8'h1F || c == 8'h3F || c == 8'h7F)) illegal++;
        if (!(cs == 8'hFF || cs == 8'h00 || cs == 8'h01 || cs == 8'h03 || cs == 8'h07 ||
              cs == 8'h0F || cs == 8'h1F || cs == 8'h3F || cs == 8'h7F)) illegal++;
        if ((cs != c || fs != f) != u_dut.u_seq.hsearch) apart++;
        if (nr > 0 && oe && !hoe[nr-1] && !lock) oe_bad++;
        if (tdc_en) ten_cnt++;
        nr++;
    end

    // watchdog by count: the whole bench needs about 2200 rises
    always @(posedge ck_div)
        if (nr > 8000) begin
            $display("tb_loop stopped by the watchdog");
            $display("%0d passed, %0d failed", passed, failed + 1);
            $fatal(1, "tb_loop: watchdog, over 8000 ck_div rises");
        end

    // ---------------- helpers ----------------
    task automatic check(input bit ok, input string what);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL [%0t]: %s", $time, what);
        end
    endtask

    function automatic int cc(input logic [7:0] cv);   // coarse code of a bus word
        return $countones(cv);
    endfunction

    function automatic string code(input logic [7:0] cv, input logic [5:0] fv);
        if (cv == 8'hFF) return $sformatf("meas/%0d", fv);   // (a ternary of two strings
        return $sformatf("C%0d/f%0d", cc(cv), fv);             //  returns "" in Icarus 13)
    endfunction

    task automatic rises(input int n);
        repeat (n) @(posedge ck_div);
        #2;
    endtask

    task automatic set_ref(input real t_ps, input real duty);
        u_line.t_ps  = t_ps;
        u_line.duty  = duty;
        u_line1.t_ps = t_ps;
        u_line1.duty = duty;
        u_line2.t_ps = t_ps;
        u_line2.duty = duty;
    endtask

    int r_rel;   // record index of the first rise after reset release

    task automatic do_reset();
        ref_lost = 1'b0;
        u_line.force_pd  = -1;
        u_line1.force_pd = -1;
        u_line1.inv      = ALT;
        u_line2.force_pd = -1;
        @(negedge ck_div);
        rst_n = 1'b0;
        rises(3);
        #300 rst_n = 1'b1;
        @(posedge ck_div);
        #2 r_rel = nr - 1;
    endtask

    task automatic reg_write(input logic [2:0] a, input logic [15:0] d);
        @(negedge hclk);
        addr  = a;
        wdata = d;
        we    = 1'b1;
        @(negedge hclk);
        we    = 1'b0;
    endtask

    task automatic reg_read(input logic [2:0] a, output logic [15:0] d);
        @(negedge hclk);
        addr = a;
        #1 d = rdata;
    endtask

    // one write: the codes and go (bit 15) together
    task automatic override(input int oc, input int of);
        reg_write(3'd1, 16'h8000 | 16'((oc << 6) | of));
    endtask

    // wait (bounded) until the bus shows code (oc, of); return the record index of that rise
    task automatic wait_code(input int oc, input int of, input int max, output int idx);
        idx = -1;
        for (int i = 0; i < max && idx < 0; i++) begin
            rises(1);
            if (c != 8'hFF && cc(c) == oc && f == of) idx = nr - 1;
        end
    endtask

    // wait (bounded) for a rise at which the bus did not change
    task automatic wait_quiet(input int max, input string who);
        int k;
        k = 0;
        while (hchg[nr-1] && k < max) begin
            rises(1);
            k++;
        end
        check(!hchg[nr-1], {who, ": found a rise without a bus change"});
    endtask

    task automatic wait_lock(input int max, output int idx);
        idx = -1;
        for (int i = 0; i < max && idx < 0; i++) begin
            rises(1);
            if (lock) idx = nr - 1;
        end
    endtask

    // successive distinct bus codes and the record index of each change, from record i0 on
    int    at[$];      // filled by changes()
    string codes[$];

    task automatic changes(input int i0, input int i1);
        at = {};
        codes = {};
        for (int i = i0; i <= i1 && i < nr; i++)
            if (hchg[i]) begin
                at.push_back(i);
                codes.push_back(code(hc[i], hf[i]));
            end
    endtask

    function automatic string seq();
        string r;
        r = "";
        foreach (codes[j]) r = {r, (j == 0) ? "" : " ", codes[j]};
        return r;
    endfunction

    function automatic real four_d(input logic [7:0] cv, input logic [5:0] fv);
        return 4.0 * u_line.seg_delay(cv, fv);
    endfunction

    // check the hand-over at record h and the search after it: sizes 16, 8, 4, 2, 1, each in the
    // direction the stand-in's line asks for at period t, the coarse code held, the slave's bus
    // held at its word before the hand-over until the size-1 step, then equal to the masters'
    task automatic check_search(input int h, input real t, input string who);
        int size, bad_step, bad_gap, bad_c, held, apart_after, unlocked;
        changes(h, nr - 1);
        $display("%s: masters %s; slave %s until rise %0d", who, seq(), code(hcs[h], hfs[h]),
                 (at.size() >= 6) ? at[5] - h : -1);
        check(at.size() >= 6 && at[0] == h, $sformatf("%s: hand-over and five search steps: %s", who, seq()));
        if (at.size() < 6 || at[0] != h) return;
        bad_step = 0;
        bad_gap  = 0;
        bad_c    = 0;
        for (int j = 1; j <= 5; j++) begin
            size = (16 >> (j - 1)) * ((four_d(hc[at[j-1]], hf[at[j-1]]) < t) ? 1 : -1);
            if (int'(hf[at[j]]) - int'(hf[at[j-1]]) != size) bad_step++;
            if (at[j] - at[j-1] != 2) bad_gap++;
            if (hc[at[j]] != hc[h]) bad_c++;
        end
        check(bad_step == 0, $sformatf("%s: search steps 16, 8, 4, 2, 1 in the decisions' direction: %s", who, seq()));
        check(bad_gap == 0 && bad_c == 0, $sformatf("%s: one step every 2 rises, coarse code held", who));
        held = 0;
        for (int i = h; i < at[5]; i++) if (hcs[i] != hc[h-1] || hfs[i] != hf[h-1]) held++;
        check(hcs[h-1] == hc[h-1] && hfs[h-1] == hf[h-1] && held == 0,
              $sformatf("%s: slave's bus held at %s until the size-1 step", who, code(hc[h-1], hf[h-1])));
        apart_after = 0;
        for (int i = at[5]; i < nr; i++) if (hcs[i] != hc[i] || hfs[i] != hf[i]) apart_after++;
        check(apart_after == 0, $sformatf("%s: slave's bus takes %s at the size-1 step and follows", who,
                                          code(hc[at[5]], hf[at[5]])));
        unlocked = 0;
        for (int i = h - 1; i < nr; i++) if (!hlock[i] || !hoe[i]) unlocked++;
        check(unlocked == 0, $sformatf("%s: lock and oe held through the search", who));
    endtask

    // ---------------- scenarios ----------------
    int    idx, idx2, i_ld, i_lk, n_ten, e0, e1, e2, e3, e4, e5, e6, bad;
    logic [15:0] rd;
    logic [7:0]  c_hold;
    logic [5:0]  f_hold;

    initial begin
        set_ref(250.0, 0.5);
        rises(2);

        // ================= A: acquisition from reset at 4 GHz =================
        do_reset();
        e0 = ten_cnt;
        e1 = consec;
        wait_code(2, 47, 30, i_ld);
        check(i_ld > 0, "A: measured preset C2/f47 loaded (n 16 -> x 2.875)");
        n_ten = 0;
        for (int i = r_rel; i < i_ld; i++) begin
            check(hc[i] == 8'hFF && hf[i] == 6'h00, $sformatf("A: measurement code before load, rise %0d", i - r_rel));
            if (hten[i]) begin
                n_ten++;
                check(i - r_rel <= 5, $sformatf("A: tdc_en %0d rises after reset release (<= 5)", i - r_rel));
                check(i_ld - i == 4, $sformatf("A: load 4 rises after tdc_en (got %0d)", i_ld - i));
            end
        end
        check(n_ten == 1, $sformatf("A: one tdc_en cycle before the load (got %0d)", n_ten));
        wait_lock(40, i_lk);
        check(i_lk > 0, "A: lock set");
        changes(i_ld, i_lk);
        // stand-in: 4d at C2/f47 = 248 < 250 -> up 16 -> f63 (273.6) -> down 8 -> f55 (260.8)
        // -> down 4 -> f51 (254.4) -> down 2 -> f49 (251.2) -> down 1 -> f48 (249.6): TRACK
        // -> f49 -> f48 ... lock
        check(codes.size() >= 6 && codes[0] == "C2/f47" && codes[1] == "C2/f63" && codes[2] == "C2/f55" &&
              codes[3] == "C2/f51" && codes[4] == "C2/f49" && codes[5] == "C2/f48",
              $sformatf("A: search sequence 16, 8, 4, 2, 1: %s", seq()));
        check(at.size() >= 2 && hf[at[1]] - hf[at[0]] == 16, "A: SEARCH's first step is 16");
        bad = 0;
        for (int j = 1; j < at.size(); j++) if (at[j] - at[j-1] != 2) bad++;
        check(bad == 0, "A: each search and track step exactly 2 rises after the previous one");
        check(i_lk - r_rel <= 28, $sformatf("A: lock %0d rises after reset release (<= 28)", i_lk - r_rel));
        $display("A: lock %0d ck_div rises after reset release", i_lk - r_rel);
        check(hoe[i_lk] && !hoe[i_lk-1], "A: oe rises at the lock rise");
        rises(60);
        bad = 0;
        for (int i = i_lk; i < nr; i++)
            if (!hlock[i] || !hoe[i] || cc(hc[i]) != 2 || (hf[i] != 48 && hf[i] != 49)) bad++;
        check(bad == 0, "A: lock and oe held, code dithers C2/f48..f49 for 60 rises");
        check(ten_cnt - e0 == 1, "A: tdc_en high for exactly one cycle");
        check(consec == e1, "A: no bus change at two successive rises");
        check(!cal_fail, "A: cal_fail low");
        check(c1 == c && lock1, "A: alternate tap polarity (TAP_INV) loop locked to the same code");

        // ================= B: 3.6 and 4.4 GHz, duty 40 and 60 % =================
        for (int j = 0; j < 4; j++) begin
            real t, du;
            t  = (j % 2 == 0) ? 277.8 : 227.3;
            du = (j < 2) ? 0.4 : 0.6;
            set_ref(t, du);
            do_reset();
            wait_lock(60, i_lk);
            check(i_lk > 0 && i_lk - r_rel <= 30,
                  $sformatf("B: T %.1f duty %.1f lock after %0d rises", t, du, i_lk - r_rel));
            rises(20);
            bad = 0;
            for (int i = i_lk; i < nr; i++) begin
                real e;
                e = four_d(hc[i], hf[i]) - t;
                if (e > 1.6 || e < -1.6 || !hlock[i]) bad++;
            end
            check(bad == 0, $sformatf("B: T %.1f duty %.1f: |4d - T| <= 1 LSB (1.6 ps) while locked", t, du));
        end

        // ================= C: hand-over up, K from the parameter and from the register ======
        set_ref(279.8, 0.5);     // target between C3/f26 (279.04) and f27 (280.0)
        do_reset();
        wait_lock(40, i_lk);
        override(2, 60);
        wait_code(2, 60, 30, i_ld);
        check(i_ld > 0, "C: override C2/f60 on the bus");
        wait_lock(80, i_lk);
        changes(i_ld, nr - 1);
        check(codes.size() >= 5 && codes[1] == "C2/f61" && codes[2] == "C2/f62" && codes[3] == "C2/f63" &&
              codes[4] == "C3/f24", $sformatf("C: hand-over up C2/f63 -> C3/f24 (64 - K): %s", seq()));
        check(i_lk > 0 && cc(c) == 3 && (f == 26 || f == 27), $sformatf("C: locked at %s", code(c, f)));
        bad = 0;
        for (int i = i_ld + 1; i < nr; i++) if (hchg[i] && hchg[i-1]) bad++;
        check(bad == 0, "C: no bus change at two successive rises after the load");
        // K = 36 from the register: C2/f63 -> C3/f28
        reg_write(3'd4, 16'd36);
        override(2, 61);
        wait_code(2, 61, 30, i_ld);
        rises(12);
        changes(i_ld, nr - 1);
        check(codes.size() >= 4 && codes[2] == "C2/f63" && codes[3] == "C3/f28",
              $sformatf("C: hand-over up with K 36 from register 4: %s", seq()));
        reg_write(3'd4, 16'd40);
        reg_read(3'd4, rd);
        check(rd == 16'd40, "C: register 4 reads back 40");

        // ================= D: hand-over down =================
        set_ref(230.2, 0.5);     // target between C2/f35 (229.6) and f36 (230.4)
        do_reset();
        wait_lock(40, i_lk);
        override(3, 3);
        wait_code(3, 3, 30, i_ld);
        check(i_ld > 0, "D: override C3/f3 on the bus");
        wait_lock(80, i_lk);
        changes(i_ld, nr - 1);
        check(codes.size() >= 5 && codes[1] == "C3/f2" && codes[2] == "C3/f1" && codes[3] == "C3/f0" &&
              codes[4] == "C2/f39", $sformatf("D: hand-over down C3/f0 -> C2/f39 (K - 1): %s", seq()));
        check(i_lk > 0 && cc(c) == 2 && (f == 35 || f == 36), $sformatf("D: locked at %s", code(c, f)));

        // ================= E: loss of lock at a code end, while locked =================
        set_ref(250.0, 0.5);
        do_reset();
        wait_lock(40, i_lk);
        rises(4);
        check(lock && oe, "E: locked before the reference moves");
        set_ref(100.0, 0.5);     // far below the window C1..C3 around centre C2
        wait_code(1, 0, 400, e2);
        check(e2 > 0, "E: walked down to the window's fast end C1/f0");
        bad = 0;
        for (int i = i_lk; i <= e2; i++) if (cc(hc[i]) < 1 || !hlock[i] || !hoe[i]) bad++;
        check(bad == 0, "E: lock and oe held on the walk, coarse code never below C1");
        rises(12);
        // the step to C1/f0 lands at e2; decisions at e2+2 .. e2+7 push outward: lost at e2+7
        bad = 0;
        for (int i = e2; i <= e2 + 6; i++) if (!hlock[i] || !hoe[i]) bad++;
        check(bad == 0, "E: lock and oe held through the first five outward decisions");
        check(!hlock[e2+7] && !hoe[e2+7], "E: lock and oe fall at the sixth outward decision");
        check(hc[e2+8] == hc[e2] && hf[e2+8] == hf[e2] && hc[e2+9] == 8'hFF && hf[e2+9] == 6'h00,
              $sformatf("E: code held 2 cycles, then the measurement code (%s, %s)",
                        code(hc[e2+8], hf[e2+8]), code(hc[e2+9], hf[e2+9])));
        check(!hten[e2+10] && hten[e2+11], "E: tdc_en 2 cycles after the measurement code");
        // T = 100 ps: n 7 -> x 0.625 -> C0/f37; target C0/f34.5
        wait_lock(60, i_lk);
        check(i_lk > 0 && cc(c) == 0 && (f == 34 || f == 35),
              $sformatf("E: re-measured and locked at %s", code(c, f)));
        check(!cal_fail, "E: cal_fail low");

        // ================= F: loss at the window's slow end after an override =================
        set_ref(420.0, 0.5);     // target C5/f34.5, beyond the window C1..C3 of centre C2
        override(2, 60);
        wait_code(2, 60, 30, i_ld);
        wait_code(3, 63, 400, e2);
        check(e2 > 0, "F: walked up to the window's slow end C3/f63");
        bad = 0;
        for (int i = i_ld; i <= e2; i++) if (cc(hc[i]) > 3 || hc[i] == 8'hFF) bad++;
        check(bad == 0, "F: coarse code held within centre + 1");
        rises(12);
        check(hc[e2+9] == 8'hFF && hten[e2+11], "F: lost after 6 outward decisions, measured again");
        wait_lock(60, i_lk);
        check(i_lk > 0 && cc(c) == 5 && (f == 34 || f == 35),
              $sformatf("F: re-measured (n 27 -> C5/f37) and locked at %s", code(c, f)));
        check(!cal_fail, "F: one loss alone leaves cal_fail low");

        // ================= G: override inside and outside the fitted window =================
        set_ref(250.0, 0.5);
        do_reset();
        wait_lock(40, i_lk);
        e0 = ten_cnt;
        override(1, 10);          // CFIT_MIN
        wait_code(1, 10, 30, i_ld);
        rises(6);
        check(i_ld > 0 && !cal_fail, "G: override C1 (CFIT_MIN) accepted");
        check(!hchg[i_ld+1] && hchg[i_ld+2] && cc(hc[i_ld+2]) == 1 && hf[i_ld+2] == 11,
              "G: first step 2 rises after the load, by the decision read then (up)");
        override(6, 50);          // CFIT_MAX
        wait_code(6, 50, 30, i_ld);
        rises(6);
        check(i_ld > 0 && !cal_fail && hchg[i_ld+2] && hf[i_ld+2] == 49,
              "G: override C6 (CFIT_MAX) accepted, tracks down");
        override(0, 20);          // below CFIT_MIN
        wait_code(0, 20, 30, i_ld);
        rises(40);
        bad = 0;
        for (int i = i_ld + 1; i < nr; i++) if (hchg[i] || hoe[i] || hlock[i]) bad++;
        check(i_ld > 0 && cal_fail && bad == 0, "G: override C0 -> cal_fail, code held, oe and lock low");
        override(7, 5);           // above CFIT_MAX
        wait_code(7, 5, 30, i_ld);
        rises(40);
        bad = 0;
        for (int i = i_ld + 1; i < nr; i++) if (hchg[i] || hoe[i] || hlock[i]) bad++;
        check(i_ld > 0 && cal_fail && c == 8'h7F && bad == 0,
              "G: override C7 -> cal_fail, code held, oe and lock low");
        reg_read(3'd7, rd);
        check(rd[14] && rd[12:10] == 3'd7 && !rd[15], $sformatf("G: status shows cal_fail, HOLD (%h)", rd));
        override(3, 12);
        wait_code(3, 12, 30, i_ld);
        rises(2);
        check(i_ld > 0 && !cal_fail, "G: override C3 clears cal_fail");
        wait_lock(30, i_lk);
        check(i_lk > 0, "G: locks after the override");
        check(ten_cnt == e0, "G: no measurement after any override");

        // ================= H: lost reference, 50 ns stop, then a short pulse =================
        rises(10);
        wait_quiet(8, "H");                 // stop after a rise that did not move the bus
        @(negedge ck_div);
        ck_run = 1'b0;
        c_hold = c;
        f_hold = f;
        e0 = nr;
        #200 ref_lost = 1'b1;
        #1 check(!lock, "H: lock output falls at once with ref_lost");
        reg_write(3'd1, 16'h0000);          // hclk keeps running: registers move, codes must not
        reg_write(3'd2, 16'd64);
        #40000;
        check(nr == e0 && c == c_hold && f == f_hold && !lock, "H: no code moves during the stop");
        u_line.force_pd = 1;                // the emptied line reads "too short"
        u_line.bb_q     = 1'b1;
        #500 ref_lost = 1'b0;
        #500 ck_run = 1'b1;
        rises(1);                           // r1
        e1 = nr - 1;
        rises(2);                           // r2, r3
        u_line.force_pd = -1;
        rises(1);
        check(!hchg[e1] && !hchg[e1+1] && !hchg[e1+2],
              "H: decisions of the first 3 rises after the return are blanked");
        check(!hoe[e1] && !hlock[e1], "H: oe and lock low at the first rise after the return");
        wait_lock(20, i_lk);
        check(i_lk > 0 && i_lk - e1 <= 10, $sformatf("H: lock re-qualified %0d rises after the return", i_lk - e1));
        $display("H: lock back %0d ck_div rises after the return", i_lk - e1);
        check(cc(c) == 3 && (f == 8 || f == 9), $sformatf("H: relocked at %s", code(c, f)));
        // short pulse with the clock running
        rises(5);
        wait_quiet(8, "H");
        #300 ref_lost = 1'b1;
        u_line.force_pd = 1;
        #1 check(!lock, "H: lock output falls at once with a short ref_lost pulse");
        e2 = nr;
        rises(2);
        ref_lost = 1'b0;
        e3 = nr;
        rises(3);
        u_line.force_pd = -1;
        rises(1);
        bad = 0;
        for (int i = e2; i < e3 + 3; i++) if (hchg[i]) bad++;
        check(bad == 0, "H: no step while ref_lost is high and for 3 rises after it falls");
        wait_lock(20, i_lk);
        check(i_lk > 0, "H: relocked after the short pulse");

        // ================= I: calibration failure and retry =================
        set_ref(1000.0, 0.6);   // 1 GHz: every tap inside the high time, no low run
        do_reset();
        rises(30);
        at = {};
        for (int i = r_rel; i < nr; i++) if (hten[i]) at.push_back(i);
        check(at.size() >= 3, $sformatf("I: retries (%0d measurements in 30 rises)", at.size()));
        bad = 0;
        for (int j = 1; j < at.size(); j++) if (at[j] - at[j-1] != 8) bad++;
        check(bad == 0, "I: a retry every 8 rises (MEASURE 1, count 2, decode 1, wait 4)");
        check(cal_fail && hcal[at[0] + 4] && !hcal[at[0] + 3], "I: cal_fail set at the first decode");
        bad = 0;
        for (int i = r_rel; i < nr; i++) if (hc[i] != 8'hFF || hf[i] != 6'h00 || hoe[i] || hlock[i]) bad++;
        check(bad == 0, "I: bus stays at the measurement code, oe and lock low");
        set_ref(250.0, 0.5);
        wait_code(2, 47, 20, i_ld);
        check(i_ld > 0 && !hcal[i_ld] && hcal[i_ld-1], "I: valid count on retry loads and clears cal_fail");
        wait_lock(40, i_lk);
        check(i_lk > 0, "I: locks after the retry");
        // other invalid counts: run to the end, n above NMAX, n below NMIN
        for (int j = 0; j < 3; j++) begin
            real t, du;
            t  = (j == 0) ? 600.0 : (j == 1) ? 500.0 : 45.0;
            du = (j == 2) ? 0.3 : 0.5;
            set_ref(t, du);
            do_reset();
            rises(20);
            check(cal_fail && c == 8'hFF && !oe && !lock,
                  $sformatf("I: T %.0f ps duty %.1f (run to the end, n 32 > NMAX, n 3 < NMIN)"
                            , t, du));
        end
        // NMAX raised through register 6 while retrying: T = 500 ps gives n 32 -> C6/f47
        set_ref(500.0, 0.5);
        do_reset();
        rises(10);
        reg_write(3'd6, 16'((32 << 6) | 4));
        wait_code(6, 47, 40, i_ld);
        check(i_ld > 0 && !cal_fail, "I: NMAX 32 from register 6: n 32 loads C6/f47, cal_fail clears");

        // ================= J: registers and status =================
        set_ref(250.0, 0.5);
        do_reset();
        reg_read(3'd0, rd); check(rd == 16'd0, $sformatf("J: reg 0 reads 0 (%0d)", rd));
        reg_read(3'd1, rd); check(rd == 16'd0, $sformatf("J: reg 1 reset 0 (%0d)", rd));
        reg_read(3'd2, rd); check(rd == 16'd64, $sformatf("J: reg 2 K0 reset 64 (%0d)", rd));
        reg_read(3'd3, rd); check(rd == 16'd0, $sformatf("J: reg 3 reserved, reads 0 (%0d)", rd));
        reg_read(3'd4, rd); check(rd == 16'd40, $sformatf("J: reg 4 K reset 40 (%0d)", rd));
        reg_read(3'd5, rd); check(rd == 16'd32, $sformatf("J: reg 5 FMID reset 32 (%0d)", rd));
        reg_read(3'd6, rd); check(rd == 16'((31 << 6) | 4), $sformatf("J: reg 6 NMAX/NMIN reset (%0d)", rd));
        wait_lock(40, i_lk);
        rises(4);
        reg_read(3'd7, rd);
        check(rd[15] && !rd[14] && !rd[13] && rd[12:10] == 3'd5 && rd[8:6] == 3'd2 &&
              (rd[5:0] == 6'd48 || rd[5:0] == 6'd49), $sformatf("J: status page 0 locked, TRACK, C2/f48..49 (%h)", rd));
        reg_write(3'd0, 16'd2);
        reg_read(3'd0, rd); check(rd == 16'd2, "J: reg 0 keeps the page bit, go reads 0");
        reg_read(3'd7, rd);
        check(rd == {1'b1, 3'd2, 6'd47, 6'd16}, $sformatf("J: status page 1: valid, C2, f47, n16 (%h)", rd));
        reg_write(3'd0, 16'd0);
        for (int a = 1; a <= 6; a++) begin
            logic [15:0] v;
            v = 16'(a * 7 + 3);
            reg_write(a[2:0], v);
            reg_read(a[2:0], rd);
            if (a == 3) v = 16'd0;
            check(rd == v, $sformatf("J: reg %0d write/read %0d (%0d)", a, v, rd));
        end
        reg_write(3'd7, 16'hFFFF);
        reg_read(3'd7, rd);
        check(rd[15], "J: status is read-only");

        // ================= K: one-write override =================
        set_ref(250.0, 0.5);
        do_reset();
        wait_lock(40, i_lk);
        rises(2);
        e0 = nr;
        reg_write(3'd1, 16'((2 << 6) | 40));       // codes without go: no load
        rises(12);
        bad = 0;
        for (int i = e0; i < nr; i++) if (cc(hc[i]) != 2 || hf[i] < 48 || hf[i] > 49 || hcal[i]) bad++;
        check(bad == 0, "K: codes written without bit 15 are not loaded");
        reg_read(3'd1, rd);
        check(rd == 16'((2 << 6) | 40), $sformatf("K: register 1 reads the codes (%h)", rd));
        // the write lands at an hclk rise; the load comes at the third ck_div rise after the
        // first rise that sees it, so 3 or 4 rises after the hclk edge
        @(negedge hclk);
        addr  = 3'd1;
        wdata = 16'h8000 | 16'((2 << 6) | 44);
        we    = 1'b1;
        @(posedge hclk);
        e1 = nr;
        @(negedge hclk);
        we    = 1'b0;
        wait_code(2, 44, 10, i_ld);
        check(i_ld > 0 && (i_ld - e1 == 2 || i_ld - e1 == 3),
              $sformatf("K: one write loads C2/f44 at the 3rd or 4th rise after the write (%0d)",
                        i_ld - e1 + 1));
        bad = 0;
        for (int i = e1; i < i_ld; i++) if (cc(hc[i]) != 2 || hf[i] < 48 || hf[i] > 49) bad++;
        check(bad == 0, "K: no other code before the load");
        rises(6);
        check(!cal_fail && hchg[i_ld+2] && !hchg[i_ld+1], "K: tracking (first step 2 rises after the load)");
        reg_read(3'd1, rd);
        check(rd == 16'((2 << 6) | 44), $sformatf("K: bit 15 reads 0 (%h)", rd));
        reg_read(3'd7, rd);
        check(rd[12:10] == 3'd5, $sformatf("K: state TRACK after the one write (%h)", rd));
        // the two-write form (codes, then go in register 0) still works
        reg_write(3'd1, 16'((3 << 6) | 20));
        reg_write(3'd0, 16'd1);
        wait_code(3, 20, 10, i_ld);
        check(i_ld > 0, "K: codes then go in register 0 load C3/f20");
        // from reset, the first write after the hclk reset synchroniser
        do_reset();
        repeat (2) @(posedge hclk);                // the hclk reset synchroniser
        e0 = nr;
        override(2, 50);
        wait_code(2, 50, 12, i_ld);
        check(i_ld > 0 && !cal_fail, $sformatf("K: one write right after reset tracks from C2/f50 (%0d rises)", i_ld - e0));
        wait_lock(60, i_lk);
        // C2/f48 is C3/f8 with the stand-in's 40 fine steps a coarse step
        check(i_lk > 0 && cc(c) == 2 && (f == 48 || f == 49), $sformatf("K: locked at %s after the one write", code(c, f)));

        // ================= L: first code 24 fine steps off =================
        // u_dut2's K0 is 0.625 coarse steps low: n 16 -> x 3.5 -> C3/f32 against a target of
        // C3/f8.2; 16, 8, 4, 2, 1 reaches 31, so it locks as soon as u_dut (1 step off)
        set_ref(250.0, 0.5);
        do_reset();
        codes = {};
        idx = -1;
        idx2 = -1;
        for (int i = 0; i < 60 && (idx < 0 || idx2 < 0); i++) begin
            rises(1);
            if (c2 != 8'hFF && (codes.size() == 0 || code(c2, f2) != codes[codes.size()-1]))
                codes.push_back(code(c2, f2));
            if (lock2 && idx < 0) idx = i;
            if (lock && idx2 < 0) idx2 = i;
        end
        check(codes.size() >= 6 && codes[0] == "C3/f32" && codes[1] == "C3/f16" && codes[2] == "C3/f8" &&
              codes[3] == "C3/f12" && codes[4] == "C3/f10" && codes[5] == "C3/f9",
              $sformatf("L: search from 24 steps off: %s", seq()));
        check(idx >= 0 && idx == idx2,
              $sformatf("L: locks at the same rise as the loop 1 step off (%0d, %0d)", idx, idx2));
        check(cc(c2) == 3 && (f2 == 8 || f2 == 9), $sformatf("L: locked at %s", code(c2, f2)));

        // ================= M: a target no code in the window serves =================
        // the line reads 150 ps short at the detector: every code up to the window's top C3/f63
        // is too short, so TRACK loses lock there, measures again, finds the same count and
        // loses it again; the repeated loss sets cal_fail, which holds through the retries
        set_ref(250.0, 0.5);
        do_reset();
        e0 = nr - 1;
        u_line.extra = -150.0;
        at = {};
        for (int i = 0; i < 400 && at.size() < 4; i++) begin
            rises(1);
            if (tdc_en) at.push_back(nr - 1);
        end
        check(at.size() == 4, $sformatf("M: measured again after each loss (%0d measurements)", at.size()));
        if (at.size() == 4) begin
            bad = 0;
            for (int i = e0; i <= at[1]; i++) if (hcal[i]) bad++;
            check(bad == 0, "M: cal_fail low through the first loss and its re-measure");
            check(hcal[at[2]], "M: cal_fail high by the measurement after the second loss");
            bad = 0;
            for (int i = at[2]; i < nr; i++) if (!hcal[i]) bad++;
            check(bad == 0, "M: cal_fail held through the next valid count, its load and search");
            bad = 0;
            for (int i = e0; i < nr; i++)
                if (hoe[i] || hlock[i] || (hc[i] != 8'hFF && cc(hc[i]) > 3)) bad++;
            check(bad == 0, "M: oe and lock low, coarse code never above the window's top C3");
        end
        u_line.extra = 0.0;
        wait_lock(200, i_lk);
        check(i_lk > 0 && !hcal[i_lk] && hcal[i_lk-1], "M: the line served again: cal_fail falls at lock");
        check(cc(c) == 2 && (f == 48 || f == 49), $sformatf("M: locked at %s", code(c, f)));

        // ================= N: hand-over search, register K 28 against the line's 40 =========
        // C3/f0 (236.8 ps) is C2/f40 on the stand-in, C2/f63 (273.6 ps) is C3/f23
        set_ref(240.4, 0.5);     // target C3/f2.25
        do_reset();
        repeat (2) @(posedge hclk);                // the hclk reset synchroniser
        reg_write(3'd4, 16'd28);
        override(3, 10);         // window C2..C4
        wait_code(3, 10, 30, i_ld);
        wait_lock(60, i_lk);
        rises(6);
        check(i_lk > 0 && lock && cc(c) == 3 && (f == 2 || f == 3), $sformatf("N: locked at %s with K 28", code(c, f)));
        set_ref(235.0, 0.5);     // target C2/f38.9
        wait_code(2, 27, 40, idx);
        check(idx > 0, "N: hand-over down C3/f0 -> C2/f27 (K - 1 with K 28)");
        rises(16);
        if (idx > 0) check_search(idx, 235.0, "N down, K 28");
        check(cc(c) == 2 && (f == 38 || f == 39), $sformatf("N down, K 28: settled at %s", code(c, f)));
        set_ref(274.4, 0.5);     // target C3/f23.5
        wait_code(3, 36, 120, idx);
        check(idx > 0, "N: hand-over up C2/f63 -> C3/f36 (64 - K with K 28)");
        rises(16);
        if (idx > 0) check_search(idx, 274.4, "N up, K 28");
        check(cc(c) == 3 && (f == 23 || f == 24), $sformatf("N up, K 28: settled at %s", code(c, f)));

        // ================= O: register K 56, status, the cut at f0 and f63 =================
        set_ref(272.8, 0.5);     // target C2/f62.5
        do_reset();
        repeat (2) @(posedge hclk);                // the hclk reset synchroniser
        reg_write(3'd4, 16'd56);
        override(2, 55);         // window C1..C3
        wait_code(2, 55, 30, i_ld);
        wait_lock(60, i_lk);
        rises(6);
        check(i_lk > 0 && lock && cc(c) == 2 && (f == 62 || f == 63), $sformatf("O: locked at %s with K 56", code(c, f)));
        set_ref(276.0, 0.5);     // target C3/f24.5
        wait_code(3, 8, 40, idx);
        check(idx > 0, "O: hand-over up C2/f63 -> C3/f8 (64 - K with K 56)");
        // pause ck_div inside the search: the status shows it
        rises(3);
        @(negedge ck_div);
        ck_run = 1'b0;
        #60000 reg_read(3'd7, rd);
        check(rd[9] && rd[12:10] == 3'd5 && rd[15], $sformatf("O: status page 0 shows the search in TRACK, locked (%h)", rd));
        ck_run = 1'b1;
        rises(16);
        if (idx > 0) check_search(idx, 276.0, "O up, K 56");
        check(cc(c) == 3 && (f == 24 || f == 25), $sformatf("O up, K 56: settled at %s", code(c, f)));
        #60000 reg_read(3'd7, rd);
        check(!rd[9] && rd[15], $sformatf("O: status shows no search once it ended (%h)", rd));
        set_ref(232.0, 0.5);     // target C2/f36.8
        wait_code(2, 55, 120, idx);
        check(idx > 0, "O: hand-over down C3/f0 -> C2/f55 (K - 1 with K 56)");
        rises(16);
        if (idx > 0) check_search(idx, 232.0, "O down, K 56");
        check(cc(c) == 2 && (f == 36 || f == 37), $sformatf("O down, K 56: settled at %s", code(c, f)));

        // the period steps back right after each hand-over, so the search pushes against the
        // fine end it started from: cut at C3/f0, then (after the hand-over down) at C2/f63
        e0 = nr;
        set_ref(276.0, 0.5);
        wait_code(3, 8, 120, e1);
        set_ref(232.0, 0.5);
        wait_code(2, 55, 20, e2);
        set_ref(276.0, 0.5);
        wait_code(3, 8, 20, e3);
        rises(16);
        check(e1 > 0 && e2 == e1 + 8 && e3 == e2 + 8,
              $sformatf("O: hand-overs 8 rises apart: C3/f8, C2/f55, C3/f8 (%0d, %0d)", e2 - e1, e3 - e2));
        if (e1 > 0 && e2 == e1 + 8 && e3 == e2 + 8) begin
            bad = 0;
            for (int i = e1; i < e2; i++) if (cc(hc[i]) != 3 || (i >= e1 + 2 && hf[i] != 0)) bad++;
            check(bad == 0, "O: search cut at C3/f0, no hand-over inside it");
            bad = 0;
            for (int i = e1; i < e1 + 7; i++) if (hcs[i] != hc[e1-1] || hfs[i] != hf[e1-1]) bad++;
            check(bad == 0 && hcs[e1+7] == hc[e1+7] && hfs[e1+7] == 6'd0,
                  $sformatf("O: slave held at %s, takes C3/f0 at the size-1 step", code(hc[e1-1], hf[e1-1])));
            bad = 0;
            for (int i = e2; i < e3; i++) if (cc(hc[i]) != 2 || (i >= e2 + 2 && hf[i] != 63)) bad++;
            check(bad == 0, "O: search cut at C2/f63, no hand-over inside it");
            bad = 0;
            for (int i = e2; i < e2 + 7; i++) if (cc(hcs[i]) != 3 || hfs[i] != 0) bad++;
            check(bad == 0 && hcs[e2+7] == hc[e2+7] && hfs[e2+7] == 6'd63,
                  "O: slave held at C3/f0, takes C2/f63 at the size-1 step");
            check_search(e3, 276.0, "O up after the cuts");
            bad = 0;
            for (int i = e0; i < nr; i++) if (!hlock[i] || !hoe[i]) bad++;
            check(bad == 0, "O: lock and oe held through the cut searches");
        end

        // ================= global monitors =================
        check(off_edge == 0, $sformatf("bus, tdc_en and oe change only at ck_div rises (%0d off)", off_edge));
        check(illegal == 0, $sformatf("coarse bus always thermometer or the measurement code (%0d bad)", illegal));
        check(oe_bad == 0, $sformatf("oe never rises without lock (%0d)", oe_bad));
        check(apart == 0, $sformatf("slave's bus apart from the masters' exactly while a search runs (%0d rises off)", apart));

        $display("tb_loop done");
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "tb_loop: %0d failed", failed);
        $finish;
    end
endmodule
