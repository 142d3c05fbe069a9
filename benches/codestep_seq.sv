// codestep_seq: code-bus sequencer of the code-step bench
`timescale 1ps / 1ps

// The rows come from codestep_seq.hex in the run folder (benches/codestep.py writes it); row 0
// is the bus during and after reset, and each ck_div rise moves to the next row until the last.
// d_cosim's Icarus shim numbers a port's pins from its highest bit, so the deck lists rst_n
// before ck_div, and tdc_en, oe, f[5:0], c[7:0] in that order.
module codestep_seq (
    input  logic [1:0]  din,    // [1] rst_n, [0] ck_div
    output logic [15:0] dout    // [15] tdc_en, [14] oe, [13:8] f, [7:0] c
);
    localparam int ROWS = 128;

    logic [15:0] rows [0:ROWS-1];
    logic [6:0]  row;

    // read the sequence from the run folder
    initial $readmemh("codestep_seq.hex", rows);

    // step on each ck_div rise, hold the last row
    always_ff @(posedge din[0] or negedge din[1]) begin
        if (!din[1])
            row <= 7'd0;
        else if (row != 7'(ROWS - 1))
            row <= row + 7'd1;
    end

    assign dout = rows[row];
endmodule
