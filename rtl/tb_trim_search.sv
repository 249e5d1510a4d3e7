// Self-checking testbench for the trim search around the real-number sampler model.
`timescale 1ns/1ps

module tb_trim_search;

    localparam real PERIOD = 1000.0;
    localparam int  SEARCH_HOLDS = 14;
    localparam real READ_NS = 480.0;        // held output read this far into a hold

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       cmp;
    logic       model_cmp;
    logic       override = 1'b0;            // the bench drives cmp after a search
    logic       override_value = 1'b0;
    logic [5:0] trim;
    logic       swap, cmp_en, busy, done;
    real        inp = 0.6, inn = 0.6;       // inputs shorted
    real        held;

    real lsb_mv;                            // mean step of the model's array
    real range_mv;                          // |amplifier| + |comparator| offset the trim covers
    real hold_ns;                           // sampling instant to comparator decision

    int  busy_holds = 0;
    int  errors = 0;
    int  cases = 0;
    real worst = 0.0;

    trim_search dut (
        .clk(clk), .rst_n(rst_n), .start(start), .cmp(cmp),
        .trim(trim), .swap(swap), .cmp_en(cmp_en), .busy(busy), .done(done)
    );

    sampler_model #(.UPDATE_NS(470.0)) sampler (
        .clk(clk), .inp(inp), .inn(inn), .trim(trim), .swap(swap), .cmp_en(cmp_en),
        .held(held), .cmp(model_cmp)
    );

    always #(PERIOD / 2.0) clk = ~clk;
    assign cmp = override ? override_value : model_cmp;

    function automatic int code_value(input logic [5:0] code);
        return code[5] ? -int'(code[4:0]) : int'(code[4:0]);
    endfunction

    function automatic logic [5:0] code_bits(input int value);
        return (value < 0) ? {1'b1, 5'(-value)} : {1'b0, 5'(value)};
    endfunction

    function automatic real magnitude(input real x);
        return (x < 0.0) ? -x : x;
    endfunction

    function automatic real smaller(input real a, input real b);
        return (a < b) ? a : b;
    endfunction

    // PROTOCOL MONITOR
    always @(posedge clk) begin
        #2;
        if (rst_n) begin
            if (cmp_en !== busy) begin
                errors++;
                $display("protocol: cmp_en %b with busy %b at %0t", cmp_en, busy, $time);
            end
            if (busy === 1'b1 && done !== 1'b0) begin
                errors++;
                $display("protocol: done high while busy at %0t", $time);
            end
            if (busy !== 1'b1 && swap !== 1'b0) begin
                errors++;
                $display("protocol: swap high while idle at %0t", $time);
            end
            if ((^{trim, swap, cmp_en, busy, done}) === 1'bx) begin
                errors++;
                $display("protocol: unknown output at %0t %b %b %b %b %b", $time, trim, swap, cmp_en, busy, done);
            end
        end
    end

    always @(posedge clk) begin
        #1;
        if (busy === 1'b1)
            busy_holds++;
    end

    // REFERENCE SEARCH
    // Decides as the model does, on the trajectory at the end of the hold, so the expected code is
    // exact at ties too.
    function automatic bit output_high(input real amp, input real comp, input logic [5:0] code,
                                       input bit swapped);
        real decided;
        decided = sampler.trajectory(0.0, (amp + sampler.trim_mv(code)) * 1.0e-3, hold_ns);
        return ((((swapped ? -decided : decided) + comp * 1.0e-3) > 0.0) ^ swapped);
    endfunction

    function automatic int reference_phase(input real amp, input real comp, input bit swapped);
        bit sign;
        int magnitude_bits;
        int trial;
        sign = output_high(amp, comp, 6'd0, swapped);
        magnitude_bits = 0;
        for (int b = 4; b >= 0; b--) begin
            trial = magnitude_bits | (1 << b);
            if (output_high(amp, comp, {sign, 5'(trial)}, swapped) == sign)
                magnitude_bits = trial;
        end
        return sign ? -magnitude_bits : magnitude_bits;
    endfunction

    function automatic int reference_code(input real amp, input real comp);
        int sum;
        int mean;
        sum  = reference_phase(amp, comp, 1'b0) + reference_phase(amp, comp, 1'b1);
        mean = (sum >= 0) ? (sum + 1) / 2 : -((-sum + 1) / 2);
        if (mean > 31)  mean = 31;
        if (mean < -31) mean = -31;
        return mean;
    endfunction

    // RESIDUAL IN LSB
    // The held output after the search over the model's step from the final code to its neighbour
    // on the side that would reduce it (the only neighbour at either end of the range).
    function automatic real residual_lsb(input real residual_mv, input int code);
        int  neighbour;
        real step_mv;
        neighbour = (residual_mv > 0.0) ? code - 1 : code + 1;
        if (neighbour > 31 || neighbour < -31)
            neighbour = 2 * code - neighbour;
        step_mv = magnitude(sampler.trim_mv(code_bits(code)) - sampler.trim_mv(code_bits(neighbour)));
        return magnitude(residual_mv) / step_mv;
    endfunction

    // ONE SEARCH
    // Offsets in LSB of the model's mean step.
    task automatic run_search(input real amp_lsb, input real comp_lsb, input int start_cycles);
        real amp, comp, residual, lsb;
        int  expected;
        logic [5:0] final_trim;

        amp  = amp_lsb * lsb_mv;
        comp = comp_lsb * lsb_mv;
        @(negedge clk);
        sampler.set_mismatch(amp, comp);
        busy_holds = 0;
        start = 1'b1;
        @(posedge clk);
        #1;
        if (busy !== 1'b1 || done !== 1'b0 || trim !== 6'd0 || swap !== 1'b0) begin
            errors++;
            $display("protocol: search did not begin on start at %0t", $time);
        end

        // Start held longer must not begin a second search.
        repeat (start_cycles - 1) @(negedge clk);
        @(negedge clk);
        start = 1'b0;

        // The model holds the output at the final code in the hold that starts with done.
        wait (busy === 1'b0);
        #(READ_NS);
        final_trim = trim;
        residual   = held * 1.0e3;

        if (busy_holds != SEARCH_HOLDS) begin
            errors++;
            $display("protocol: busy for %0d holds, expected %0d", busy_holds, SEARCH_HOLDS);
        end
        if (done !== 1'b1 || cmp_en !== 1'b0 || swap !== 1'b0) begin
            errors++;
            $display("protocol: done %b cmp_en %b swap %b after search", done, cmp_en, swap);
        end

        // Result and done must stay while the comparator output wanders, checked in one search
        // of eight to keep the bench short.
        override = 1'b1;
        repeat ((cases % 8 == 0) ? 3 : 0) begin
            @(negedge clk);
            override_value = ~override_value;
            @(posedge clk);
            #1;
            if (trim !== final_trim || done !== 1'b1 || busy !== 1'b0) begin
                errors++;
                $display("protocol: result not held after done at %0t", $time);
            end
        end
        override = 1'b0;

        cases++;
        lsb = residual_lsb(residual, code_value(final_trim));
        if (lsb > worst)
            worst = lsb;
        // The search can leave exactly one step, which the division may put a hair above 1.
        if (lsb > 1.0 + 1.0e-9) begin
            errors++;
            $display("residual: amp %0.3f comp %0.3f mV trim %0d held %0.3f mV, %0.3f LSB",
                     amp, comp, code_value(final_trim), residual, lsb);
        end
        expected = reference_code(amp, comp);
        if (code_value(final_trim) != expected || final_trim === 6'b100000) begin
            errors++;
            $display("code: amp %0.3f comp %0.3f mV trim %0d expected %0d",
                     amp, comp, code_value(final_trim), expected);
        end
    endtask

    // SWEEP
    real amp;
    real comp;
    int  start_cycles;

    initial begin
        // The model reads its parameter file at time 0.
        #1;
        lsb_mv   = (sampler.trim_mv(6'b011111) - sampler.trim_mv(6'b111111)) / 62.0;
        range_mv = smaller(sampler.trim_mv(6'b011111), -sampler.trim_mv(6'b111111));
        hold_ns  = PERIOD / 2.0 - ((sampler.aperture_ns > 0.0) ? sampler.aperture_ns : 0.0);
        $display("lsb_mv = %0.4f", lsb_mv);
        $display("range_mv = %0.3f", range_mv);
        if (!(lsb_mv > 0.0)) begin
            errors++;
            $display("model: no usable step in the parameter file");
        end

        repeat (3) @(posedge clk);
        #10;
        if (trim !== 6'd0 || swap !== 1'b0 || busy !== 1'b0 || done !== 1'b0 || cmp_en !== 1'b0) begin
            errors++;
            $display("reset: outputs %b %b %b %b %b", trim, swap, cmp_en, busy, done);
        end
        @(negedge clk);
        rst_n = 1'b1;

        // Outputs stay idle without a start.
        repeat (3) @(posedge clk);
        #1;
        if (busy !== 1'b0 || done !== 1'b0) begin
            errors++;
            $display("protocol: search ran without start");
        end

        start_cycles = 1;
        for (int i = -63; i <= 63; i++) begin
            for (int j = -32; j <= 32; j++) begin
                amp  = i * 0.5;
                comp = j * 0.5;
                if ((magnitude(amp) + magnitude(comp)) * lsb_mv <= range_mv) begin
                    run_search(amp, comp, start_cycles);
                    start_cycles = start_cycles % 3 + 1;
                end
            end
        end

        // OFF-GRID OFFSETS
        // An offset just short of a whole step is where each polarity keeps the most, so the
        // amplifier offset steps by 0.07 LSB and the comparator takes off-grid values too.
        for (int i = -443; i <= 443; i++) begin
            for (int j = 0; j < 6; j++) begin
                amp  = i * 0.07;
                comp = (j == 0) ? 0.0 : (j == 1) ? 0.31 : (j == 2) ? -1.77 :
                       (j == 3) ? 2.0 : (j == 4) ? -4.61 : 6.49;
                if ((magnitude(amp) + magnitude(comp)) * lsb_mv <= range_mv) begin
                    run_search(amp, comp, start_cycles);
                    start_cycles = start_cycles % 3 + 1;
                end
            end
        end

        // A start pulse during a search is ignored.
        @(negedge clk);
        sampler.set_mismatch(7.25 * lsb_mv, -3.5 * lsb_mv);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        repeat (5) @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        wait (done === 1'b1);
        @(posedge clk);
        #1;
        if (code_value(trim) != reference_code(7.25 * lsb_mv, -3.5 * lsb_mv)) begin
            errors++;
            $display("protocol: start during search disturbed the result");
        end

        // Start held past the end of a search begins no second one.
        @(negedge clk);
        sampler.set_mismatch(-12.5 * lsb_mv, 4.0 * lsb_mv);
        busy_holds = 0;
        start = 1'b1;
        repeat (20) @(negedge clk);
        if (busy !== 1'b0 || done !== 1'b1 || busy_holds != SEARCH_HOLDS) begin
            errors++;
            $display("protocol: start held high repeated the search");
        end
        start = 1'b0;
        if (code_value(trim) != reference_code(-12.5 * lsb_mv, 4.0 * lsb_mv)) begin
            errors++;
            $display("code: long start gave %0d", code_value(trim));
        end

        // Reset in the middle of a search returns every output to idle.
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        repeat (4) @(negedge clk);
        rst_n = 1'b0;
        #1;
        if (trim !== 6'd0 || swap !== 1'b0 || busy !== 1'b0 || done !== 1'b0 || cmp_en !== 1'b0) begin
            errors++;
            $display("reset: outputs not idle after reset during a search");
        end
        @(negedge clk);
        rst_n = 1'b1;

        $display("cases = %0d", cases);
        $display("errors = %0d", errors);
        $display("residual_lsb = %0.3f", worst);
        $finish;
    end

endmodule
