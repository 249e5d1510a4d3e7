// The model on the SFDR record: 64 held samples of a full-scale 484.375 kHz input, noise off by plusarg.
`timescale 1ns/1ps

module tb_model_record;

    localparam real FREQUENCY_GHZ = 484.375e-6;
    localparam real PEAK          = 0.55;       // differential, V
    localparam real COMMON_MODE   = 0.6;
    localparam real PI            = 3.14159265358979323846;
    localparam int  SAMPLES       = 64;
    localparam real FIRST_READ_NS = 6980.0;
    localparam real INPUT_STEP_NS = 0.01;

    logic clk = 1'b0;
    real  inp = COMMON_MODE, inn = COMMON_MODE;
    real  held;
    logic cmp;

    sampler_model dut (
        .clk(clk), .inp(inp), .inn(inn), .trim(6'd0), .swap(1'b0), .cmp_en(1'b0),
        .held(held), .cmp(cmp)
    );

    // CLOCK
    // Edges at the midpoints of the deck's 1 ns source edges: rising at 500.5 ns + k us.
    initial begin
        #500.5;
        forever begin
            clk = 1'b1;
            #500.0;
            clk = 1'b0;
            #500.0;
        end
    end

    // INPUT
    // The sine is refreshed every 10 ps, so the value that the model samples is at most 10 ps
    // old (17 uV at the steepest point).
    initial begin
        forever begin
            inp = COMMON_MODE + PEAK / 2.0 * $sin(2.0 * PI * FREQUENCY_GHZ * $realtime);
            inn = COMMON_MODE - PEAK / 2.0 * $sin(2.0 * PI * FREQUENCY_GHZ * $realtime);
            #(INPUT_STEP_NS);
        end
    end

    // RECORD
    initial begin
        string path;
        int    handle;
        if (!$value$plusargs("held_file=%s", path))
            $fatal(1, "tb_model_record: no +held_file=FILE given");
        handle = $fopen(path, "w");
        if (handle == 0)
            $fatal(1, "tb_model_record: cannot write %s", path);
        #(FIRST_READ_NS);
        for (int k = 0; k < SAMPLES; k++) begin
            $fdisplay(handle, "%.9e", held);
            #1000.0;
        end
        $fclose(handle);
        $display("samples = %0d", SAMPLES);
        $finish;
    end

endmodule
