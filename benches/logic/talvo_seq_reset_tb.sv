// =============================================================================
// talvo_seq_reset_tb.sv : sequencer reset test from unknown and wrong states
// =============================================================================

`timescale 1ns / 1ps

`include "talvo_seq_wrong_state.svh"

module talvo_seq_reset_tb;

    localparam int PERIOD = 1000;

    logic clk = 1'b0;
    logic rst_n;
    logic pg;
    logic ready;

    int unknown_outputs = 0;
    int reset_failures = 0;

    talvo_seq dut (.clk(clk), .rst_n(rst_n), .pg(pg), .ready(ready));

    always #(PERIOD / 2) clk = ~clk;

    // every output sample after the first reset must be known
    logic reset_seen = 1'b0;
    always @(negedge clk)
        if (reset_seen && $isunknown(ready))
            unknown_outputs++;

    task automatic expect_low(input string where);
        if (ready !== 1'b0) begin
            reset_failures++;
            $display("%s: ready is %b at %0t ns", where, ready, $time);
        end
    endtask

    initial begin
        // registers power up unknown, inputs unknown
        rst_n = 1'bx;
        pg = 1'bx;
        #(PERIOD * 2 + 100);

        // reset with the clock running
        rst_n = 1'b0;
        #1;
        reset_seen = 1'b1;
        expect_low("unknown power-up, in reset");
        pg = 1'b0;
        #(PERIOD * 3);
        rst_n = 1'b1;
        #(PERIOD * 3);
        expect_low("after reset, pg low");

        // wrong power-up state, ready = 1 and count = 8, then reset
        `TALVO_SEQ_WRONG_STATE(dut)
        rst_n = 1'b0;
        #1;
        expect_low("wrong power-up state, in reset");
        #(PERIOD * 2);

        // released with pg high: READY needs its eight good clocks again
        pg = 1'b1;
        #(PERIOD / 3);
        rst_n = 1'b1;
        repeat (8) begin
            @(posedge clk);
            #(PERIOD / 4);
            expect_low("fewer than eight good clocks after reset");
        end
        repeat (2) @(posedge clk);
        #(PERIOD / 4);
        if (ready !== 1'b1) begin
            reset_failures++;
            $display("READY not raised after reset and good power");
        end

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("reset_failures = %0d", reset_failures);
        $finish;
    end

endmodule
