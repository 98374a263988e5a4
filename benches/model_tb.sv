// Testbench that runs the channel model over a staircase, one level a frame.
`timescale 1ns/1ps

module model_tb;

    localparam real CLK_PERIOD = 250.0;  // ns
    localparam real RELEASE = 1600.0;    // ns, 25 ns before a rising CLK edge
    localparam int  MAX_FRAMES = 8192;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic test = 1'b0;
    logic rs, sn2, sense_en, test_en, test_pol, refresh;
    real  xs = 0.0;
    real  y;
    int   frames;
    real  levels[$];

    sequencer sequencer (.clk, .rst_n, .test, .rs, .sn2, .sense_en, .test_en, .test_pol, .refresh);
    erips_model model (.rs, .sn2, .sense_en, .test_en, .test_pol, .xs, .y, .frames);

    // CLOCK
    // A rising edge at 1625 ns starts frame 0, as in the channel benches.
    initial begin
        #(RELEASE + 25.0 - 2.0 * CLK_PERIOD);
        forever begin
            clk = 1'b1;
            #(CLK_PERIOD / 2.0) clk = 1'b0;
            #(CLK_PERIOD / 2.0);
        end
    end

    // STAIRCASE
    initial begin
        string path;
        int fd;
        real level;
        if (!$value$plusargs("staircase=%s", path))
            $fatal(1, "model_tb: no +staircase=FILE");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "model_tb: cannot open %s", path);
        while ($fscanf(fd, "%f", level) == 1)
            levels.push_back(level);
        if (!$feof(fd))
            $fatal(1, "model_tb: %s: unreadable line after %0d levels", path, levels.size());
        $fclose(fd);
        if (levels.size() == 0 || levels.size() > MAX_FRAMES)
            $fatal(1, "model_tb: %s holds %0d levels", path, levels.size());

        xs = levels[0];
        #(RELEASE) rst_n = 1'b1;

        // The sensor moves 20 ns into each frame's RS.
        #45.0;
        for (int frame = 1; frame < levels.size(); frame++) begin
            #1000.0 xs = levels[frame];
        end
    end

    // HELD OUTPUTS
    always @(frames) begin
        if (frames > 0)
            $display("model frame %0d y = %.9g", frames - 1, y);
        if (frames == levels.size() && frames > 0)
            $finish;
    end

    initial begin
        #(RELEASE + 1000.0 * (MAX_FRAMES + 4));
        $fatal(1, "model_tb: %0d of %0d frames held", frames, levels.size());
    end

endmodule
