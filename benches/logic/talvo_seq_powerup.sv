// =============================================================================
// talvo_seq_powerup.sv : sequencer wrapper that powers up in a wrong state
// =============================================================================

`timescale 1ns / 1ps

`include "talvo_seq_wrong_state.svh"

// Bench wrapper for the input-ramp deck. When VOUT first reaches the cells'
// working level, every register that is not held in reset wakes up with
// ready = 1 and count = 8, the worst state a flop could power up in.
module talvo_seq_powerup (
    input  wire [3:0] inputs,   // {clk, rst_n, pg, powered}
    output wire [0:0] outputs   // {ready}
);

    talvo_seq sequencer (
        .clk   (inputs[3]),
        .rst_n (inputs[2]),
        .pg    (inputs[1]),
        .ready (outputs[0])
    );

    always @(posedge inputs[0]) begin
        if (inputs[2] === 1'b1) begin
            `TALVO_SEQ_WRONG_STATE(sequencer)
        end
    end

endmodule
