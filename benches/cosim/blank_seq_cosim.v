// Sequencer netlist for d_cosim
`timescale 1ns / 1ps
module blank_seq_cosim (
    input  CLK,
    input  STIM,
    input  RST_N,
    output SER,
    output SER_B,
    output RST,
    output RST_B,
    output FAST
);

    blank_seq core (
        .CLK(CLK), .STIM(STIM), .RST_N(RST_N),
        .SER(SER), .SER_B(SER_B), .RST(RST), .RST_B(RST_B), .FAST(FAST)
    );

endmodule
