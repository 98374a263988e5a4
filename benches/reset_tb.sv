// Reset test of the sequencer from an unknown state, with CLK running and held low and high.
`timescale 1ns/1ps

module reset_tb;

    localparam int  CASES = 3;                  // CLK running, held low, held high
    localparam int  OUTPUTS = 6;
    localparam real HALF = 125.0;               // 4 MHz CLK
    localparam real SAMPLE = 62.5;              // 12 ns off the CLK edges, as they start below

    logic [CASES-1:0] clk = 3'b100;
    logic [CASES-1:0] rst_n;
    logic [CASES-1:0] running = 3'b001;
    logic test = 1'b0;
    logic [OUTPUTS-1:0] outputs [CASES];

    genvar c;
    generate
        for (c = 0; c < CASES; c++) begin : dut
            sequencer sequencer (
                .clk(clk[c]), .rst_n(rst_n[c]), .test(test),
                .rs(outputs[c][0]), .sn2(outputs[c][1]), .sense_en(outputs[c][2]),
                .test_en(outputs[c][3]), .test_pol(outputs[c][4]), .refresh(outputs[c][5])
            );
        end
    endgenerate

    always #(HALF) clk = clk ^ running;

    // UNKNOWN OUTPUTS
    // An output counts once for its case, however many samples find it X or Z.
    bit unknown [CASES][OUTPUTS];
    int samples = 0;

    function automatic string case_name(int index);
        case (index)
            0: return "CLK running";
            1: return "CLK held low";
            default: return "CLK held high";
        endcase
    endfunction

    function automatic string output_name(int index);
        case (index)
            0: return "RS";
            1: return "SN2";
            2: return "SENSE_EN";
            3: return "TEST_EN";
            4: return "TEST_POL";
            default: return "REFRESH";
        endcase
    endfunction

    // Icarus 13 gives $isunknown of a bit of an unpacked array element as 1 whatever its value,
    // so each bit is compared with 0 and 1 instead.
    function automatic bit known(logic value);
        return value === 1'b0 || value === 1'b1;
    endfunction

    task automatic sample(string phase);
        samples++;
        for (int i = 0; i < CASES; i++)
            for (int k = 0; k < OUTPUTS; k++)
                if (!known(outputs[i][k]) && !unknown[i][k]) begin
                    unknown[i][k] = 1'b1;
                    $display("UNKNOWN %0t: %s, %s: %s is %b", $realtime, case_name(i), phase, output_name(k),
                             outputs[i][k]);
                end
    endtask

    task automatic sample_for(real duration, string phase);
        repeat (int'(duration / SAMPLE)) begin
            sample(phase);
            #(SAMPLE);
        end
    endtask

    // SEQUENCE
    // Every flip-flop starts unknown with RST_N high. RST_N is asserted 11 ns after a CLK edge,
    // so no sample meets an edge.
    int count;

    initial begin
        $timeformat(-9, 1, " ns", 0);
        rst_n = '1;
        #1011;
        rst_n = '0;
        #1;
        sample_for(500.0, "RST_N asserted");
        rst_n = '1;
        sample_for(500.0, "RST_N released");
        running = '1;
        sample_for(3000.0, "after the release with every CLK running");

        count = 0;
        foreach (unknown[i, k])
            count += unknown[i][k];
        $display("outputs = %0d", CASES * OUTPUTS);
        $display("samples = %0d", samples);
        $display("unknown = %0d", count);
        $display("end of run");
        $finish;
    end

endmodule
