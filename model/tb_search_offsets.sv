// Trimmed offsets of the search around the model, over a grid of offsets or drawn instances.
`timescale 1ns/1ps

module tb_search_offsets;

    localparam real PERIOD = 1000.0;
    localparam real READ_NS = 480.0;
    localparam real LIMIT_MV = 1.5;         // offset_trimmed of the specification
    localparam int  TIMEOUT_HOLDS = 20;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       cmp;
    logic [5:0] trim;
    logic       swap, cmp_en, busy, done;
    real        inp = 0.6, inn = 0.6;       // inputs shorted
    real        held;

    trim_search search (
        .clk(clk), .rst_n(rst_n), .start(start), .cmp(cmp),
        .trim(trim), .swap(swap), .cmp_en(cmp_en), .busy(busy), .done(done)
    );

    sampler_model #(.UPDATE_NS(470.0)) sampler (
        .clk(clk), .inp(inp), .inn(inn), .trim(trim), .swap(swap), .cmp_en(cmp_en),
        .held(held), .cmp(cmp)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    function automatic int code_value(input logic [5:0] code);
        return code[5] ? -int'(code[4:0]) : int'(code[4:0]);
    endfunction

    function automatic real magnitude(input real x);
        return (x < 0.0) ? -x : x;
    endfunction

    // FIGURES
    int  searches = 0;
    int  above_limit = 0;
    real worst = -1.0;
    real worst_amplifier, worst_comparator;
    int  worst_code;
    int  handle = 0;

    // ONE SEARCH
    // Returns the held output at the final code, the model's noise off.
    task automatic trimmed(input real amplifier_mv, input real comparator_mv, output real offset_mv,
                           output int code);
        @(negedge clk);
        sampler.set_mismatch(amplifier_mv, comparator_mv);
        start = 1'b1;
        @(posedge clk);
        #1;
        if (busy !== 1'b1)
            $fatal(1, "tb_search_offsets: the search did not start at %0t", $time);
        @(negedge clk);
        start = 1'b0;
        fork : watchdog
            wait (busy === 1'b0);
            begin
                #(TIMEOUT_HOLDS * PERIOD);
                $fatal(1, "tb_search_offsets: the search did not end within %0d holds", TIMEOUT_HOLDS);
            end
        join_any
        disable watchdog;
        #(READ_NS);
        if (done !== 1'b1 || (^trim) === 1'bx)
            $fatal(1, "tb_search_offsets: done %b, trim %b after the search", done, trim);
        code      = code_value(trim);
        offset_mv = held * 1.0e3;
    endtask

    task automatic record(input real amplifier_mv, input real comparator_mv);
        real offset_mv;
        int  code;
        trimmed(amplifier_mv, comparator_mv, offset_mv, code);
        searches++;
        if (magnitude(offset_mv) > LIMIT_MV)
            above_limit++;
        if (magnitude(offset_mv) > worst) begin
            worst            = magnitude(offset_mv);
            worst_amplifier  = amplifier_mv;
            worst_comparator = comparator_mv;
            worst_code       = code;
        end
        if (handle != 0)
            $fwrite(handle, "%.6f %.6f %0d %.6f\n", amplifier_mv, comparator_mv, code, offset_mv);
    endtask

    // OFFSETS
    real lsb_mv, range_mv, amplifier_sigma, comparator_sigma;
    int  count, seed;
    string path;

    // The comparator offsets of the grid, in LSB: the fractions of a step that decide how each
    // polarity rounds, and two larger ones that move the two polarities far apart in the array.
    real comparator_lsb [10] = '{0.0, 0.125, 0.25, 0.375, 0.5, 0.625, 0.75, 0.875, 4.3, -7.9};

    initial begin
        #1;
        lsb_mv   = (sampler.trim_mv(6'b011111) - sampler.trim_mv(6'b111111)) / 62.0;
        range_mv = sampler.trim_mv(6'b011111);
        if (-sampler.trim_mv(6'b111111) < range_mv)
            range_mv = -sampler.trim_mv(6'b111111);
        if (!(lsb_mv > 0.0) || !(range_mv > 0.0))
            $fatal(1, "tb_search_offsets: the parameter file gives no trim range");

        if ($value$plusargs("trimmed_file=%s", path)) begin
            handle = $fopen(path, "w");
            if (handle == 0)
                $fatal(1, "tb_search_offsets: cannot write %0s", path);
        end

        repeat (2) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;

        if ($value$plusargs("instances=%d", count)) begin
            // INSTANCES
            // Amplifier and comparator offsets drawn from zero-mean normal distributions with a
            // fixed seed.
            if (!$value$plusargs("amplifier_sigma_mv=%f", amplifier_sigma) ||
                !$value$plusargs("comparator_sigma_mv=%f", comparator_sigma) ||
                !$value$plusargs("seed=%d", seed))
                $fatal(1, "tb_search_offsets: instances need +amplifier_sigma_mv, +comparator_sigma_mv and +seed");
            if (count < 1 || amplifier_sigma < 0.0 || comparator_sigma < 0.0)
                $fatal(1, "tb_search_offsets: %0d instances with sigmas %f and %f mV", count,
                       amplifier_sigma, comparator_sigma);
            for (int k = 0; k < count; k++) begin
                real amplifier_mv, comparator_mv;
                amplifier_mv  = amplifier_sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
                comparator_mv = comparator_sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
                record(amplifier_mv, comparator_mv);
            end
        end else begin
            // GRID
            // Amplifier offsets in twentieths of an LSB across the range, wherever
            // |amplifier| + |comparator| stays inside it.
            for (int j = 0; j < 10; j++) begin
                real comparator_mv;
                comparator_mv = comparator_lsb[j] * lsb_mv;
                for (int i = -40 * 20; i <= 40 * 20; i++) begin
                    real amplifier_mv;
                    amplifier_mv = i * lsb_mv / 20.0;
                    if (magnitude(amplifier_mv) + magnitude(comparator_mv) <= range_mv)
                        record(amplifier_mv, comparator_mv);
                end
            end
        end

        if (handle != 0)
            $fclose(handle);
        if (searches == 0)
            $fatal(1, "tb_search_offsets: no search was run");
        $display("lsb_mv = %.4f", lsb_mv);
        $display("range_mv = %.3f", range_mv);
        $display("searches = %0d", searches);
        $display("above_limit = %0d", above_limit);
        $display("worst_amplifier_mv = %.4f", worst_amplifier);
        $display("worst_comparator_mv = %.4f", worst_comparator);
        $display("worst_code = %0d", worst_code);
        $display("worst_trimmed_mv = %.4f", worst);
        $finish;
    end

endmodule
