// Frame sequencer for the ERIPS readout, with the TEST synchroniser and the test pattern.
`timescale 1ns/1ps

module sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic test,
    output logic rs,
    output logic sn2,
    output logic sense_en,
    output logic test_en,
    output logic test_pol,
    output logic refresh
);

    // TICK COUNTER
    // The counter resets to the last tick, so the first edge after reset starts tick 0.
    logic [1:0] tick;
    logic [1:0] tick_next;
    logic       frame_start;

    assign tick_next   = tick + 2'd1;
    assign frame_start = (tick_next == 2'd0);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tick <= 2'd3;
            rs   <= 1'b1;
            sn2  <= 1'b0;
        end else begin
            tick <= tick_next;
            rs   <= (tick_next == 2'd0) || (tick_next == 2'd1);
            sn2  <= (tick_next == 2'd3);
        end
    end

    // CMFB REFRESH
    // High in the second half of tick 0, and at every low half of CLK while reset holds RS, so the
    // common-mode loops are near their level when the first frame starts. It ends on the rising
    // edge that starts tick 1, where no other switch moves. The low half of CLK gates it: the
    // registered terms change only after a rising edge, when CLK already blocks the gate.
    assign refresh = rs & ~clk & (tick != 2'd1);

    // TEST SYNCHRONISER
    logic test_meta;
    logic test_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            test_meta <= 1'b0;
            test_sync <= 1'b0;
        end else begin
            test_meta <= test;
            test_sync <= test_meta;
        end
    end

    // TEST PATTERN
    // The pattern index is 0 in the first test frame of a stretch and wraps after 15.
    logic [3:0] pattern;
    logic [3:0] pattern_next;

    assign pattern_next = test_en ? pattern + 4'd1 : 4'd0;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pattern  <= 4'd0;
            test_en  <= 1'b0;
            sense_en <= 1'b1;
            test_pol <= 1'b0;
        end else if (frame_start) begin
            if (test_sync) begin
                pattern  <= pattern_next;
                test_en  <= 1'b1;
                sense_en <= 1'b0;
                test_pol <= ~pattern_next[3];
            end else begin
                pattern  <= 4'd0;
                test_en  <= 1'b0;
                sense_en <= 1'b1;
                test_pol <= 1'b0;
            end
        end
    end

endmodule
