// lq_logic started in lock for d_cosim
`timescale 1ps / 1ps
module lq_cosim_track (
    input  logic [56:25] din_hi,   // din[56:25]: tdc_q[31:0]
    input  logic [24:0]  din_lo,   // din[24:0]
    output logic [47:32] dout_hi,  // dout[47:32]: rdata
    output logic [31:0]  dout_lo   // dout[31:0]
);
    logic [56:0] din;
    logic [47:0] dout;
    logic        held_high = 1'b1;

    // Keep the pins and their two-port order of rtl/cosim/lq_cosim.sv.

    assign din                = {din_hi, din_lo};
    assign {dout_hi, dout_lo} = dout;

    // Hold the logic's rst_n high, because the deck's reset pulse (which the core's divider and
    // reference detector need) would clear the preset state. Pass ref_lost only once the deck's
    // rst_n (din[2]) is high: from uic the reference detector's output pulses for about 3 ps at
    // the start, which would set the blanking flag and drop lock.
    lq_logic u_logic (
        .ck_div(din[0]), .hclk(din[1]), .rst_n(held_high), .bb_q(din[3]), .ref_lost(din[4] && din[2]),
        .we(din[5]), .addr(din[8:6]), .wdata(din[24:9]), .tdc_q(din[56:25]),
        .c(dout[21:14]), .f(dout[27:22]), .cs(dout[13:6]), .fs(dout[5:0]), .tdc_en(dout[28]),
        .oe(dout[29]), .lock(dout[30]), .cal_fail(dout[31]), .rdata(dout[47:32])
    );

    // read the start code, coarse and fine in decimal, from lq_start.txt in the run folder
    integer file, got, start_c, start_f;

    initial begin
        file = $fopen("lq_start.txt", "r");
        if (file == 0) $fatal(1, "lq_cosim_track: no lq_start.txt");
        got = $fscanf(file, "%d %d", start_c, start_f);
        $fclose(file);
        if (got != 2 || start_c < 0 || start_c > 7 || start_f < 0 || start_f > 63)
            $fatal(1, "lq_cosim_track: lq_start.txt must hold a coarse code 0..7 and a fine code 0..63");

        // reset synchronisers released, lost-reference flag and go pipeline clear
        u_logic.rck_m    = 1'b1;
        u_logic.rst_ck_n = 1'b1;
        u_logic.rh_m     = 1'b1;
        u_logic.rst_h_n  = 1'b1;
        u_logic.blank    = 1'b0;
        u_logic.rl_2     = 1'b0;
        u_logic.rl_1     = 1'b0;
        u_logic.go_m     = 1'b0;
        u_logic.go_d     = 1'b0;
        u_logic.go_s     = 1'b0;
        u_logic.go_p     = 1'b0;
        u_logic.st_m     = 32'd0;
        u_logic.st_h     = 32'd0;

        // registers and their ck_div copies at their reset values
        u_logic.u_regs.go_t = 1'b0;
        u_logic.u_regs.page = 1'b0;
        u_logic.u_regs.ov_c = 3'd0;
        u_logic.u_regs.ov_f = 6'd0;
        u_logic.u_regs.k0   = u_logic.K0;
        u_logic.u_regs.k    = u_logic.K;
        u_logic.u_regs.fmid = u_logic.FMID;
        u_logic.u_regs.nmin = u_logic.NMIN;
        u_logic.u_regs.nmax = u_logic.NMAX;
        u_logic.cfg_m = {3'd0, 6'd0, u_logic.K0, u_logic.K, u_logic.FMID, u_logic.NMIN, u_logic.NMAX};
        u_logic.cfg_s = u_logic.cfg_m;

        // decoder idle
        u_logic.u_dec.q_r     = 32'h0;
        u_logic.u_dec.ncap    = 1'b0;
        u_logic.u_dec.xcap    = 1'b0;
        u_logic.u_dec.n       = 6'd0;
        u_logic.u_dec.found   = 1'b0;
        u_logic.u_dec.x_r     = 14'sd0;
        u_logic.u_dec.nok_r   = 1'b0;
        u_logic.u_dec.reach_r = 1'b0;
        u_logic.u_dec.span_r  = 1'b0;
        u_logic.u_dec.s_r     = 6'd0;

        // sequencer in TRACK with oe high, as after SEARCH and lock
        u_logic.u_seq.state     = 3'd5;
        u_logic.u_seq.wcnt      = 2'd1;
        u_logic.u_seq.ssize     = 5'd0;
        u_logic.u_seq.hsearch   = 1'b0;
        u_logic.u_seq.lost_once = 1'b0;
        u_logic.u_seq.fail_loss = 1'b0;
        u_logic.u_seq.tdc_en    = 1'b0;
        u_logic.u_seq.cal_fail  = 1'b0;
        u_logic.u_seq.oe        = 1'b1;

        // bus and window at the start code; fresh set, so that the decision read at the first
        // ck_div rise (taken before any cycle of the run) is not used
        u_logic.u_track.c_code = start_c[2:0];
        u_logic.u_track.centre = start_c[2:0];
        u_logic.u_track.c_bus  = 8'((9'd1 << start_c[2:0]) - 9'd1);
        u_logic.u_track.f_bus  = start_f[5:0];
        u_logic.u_track.cs_bus = u_logic.u_track.c_bus;
        u_logic.u_track.fs_bus = start_f[5:0];
        u_logic.u_track.mcode  = 1'b0;
        u_logic.u_track.fresh  = 1'b1;

        // lock qualified
        u_logic.u_lock.last_up = 1'b0;
        u_logic.u_lock.run     = 2'd3;
        u_logic.u_lock.endcnt  = 3'd0;
        u_logic.u_lock.lock    = 1'b1;

        $display("lq_cosim_track: preset in TRACK and lock at C%0d f%0d", start_c, start_f);
    end
endmodule
