// Self-checking testbench of the sampler model against the values of tests/cases/model_params.txt.
`timescale 1ns/1ps

module tb_sampler_model;

    // VALUES OF THE PARAMETER FILE
    localparam real GAIN        = 1.0 - 1.5e-2;
    localparam real OFFSET      = 3.0e-3;
    localparam real SLEW        = 2.0e-3;       // V/ns
    localparam real TAU_NS      = 20.0;
    localparam real DELAY_NS    = 15.0;
    localparam real OVERSHOOT   = 0.1e-3;       // V per ns of slew
    localparam real SLOW_TAU_NS = 25.0;
    localparam real RESIDUE     = 0.1;
    localparam real NOISE       = 150.0e-6;

    logic       clk = 1'b0;
    real        inp = 0.6, inn = 0.6;
    logic [5:0] trim = 6'd0;
    logic       swap = 1'b0, cmp_en = 1'b0;
    real        held;
    logic       cmp;
    int         errors = 0;

    // The early case reads tests/cases/model_params_early.txt, the same values with the sampling
    // instant 0.5 ns ahead of the edge, where a hold starts at the edge itself.
    real        aperture_ns, start_ns;
    initial begin
        aperture_ns = $test$plusargs("early") ? -0.5 : 2.0;
        start_ns    = aperture_ns > 0.0 ? aperture_ns : 0.0;
    end

    sampler_model dut (
        .clk(clk), .inp(inp), .inn(inn), .trim(trim), .swap(swap), .cmp_en(cmp_en),
        .held(held), .cmp(cmp)
    );

    // CLOCK
    // Rising edges at 500 ns + k us, so every hold is 500 ns.
    always #500 clk = ~clk;

    task automatic set_input(input real differential);
        inp = 0.6 + differential / 2.0;
        inn = 0.6 - differential / 2.0;
    endtask

    task automatic check(input string what, input real got, input real expected, input real tolerance);
        if (got - expected > tolerance || expected - got > tolerance) begin
            errors++;
            $display("FAIL %s: %.6f mV, expected %.6f mV", what, got * 1.0e3, expected * 1.0e3);
        end
    endtask

    // One conversion with its inputs set in the track before it. The held output is read 480 ns
    // into the hold, 50 ps after the model's update on its 0.1 ns grid.
    task automatic convert(input real differential, input logic [5:0] code, output real value);
        @(negedge clk);
        set_input(differential);
        trim = code;
        @(posedge clk);
        #(480.05);
        value = held;
    endtask

    task automatic decide(input logic [5:0] code, input logic swapped, input logic enabled, output logic decision);
        real ignored;
        swap   = swapped;
        cmp_en = enabled;
        convert(0.0, code, ignored);
        @(negedge clk);
        #1;
        decision = cmp;
    endtask

    initial begin : checks
        real value, expected, previous, start, tail, slew_ns, late, sum, sum_squares, sigma;
        logic decision;

        if (!$test$plusargs("model_noise_off")) begin
            // NOISE
            // 400 holds at zero input. The sample sigma of 400 draws is within 15% of the true one
            // by more than four standard errors.
            sum = 0.0;
            sum_squares = 0.0;
            for (int k = 0; k < 400; k++) begin
                convert(0.0, 6'd0, value);
                sum += value - OFFSET;
                sum_squares += (value - OFFSET) ** 2;
            end
            sigma = $sqrt(sum_squares / 400.0 - (sum / 400.0) ** 2);
            check("noise sigma", sigma, NOISE, 0.15 * NOISE);
            $display("noise_uv = %.2f", sigma * 1.0e6);
        end else begin
            // GAIN AND OFFSET
            convert(0.4, 6'd0, value);
            check("held at +0.4 V", value, GAIN * 0.4 + OFFSET, 1.0e-6);
            convert(-0.3, 6'd0, value);
            check("held at -0.3 V", value, -GAIN * 0.3 + OFFSET, 1.0e-6);
            convert(0.0, 6'd0, value);
            check("held at 0 V", value, OFFSET, 1.0e-6);

            // APERTURE
            // The input steps from 0.1 V to 0.2 V 0.2 ns before and 0.2 ns after the sampling
            // instant.
            for (int late = 0; late < 2; late++) begin
                @(negedge clk);
                set_input(0.1);
                trim = 6'd0;
                #(500.0 + aperture_ns + (late ? 0.2 : -0.2));
                set_input(0.2);
                #(480.05 - aperture_ns - (late ? 0.2 : -0.2));
                expected = GAIN * (late ? 0.1 : 0.2) + OFFSET;
                check(late ? "input step after the aperture" : "input step before the aperture", held, expected, 1.0e-6);
            end

            // TRIM STEPS
            convert(0.0, 6'b000001, value);
            check("code +1", value, OFFSET + 1.1e-3, 1.0e-6);
            convert(0.0, 6'b100001, value);
            check("code -1", value, OFFSET - 0.9e-3, 1.0e-6);
            convert(0.0, 6'b000101, value);
            check("code +5", value, OFFSET + 5.5e-3, 1.0e-6);
            convert(0.0, 6'b110000, value);
            check("code -16", value, OFFSET - 14.4e-3, 1.0e-6);
            convert(0.0, 6'b100000, value);
            check("code -0", value, OFFSET, 1.0e-6);

            // TRACK RESIDUE
            convert(0.3, 6'd0, value);
            previous = GAIN * 0.3 + OFFSET;
            @(negedge clk);
            #1;
            check("track residue", held, RESIDUE * previous, 1.0e-6);

            // DEAD TIME, SLEW AND SETTLING
            // A 0.5 V input from that residue: the output waits for the dead time, slews until
            // 40 mV (slew times tau) is left, and the rest decays with tau. The slow term adds
            // OVERSHOOT times the slew time times (exp(-t / SLOW_TAU_NS) - exp(-t / TAU_NS)).
            start    = RESIDUE * previous;
            expected = GAIN * 0.5 + OFFSET;
            tail     = SLEW * TAU_NS;
            slew_ns  = (expected - start - tail) / SLEW;
            set_input(0.5);
            trim = 6'd0;
            @(posedge clk);
            #(start_ns + 14.05);
            check("dead time, 14 ns after sampling", held, start, 1.0e-6);
            #(51.0);
            check("slewing, 65 ns after sampling", held, start + SLEW * (65.0 - DELAY_NS), 1.0e-6);
            #(100.0);
            check("slewing, 165 ns after sampling", held, start + SLEW * (165.0 - DELAY_NS), 1.0e-6);
            #(85.0);
            late = 250.0 - DELAY_NS - slew_ns;
            check("overshoot, 250 ns after sampling", held, expected - tail * $exp(-late / TAU_NS)
                  + OVERSHOOT * slew_ns * ($exp(-late / SLOW_TAU_NS) - $exp(-late / TAU_NS)), 1.0e-6);
            #(150.0);
            late = 400.0 - DELAY_NS - slew_ns;
            check("slow decay, 400 ns after sampling", held, expected - tail * $exp(-late / TAU_NS)
                  + OVERSHOOT * slew_ns * ($exp(-late / SLOW_TAU_NS) - $exp(-late / TAU_NS)), 1.0e-6);
            @(negedge clk);
            #1;
            check("track output", held, RESIDUE * expected, 1.0e-6);

            // COMPARATOR
            // Held outputs of +7.4, -0.6 and -11.4 mV against a 2 mV comparator offset.
            decide(6'b000100, 1'b0, 1'b1, decision);
            if (decision !== 1'b1) begin errors++; $display("FAIL cmp at +7.4 mV, swap low: %b", decision); end
            decide(6'b000100, 1'b1, 1'b1, decision);
            if (decision !== 1'b0) begin errors++; $display("FAIL cmp at +7.4 mV, swap high: %b", decision); end
            decide(6'b100100, 1'b0, 1'b1, decision);
            if (decision !== 1'b1) begin errors++; $display("FAIL cmp at -0.6 mV, swap low: %b", decision); end
            decide(6'b100100, 1'b1, 1'b1, decision);
            if (decision !== 1'b1) begin errors++; $display("FAIL cmp at -0.6 mV, swap high: %b", decision); end
            decide(6'b110000, 1'b0, 1'b1, decision);
            if (decision !== 1'b0) begin errors++; $display("FAIL cmp at -11.4 mV, swap low: %b", decision); end
            decide(6'b110000, 1'b1, 1'b1, decision);
            if (decision !== 1'b1) begin errors++; $display("FAIL cmp at -11.4 mV, swap high: %b", decision); end
            decide(6'b000100, 1'b0, 1'b0, decision);
            if (decision !== 1'b0) begin errors++; $display("FAIL cmp disabled: %b", decision); end
        end

        $display("errors = %0d", errors);
        if (errors != 0)
            $fatal(1, "tb_sampler_model: %0d errors", errors);
        $finish;
    end

endmodule
