// Self-checking testbench of the sequencer driving the real-number model of the channel.
`timescale 1ns/1ps

module sequencer_tb;

    // Edge j is the j-th rising CLK edge after RST_N is released, so e0 is the first one after the
    // release and ends the reset. Frame n runs from e(4n) to e(4n+4), and its tick k from e(4n+k)
    // to e(4n+k+1). A change of TEST between e(j-1) and ej acts at frame n, the first with
    // 4n > j + 1; a change before e0 counts as j = 0.

    localparam real HALF = 125.0;               // 4 MHz CLK
    localparam real SENSOR_FF = 30.0;           // sensor change in sense frames
    localparam real OUTPUT_LEAD = 10.0;         // held output sampled this long before e(4n+7)
    localparam real TIME_LIMIT = 2.0e6;         // 2 ms, the stimulus ends at 0.77 ms
    localparam int  PATTERN_FRAMES = 16;
    localparam int  FRAMES = 2048;              // frames the stimulus may reach
    localparam int  REPORTED = 20;              // failures printed in full

    // TEST changes near both CLK edges and in the middle of each half
    function automatic real offset(int index);
        case (index)
            0: return 0.5;
            1: return 62.0;
            2: return 124.5;
            3: return 125.5;
            4: return 188.0;
            default: return 249.5;
        endcase
    endfunction

    logic clk = 1'b0;
    logic rst_n;
    logic test;
    logic rs, sn2, sense_en, test_en, test_pol, refresh;
    real  xs = SENSOR_FF;
    real  y;
    int   held;

    sequencer dut (
        .clk(clk), .rst_n(rst_n), .test(test),
        .rs(rs), .sn2(sn2), .sense_en(sense_en), .test_en(test_en), .test_pol(test_pol),
        .refresh(refresh)
    );

    erips_model model (
        .rs(rs), .sn2(sn2), .sense_en(sense_en), .test_en(test_en), .test_pol(test_pol),
        .xs(xs), .y(y), .frames(held)
    );

    always #(HALF) clk = ~clk;

    initial begin
        #(TIME_LIMIT);
        $fatal(1, "sequencer_tb: time-out at %0t, the stimulus never ended", $realtime);
    end

    // COUNTS
    int checks = 0;
    int failures = 0;
    int captures = 0;

    task automatic fail(string text);
        failures++;
        if (failures <= REPORTED)
            $display("FAIL %0t: %s", $realtime, text);
        else if (failures == REPORTED + 1)
            $display("FAIL further failures are counted, not printed");
    endtask

    // FRAME STATE
    bit   armed = 1'b0;             // RST_N has been asserted once
    bit   released = 1'b0;
    bit   in_reset = 1'b1;          // until e0
    int   edges = 0;                // rising CLK edges since the release
    int   edge_index = -1;          // the latest of them
    bit   changes [FRAMES];         // TEST takes a new level at this frame
    bit   levels [FRAMES];          // and this is the level
    bit   frame_test [FRAMES];      // expected mode of each frame
    int   frame_index [FRAMES];     // its place in the test pattern
    real  pattern [PATTERN_FRAMES];
    string capture_dir;

    always @(negedge rst_n) armed = 1'b1;
    always @(posedge rst_n) if (armed) released = 1'b1;

    task automatic start_frame(int n);
        bit previous;
        if (n >= FRAMES)
            $fatal(1, "sequencer_tb: frame %0d is beyond the bench's %0d", n, FRAMES);
        previous = (n > 0) ? frame_test[n - 1] : 1'b0;
        frame_test[n] = changes[n] ? levels[n] : previous;
        if (!frame_test[n])
            frame_index[n] = 0;
        else if (previous)
            frame_index[n] = (frame_index[n - 1] + 1) % PATTERN_FRAMES;
        else
            frame_index[n] = 0;
    endtask

    // STIMULUS HELPERS
    task automatic set_test(logic level);
        int j, n;
        test = level;
        j = edges;
        n = (j + 1) / 4 + 1;
        if (n >= FRAMES)
            $fatal(1, "sequencer_tb: frame %0d is beyond the bench's %0d", n, FRAMES);
        changes[n] = 1'b1;
        levels[n] = level;
    endtask

    // Waits for the start of tick k of frame n and then for the offset.
    task automatic at_tick(int n, int k, real offset);
        if (edges > 4 * n + k)
            $fatal(1, "sequencer_tb: stimulus for frame %0d tick %0d comes too late", n, k);
        wait (edges > 4 * n + k);
        #(offset);
    endtask

    // CHECKS
    function automatic string context_text();
        if (in_reset)
            return "reset";
        return $sformatf("frame %0d tick %0d", edge_index / 4, edge_index % 4);
    endfunction

    task automatic expect_level(string name, logic got, logic want);
        checks++;
        if (got !== want)
            fail($sformatf("%s: %s is %b, expected %b", context_text(), name, got, want));
    endtask

    task automatic check_reset(bit high_half);
        expect_level("RS", rs, 1'b1);
        expect_level("SN2", sn2, 1'b0);
        expect_level("TEST_EN", test_en, 1'b0);
        expect_level("REFRESH", refresh, !high_half);
    endtask

    task automatic check_tick(bit high_half);
        int n, k;
        bit testing;
        n = edge_index / 4;
        k = edge_index % 4;
        testing = frame_test[n];
        expect_level("RS", rs, k < 2);
        expect_level("SN2", sn2, k == 3);
        expect_level("REFRESH", refresh, k == 0 && !high_half);
        expect_level("TEST_EN", test_en, testing);
        expect_level("SENSE_EN", sense_en, !testing);
        if (testing)
            expect_level("TEST_POL", test_pol, frame_index[n] < PATTERN_FRAMES / 2);
    endtask

    // HELD OUTPUT AND CAPTURES
    // Frame n's output is held from the fall of its SN2 at e(4n+4) and sampled before e(4n+7),
    // where the tester samples it.
    task automatic take_output();
        int n, p, fd;
        string path;
        n = (edge_index - 6) / 4;
        checks++;
        if (held != n + 1)
            fail($sformatf("frame %0d: the model holds %0d outputs, expected %0d", n, held, n + 1));
        if (!frame_test[n])
            return;
        p = frame_index[n];
        pattern[p] = y;
        if (p != PATTERN_FRAMES - 1)
            return;

        path = $sformatf("%s/pattern_%03d.txt", capture_dir, captures);
        fd = $fopen(path, "w");
        if (fd == 0)
            $fatal(1, "sequencer_tb: cannot write %s", path);
        for (int i = 0; i < PATTERN_FRAMES; i++)
            $fwrite(fd, "%s %.6f\n", (i < PATTERN_FRAMES / 2) ? "pos" : "neg", pattern[i]);
        $fclose(fd);
        captures++;
    endtask

    // TICK CHECKER
    always @(posedge clk) begin
        if (released) begin
            edge_index = edges;
            edges++;
            in_reset = 1'b0;
            if (edge_index % 4 == 0)
                start_frame(edge_index / 4);
            #1   check_tick(1'b1);
            #59  check_tick(1'b1);
            #64  check_tick(1'b1);
            #2   check_tick(1'b0);
            #64  check_tick(1'b0);
            #(2 * HALF - OUTPUT_LEAD - 190) check_tick(1'b0);
            if (edge_index % 4 == 2 && edge_index >= 6)
                take_output();
        end else if (armed) begin
            #1   check_reset(1'b1);
            #59  check_reset(1'b1);
            #64  check_reset(1'b1);
            #2   check_reset(1'b0);
            #64  check_reset(1'b0);
            #50  check_reset(1'b0);
        end
    end

    // REFRESH EDGES
    // Between the samples: REFRESH rises only while CLK is low, in reset or in tick 0, and falls
    // only at a rising CLK edge.
    always @(posedge refresh) if (armed) begin
        checks++;
        if (clk !== 1'b0 || !(in_reset || edge_index % 4 == 0))
            fail($sformatf("%s: REFRESH rises with CLK at %b", context_text(), clk));
    end

    always @(negedge refresh) if (armed) begin
        checks++;
        if (clk !== 1'b1)
            fail($sformatf("%s: REFRESH falls with CLK at %b", context_text(), clk));
    end

    // STIMULUS
    // Each stretch of TEST rises and falls at its own tick and offset, so over the stretches
    // both edges meet every tick at every offset. The stretches run from 12 to 40 frames, which
    // cuts patterns in either half and repeats some, and the gaps from 1 to 4 frames.
    int frame;
    int position;

    initial begin
        $timeformat(-9, 1, " ns", 0);
        if (!$value$plusargs("captures=%s", capture_dir))
            $fatal(1, "sequencer_tb: no +captures=FOLDER");
        test = 1'b0;
        rst_n = 1'b1;
        #10 rst_n = 1'b0;

        // TEST high in reset, released in the high half of CLK
        #500 set_test(1'b1);
        #390 rst_n = 1'b1;
        at_tick(20, 2, offset(1));
        set_test(1'b0);
        frame = 23;

        for (int i = 0; i < 24; i++) begin
            at_tick(frame, i % 4, offset((i / 4) % 6));
            set_test(1'b1);
            frame += 12 + (7 * i) % 29;
            position = (5 * i + 3) % 24;
            at_tick(frame, position % 4, offset(position / 4));
            set_test(1'b0);
            frame += 1 + i % 4;
        end

        // pulses of one CLK period at each tick
        for (int k = 0; k < 4; k++) begin
            at_tick(frame, k, offset(1));
            set_test(1'b1);
            at_tick(frame + (k + 1) / 4, (k + 1) % 4, offset(1));
            set_test(1'b0);
            frame += 3;
        end

        // notches of one CLK period at each tick inside a stretch
        at_tick(frame, 0, offset(4));
        set_test(1'b1);
        for (int k = 0; k < 4; k++) begin
            frame += 5;
            at_tick(frame, k, offset(4));
            set_test(1'b0);
            at_tick(frame + (k + 1) / 4, (k + 1) % 4, offset(4));
            set_test(1'b1);
        end
        frame += 20;
        at_tick(frame, 1, offset(0));
        set_test(1'b0);

        // the last outputs
        at_tick(frame + 4, 0, offset(0));
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("captures = %0d", captures);
        $display("end of run");
        $finish;
    end

endmodule
