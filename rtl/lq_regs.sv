// lq_regs: host register block, hclk domain only. It never moves a code: everything it holds
// reaches ck_div through two-flop synchronisers in lq_logic and acts there.
//
//  addr  write                                   read
//   0    bit 0: go (self-clearing; toggles go_t)  {14'b0, page, 1'b0}
//        bit 1: status page select (held)
//   1    {go, 6'b0, C[2:0], f[5:0]} override      {7'b0, C[2:0], f[5:0]}
//        codes; go (bit 15, self-clearing) toggles
//        go_t in the same write
//   2    K0[11:0]   offset, Q.6 coarse steps       same
//   3    reserved (ignored)                      0
//   4    K[6:0]     fine steps per coarse step     same
//                   (the decode's scale and the
//                   hand-over search's first code)
//   5    FMID[5:0]  fine preset at mid-step        same
//   6    {NMAX[5:0], NMIN[5:0]}  valid counts      same
//   7    read-only status                          page 0: st0, page 1: st1 (see lq_logic)
//
// rdata is a combinational read of the register that addr selects. The status words arrive
// already synchronised to hclk, bit by bit (quasi-static: a read while they change can mix old
// and new bits; read twice when that matters).
`timescale 1ps / 1ps
module lq_regs #(
    parameter logic [11:0] K0_RST   = 12'd64,
    parameter logic [6:0]  K_RST    = 7'd40,
    parameter logic [5:0]  FMID_RST = 6'd32,
    parameter logic [5:0]  NMIN_RST = 6'd4,
    parameter logic [5:0]  NMAX_RST = 6'd31
) (
    input  logic        hclk,
    input  logic        rst_n,    // synchronised to hclk
    input  logic [2:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,
    input  logic [15:0] st0,      // status page 0, synchronised to hclk
    input  logic [15:0] st1,      // status page 1, synchronised to hclk
    output logic        go_t,     // toggles on each go write
    output logic [2:0]  ov_c,
    output logic [5:0]  ov_f,
    output logic [11:0] k0,
    output logic [6:0]  k,
    output logic [5:0]  fmid,
    output logic [5:0]  nmin,
    output logic [5:0]  nmax
);
    logic page;

    always_ff @(posedge hclk or negedge rst_n) begin
        if (!rst_n) begin
            go_t <= 1'b0;
            page <= 1'b0;
            ov_c <= 3'd0;
            ov_f <= 6'd0;
            k0   <= K0_RST;
            k    <= K_RST;
            fmid <= FMID_RST;
            nmin <= NMIN_RST;
            nmax <= NMAX_RST;
        end else if (we) begin
            case (addr)
                3'd0: begin
                    if (wdata[0]) go_t <= !go_t;
                    page <= wdata[1];
                end
                3'd1: begin
                    {ov_c, ov_f} <= wdata[8:0];
                    if (wdata[15]) go_t <= !go_t;
                end
                3'd2: k0   <= wdata[11:0];
                3'd4: k    <= wdata[6:0];
                3'd5: fmid <= wdata[5:0];
                3'd6: {nmax, nmin} <= wdata[11:0];
                default: ;  // 3 reserved, 7 status: read-only
            endcase
        end
    end

    always_comb begin
        case (addr)
            3'd0:    rdata = {14'd0, page, 1'b0};
            3'd1:    rdata = {7'd0, ov_c, ov_f};
            3'd2:    rdata = {4'd0, k0};
            3'd3:    rdata = 16'd0;
            3'd4:    rdata = {9'd0, k};
            3'd5:    rdata = {10'd0, fmid};
            3'd6:    rdata = {4'd0, nmax, nmin};
            default: rdata = page ? st1 : st0;
        endcase
    end
endmodule
