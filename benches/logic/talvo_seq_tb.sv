// =============================================================================
// talvo_seq_tb.sv : self-checking sequencer testbench against a reference
// =============================================================================

`timescale 1ns / 1ps

module talvo_seq_tb;

    localparam int PERIOD      = 1000;
    localparam int GOOD_CLOCKS = 8;
    localparam int RANDOM_RUNS = 400;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic pg = 1'b0;
    logic ready;

    int failures = 0;
    int checks = 0;

    talvo_seq dut (.clk(clk), .rst_n(rst_n), .pg(pg), .ready(ready));

    always #(PERIOD / 2) clk = ~clk;

    // -------------------------------------------------------------------------
    // Reference
    // -------------------------------------------------------------------------

    // READY rises once pg has read high at nine edges in a row (eight whole
    // clocks), clears at the second of two low reads and at once on reset.
    int  high_run = 0;
    int  edges_since_reset = 0;
    logic previous_low = 1'b0;
    logic expected = 1'b0;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            high_run          <= 0;
            edges_since_reset <= 0;
            previous_low      <= 1'b0;
            expected          <= 1'b0;
        end else begin
            edges_since_reset <= edges_since_reset + 1;
            high_run          <= pg ? high_run + 1 : 0;
            previous_low      <= !pg;
            if (pg && high_run + 1 >= GOOD_CLOCKS + 1)
                expected <= 1'b1;
            else if (!pg && (previous_low || edges_since_reset == 0))
                expected <= 1'b0;
        end
    end

    // compare a quarter period after each edge and while reset is held
    always @(posedge clk) begin
        #(PERIOD / 4);
        check("clocked");
    end

    task automatic check(input string where);
        checks++;
        if (ready !== expected) begin
            failures++;
            $display("mismatch (%s) at %0t ns: ready %b, expected %b", where, $time, ready, expected);
        end
    endtask

    // -------------------------------------------------------------------------
    // Stimulus helpers
    // -------------------------------------------------------------------------

    // pg moves at a given share of the period after a rising edge
    task automatic pg_after_edge(input logic level, input int share_percent);
        @(posedge clk);
        #(PERIOD * share_percent / 100);
        pg = level;
    endtask

    task automatic wait_edges(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic restart;
        pg = 1'b0;
        #(PERIOD / 3);
        rst_n = 1'b0;
        #(PERIOD);
        check("reset");
        rst_n = 1'b1;
    endtask

    task automatic wake_up;
        pg_after_edge(1'b1, 90);
        wait_edges(GOOD_CLOCKS + 2);
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------

    initial begin : cases
        int seed;
        int share;

        seed = 20260;

        // power-on reset
        #(PERIOD * 2);
        check("power-on");
        rst_n = 1'b1;

        // wake-up, READY after pg plus nine edges at most
        wake_up();
        if (ready !== 1'b1) begin
            failures++;
            $display("READY not raised %0d edges after pg", GOOD_CLOCKS + 2);
        end

        // one low read only, at several phases: READY holds
        for (int share = 10; share <= 90; share += 20) begin
            pg_after_edge(1'b0, share);
            pg_after_edge(1'b1, share - 5);
            wait_edges(GOOD_CLOCKS + 2);
        end

        // low across exactly two edges, at several phases: READY clears at the second
        for (int share = 10; share <= 90; share += 20) begin
            pg_after_edge(1'b0, share);
            wait_edges(1);
            pg_after_edge(1'b1, share - 5);
            wait_edges(GOOD_CLOCKS + 2);
        end

        // pg high from before edge 1 until just after edge 8: READY stays low
        restart();
        pg_after_edge(1'b1, 95);
        wait_edges(GOOD_CLOCKS - 1);
        pg_after_edge(1'b0, 5);
        wait_edges(4);
        if (ready !== 1'b0) begin
            failures++;
            $display("READY rose after only %0d good clocks", GOOD_CLOCKS - 1);
        end

        // enable falls while ready: READY clears without a clock
        wake_up();
        #(PERIOD / 3);
        rst_n = 1'b0;
        #1;
        check("asynchronous reset");
        #(PERIOD);
        rst_n = 1'b1;

        // random pg with fixed seed, moving between edges
        for (int run = 0; run < RANDOM_RUNS; run++) begin
            share = 5 + $unsigned($random(seed)) % 90;
            pg_after_edge($unsigned($random(seed)) % 4 != 0, share);
            if ($unsigned($random(seed)) % 50 == 0)
                restart();
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
