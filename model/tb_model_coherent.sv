// The model on a coherent record of full-scale held samples at any clock period, set by plusargs.
`timescale 1ns/1ps

module tb_model_coherent;

    localparam real PEAK          = 0.55;       // differential, V
    localparam real COMMON_MODE   = 0.6;
    localparam real PI            = 3.14159265358979323846;
    localparam real INPUT_STEP_NS = 0.01;
    localparam real WINDOW_NS     = 10.0;       // fine input steps either side of a rising edge
    localparam real UPDATE_NS     = 5.0;        // the record reads the trajectory, not the output

    real  period_ns, read_ns, frequency_ghz, first_edge_ns;
    int   samples, cycles, warmup;
    logic clk = 1'b0;
    real  inp = COMMON_MODE, inn = COMMON_MODE;
    real  held;
    logic cmp;

    sampler_model #(.UPDATE_NS(UPDATE_NS)) dut (
        .clk(clk), .inp(inp), .inn(inn), .trim(6'd0), .swap(1'b0), .cmp_en(1'b0),
        .held(held), .cmp(cmp)
    );

    function automatic int common_divisor(input int a, input int b);
        int rest;
        while (b != 0) begin
            rest = a % b;
            a = b;
            b = rest;
        end
        common_divisor = a;
    endfunction

    // RECORD SETTINGS
    initial begin
        if (!$value$plusargs("period_ns=%f", period_ns) || !$value$plusargs("read_ns=%f", read_ns)
            || !$value$plusargs("samples=%d", samples) || !$value$plusargs("cycles=%d", cycles)
            || !$value$plusargs("warmup=%d", warmup))
            $fatal(1, "tb_model_coherent: +period_ns, +read_ns, +samples, +cycles and +warmup are needed");
        if (period_ns <= 2.0 || read_ns <= 0.0 || read_ns >= period_ns / 2.0)
            $fatal(1, "tb_model_coherent: a read %0.3f ns into the hold of a %0.3f ns period", read_ns, period_ns);
        if (samples < 8 || cycles < 1 || 2 * cycles >= samples || common_divisor(samples, cycles) != 1)
            $fatal(1, "tb_model_coherent: %0d cycles in %0d samples is not a coherent record", cycles, samples);
        if (warmup < 1)
            $fatal(1, "tb_model_coherent: at least one warm-up conversion is needed");
        frequency_ghz = cycles / (samples * period_ns);
        first_edge_ns = period_ns / 2.0 + 0.5;
    end

    // CLOCK
    // Edges at the midpoints of the decks' 1 ns source edges, high for half the period.
    initial begin
        #0;
        #(first_edge_ns);
        forever begin
            clk = 1'b1;
            #(period_ns / 2.0);
            clk = 1'b0;
            #(period_ns / 2.0);
        end
    end

    // INPUT
    // The sine is refreshed every 10 ps within 10 ns of each rising edge, where the model samples
    // it, and once a period elsewhere. The steps lie on the same grid in every period, so the lag
    // that they leave is one constant delay and adds no spur.
    task automatic set_input();
        inp = COMMON_MODE + PEAK / 2.0 * $sin(2.0 * PI * frequency_ghz * $realtime);
        inn = COMMON_MODE - PEAK / 2.0 * $sin(2.0 * PI * frequency_ghz * $realtime);
    endtask

    initial begin
        int steps;
        #0;
        steps = $rtoi(2.0 * WINDOW_NS / INPUT_STEP_NS + 0.5);
        #(first_edge_ns - WINDOW_NS);
        forever begin
            for (int step = 0; step < steps; step++) begin
                set_input();
                #(INPUT_STEP_NS);
            end
            set_input();
            #(period_ns - 2.0 * WINDOW_NS);
        end
    end

    // RECORD
    // Each sample is the model's hold trajectory at the read instant, so it does not depend on
    // the update step or on the order of events at that instant.
    initial begin
        string path;
        int    handle;
        #0;
        if (!$value$plusargs("held_file=%s", path))
            $fatal(1, "tb_model_coherent: no +held_file=FILE given");
        handle = $fopen(path, "w");
        if (handle == 0)
            $fatal(1, "tb_model_coherent: cannot write %s", path);
        #(first_edge_ns + warmup * period_ns + read_ns);
        for (int k = 0; k < samples; k++) begin
            $fdisplay(handle, "%.9e", dut.trajectory(dut.start, dut.target, $realtime - dut.start_time));
            #(period_ns);
        end
        $fclose(handle);
        $display("samples = %0d", samples);
        $finish;
    end

endmodule
