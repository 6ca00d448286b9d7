// =============================================================================
// talvo_seq_cosim.sv : d_cosim wrapper of the sequencer
// =============================================================================

`timescale 1ns / 1ps

// One input vector and one output vector, because the co-simulation bridge
// maps ports by position.
module talvo_seq_cosim (
    input  wire [2:0] inputs,   // {clk, rst_n, pg}
    output wire [0:0] outputs   // {ready}
);

    talvo_seq sequencer (
        .clk   (inputs[2]),
        .rst_n (inputs[1]),
        .pg    (inputs[0]),
        .ready (outputs[0])
    );

endmodule
