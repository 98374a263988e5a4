// Real-number model of the ERIPS channel: one held differential output a frame.
`timescale 1ns/1ps

module erips_model (
    input  logic rs,
    input  logic sn2,
    input  logic sense_en,
    input  logic test_en,
    input  logic test_pol,
    input  real  xs,          // sensor change, fF
    output real  y,           // held differential output, mV
    output int   frames       // held outputs so far
);

    localparam real TEST_CHARGE = 50.0;  // fF of sensor change that Ctest gives with the full step

    // PARAMETERS
    // Read at time zero from the file named by +erips_params=..., one "name value" line each.
    // Every one comes from block simulations at the corner being modelled.
    real gs;     // sensor gain, mV/fF
    real gt;     // test gain, mV/fF
    real k2;     // 1/fF
    real k3;     // 1/fF^2
    real y0;     // offset, mV
    real r;      // share of the previous output left after reset
    real noise;  // input-referred noise of one held sample, fF rms
    int  seed;

    // FRAME STATE
    real xs_step;
    real xt_step;
    real e;
    real y_last;
    logic stepped;

    initial begin
        read_parameters();
        y = y0;
        y_last = y0;
        frames = 0;
        stepped = 1'b0;
    end

    // STEP
    // ROT, REF and the test drives step at the start of SN2; the sensor moves only with SENSE_EN.
    always @(posedge sn2) begin
        xs_step = sense_en ? xs : 0.0;
        xt_step = test_en ? (test_pol ? TEST_CHARGE : -TEST_CHARGE) : 0.0;
        stepped = 1'b1;
    end

    // HOLD
    // The track switch opens at the end of SN2, and the output holds until the next one. A fall
    // from an unknown level at power-up is no frame.
    always @(negedge sn2) if (stepped) begin
        stepped = 1'b0;
        e = noise * gaussian();
        y = gs * xs_step * (1.0 + k2 * xs_step + k3 * xs_step * xs_step) + gt * xt_step
            + y0 + r * (y_last - y0) + gs * e;
        y_last = y;
        frames = frames + 1;
    end

    // NOISE
    // Box-Muller on the seeded generator, so a record repeats from its seed.
    function automatic real uniform();
        return (($unsigned($random(seed)) % 32'd16777216) + 0.5) / 16777216.0;
    endfunction

    function automatic real gaussian();
        real u1, u2;
        u1 = uniform();
        u2 = uniform();
        return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * 3.14159265358979 * u2);
    endfunction

    // PARAMETER FILE
    task automatic read_parameters();
        string path, name, line;
        real value;
        int fd, count, seen;
        if (!$value$plusargs("erips_params=%s", path))
            $fatal(1, "erips_model: no +erips_params=FILE");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "erips_model: cannot open %s", path);
        seen = 0;
        while ($fgets(line, fd) > 0) begin
            count = $sscanf(line, "%s %f", name, value);
            if (count == -1 || line == "\n")
                continue;
            if (count != 2)
                $fatal(1, "erips_model: %s: cannot read '%s'", path, line);
            if (name == "gs") begin gs = value; seen |= 1; end
            else if (name == "gt") begin gt = value; seen |= 2; end
            else if (name == "k2") begin k2 = value; seen |= 4; end
            else if (name == "k3") begin k3 = value; seen |= 8; end
            else if (name == "y0") begin y0 = value; seen |= 16; end
            else if (name == "r") begin r = value; seen |= 32; end
            else if (name == "noise") begin noise = value; seen |= 64; end
            else if (name == "seed") begin seed = int'(value); seen |= 128; end
            else $fatal(1, "erips_model: %s: unknown parameter %s", path, name);
        end
        $fclose(fd);
        if (seen != 255)
            $fatal(1, "erips_model: %s lacks a parameter (found mask %0d of 255)", path, seen);
        if (noise < 0.0 || gs <= 0.0 || gt <= 0.0)
            $fatal(1, "erips_model: %s: gains must be positive and noise not negative", path);
    endtask

endmodule
