// =============================================================================
// talvo_seq.sv : wake-up sequencer raising READY on good power
// =============================================================================

`timescale 1ns / 1ps

module talvo_seq (
    input  logic clk,
    input  logic rst_n,
    input  logic pg,
    output logic ready
);

    localparam logic [3:0] GOOD_CLOCKS = 4'd8;

    logic       pg_sampled;
    logic [3:0] count;
    logic [3:0] count_next;

    // good-clock counter
    always_comb begin
        if (!pg_sampled)
            count_next = 4'd0;
        else if (count == GOOD_CLOCKS)
            count_next = GOOD_CLOCKS;
        else
            count_next = count + 4'd1;
    end

    // READY is set only while pg still reads high at the setting edge, so a pg
    // that falls after the eighth sample cannot raise READY for one clock.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pg_sampled <= 1'b0;
            count      <= 4'd0;
            ready      <= 1'b0;
        end else begin
            pg_sampled <= pg;
            count      <= count_next;
            if (!pg_sampled && !pg)
                ready <= 1'b0;
            else if (count_next == GOOD_CLOCKS && pg)
                ready <= 1'b1;
        end
    end

endmodule
