// Self-checking testbench for the trim search against a sampler and comparator model.
`timescale 1ns/1ps

module tb_trim_search;

    localparam real PERIOD = 1000.0;
    localparam int  SEARCH_HOLDS = 14;
    localparam real RANGE_LIMIT = 31.5;     // |amplifier| + |comparator| offset the trim can cover

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       cmp = 1'bx;                 // latch state is unknown until the first strobe
    logic [5:0] trim;
    logic       swap, cmp_en, busy, done;

    real amp_offset = 0.0;                  // steps at the output
    real comp_offset = 0.0;                 // steps at the comparator input
    real held = 0.0;

    int  busy_holds = 0;
    int  errors = 0;
    int  cases = 0;
    real worst = 0.0;

    trim_search dut (
        .clk(clk), .rst_n(rst_n), .start(start), .cmp(cmp),
        .trim(trim), .swap(swap), .cmp_en(cmp_en), .busy(busy), .done(done)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    function automatic int code_value(input logic [5:0] code);
        return code[5] ? -int'(code[4:0]) : int'(code[4:0]);
    endfunction

    function automatic real magnitude(input real x);
        return (x < 0.0) ? -x : x;
    endfunction

    // SAMPLER AND COMPARATOR MODEL
    // The code is taken a few ns into the hold, as the trim array steps after the clock edge.
    always @(posedge clk) begin
        #5;
        held = amp_offset + code_value(trim);
    end

    always @(negedge clk) begin
        if (cmp_en === 1'b1)
            cmp <= ((swap ? -held : held) + comp_offset) > 0.0;
    end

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
    // Mirrors the comparator ties of the model, so the expected code is exact.
    function automatic int reference_phase(input real amp, input real comp, input bit swapped);
        int  code;
        int  trial;
        bit  high;
        bit  sign;
        int  mag;
        high = swapped ? !((-amp + comp) > 0.0) : ((amp + comp) > 0.0);
        sign = high;
        mag  = 0;
        for (int b = 4; b >= 0; b--) begin
            trial = mag | (1 << b);
            code  = sign ? -trial : trial;
            high  = swapped ? !((-(amp + code) + comp) > 0.0) : ((amp + code + comp) > 0.0);
            if (high == sign)
                mag = trial;
        end
        return sign ? -mag : mag;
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

    // ONE SEARCH
    task automatic run_search(input real amp, input real comp, input int start_cycles);
        int  expected;
        real residual;
        logic [5:0] final_trim;

        amp_offset  = amp;
        comp_offset = comp;
        @(negedge clk);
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

        wait (busy === 1'b0);
        @(posedge clk);
        #1;
        if (busy_holds != SEARCH_HOLDS) begin
            errors++;
            $display("protocol: busy for %0d holds, expected %0d", busy_holds, SEARCH_HOLDS);
        end
        if (done !== 1'b1 || cmp_en !== 1'b0 || swap !== 1'b0) begin
            errors++;
            $display("protocol: done %b cmp_en %b swap %b after search", done, cmp_en, swap);
        end

        // Result and done must stay while the comparator output wanders.
        final_trim = trim;
        repeat (3) begin
            @(negedge clk);
            cmp = ~cmp;
            @(posedge clk);
            #1;
            if (trim !== final_trim || done !== 1'b1 || busy !== 1'b0) begin
                errors++;
                $display("protocol: result not held after done at %0t", $time);
            end
        end

        cases++;
        residual = amp + code_value(final_trim);
        if (magnitude(residual) > worst)
            worst = magnitude(residual);
        if (magnitude(residual) > 1.0) begin
            errors++;
            $display("residual: amp %0.2f comp %0.2f trim %0d residual %0.2f",
                     amp, comp, code_value(final_trim), residual);
        end
        expected = reference_code(amp, comp);
        if (code_value(final_trim) != expected || final_trim === 6'b100000) begin
            errors++;
            $display("code: amp %0.2f comp %0.2f trim %0d expected %0d",
                     amp, comp, code_value(final_trim), expected);
        end
    endtask

    // SWEEP
    real amp;
    real comp;
    int  start_cycles;

    initial begin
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
        for (int i = -126; i <= 126; i++) begin
            for (int j = -32; j <= 32; j++) begin
                amp  = i * 0.25;
                comp = j * 0.5;
                if (magnitude(amp) + magnitude(comp) <= RANGE_LIMIT) begin
                    run_search(amp, comp, start_cycles);
                    start_cycles = start_cycles % 3 + 1;
                end
            end
        end

        // OFF-GRID OFFSETS
        // An offset just short of a whole step is where each polarity keeps the most, so the
        // amplifier offset steps by 0.07 and the comparator takes off-grid values too.
        for (int i = -443; i <= 443; i++) begin
            for (int j = 0; j < 6; j++) begin
                amp  = i * 0.07;
                comp = (j == 0) ? 0.0 : (j == 1) ? 0.31 : (j == 2) ? -1.77 :
                       (j == 3) ? 2.0 : (j == 4) ? -4.61 : 6.49;
                if (magnitude(amp) + magnitude(comp) <= RANGE_LIMIT) begin
                    run_search(amp, comp, start_cycles);
                    start_cycles = start_cycles % 3 + 1;
                end
            end
        end

        // A start pulse during a search is ignored.
        amp_offset  = 7.25;
        comp_offset = -3.5;
        @(negedge clk);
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
        if (code_value(trim) != reference_code(7.25, -3.5)) begin
            errors++;
            $display("protocol: start during search disturbed the result");
        end

        // Start held past the end of a search begins no second one.
        amp_offset  = -12.5;
        comp_offset = 4.0;
        @(negedge clk);
        busy_holds = 0;
        start = 1'b1;
        repeat (20) @(negedge clk);
        if (busy !== 1'b0 || done !== 1'b1 || busy_holds != SEARCH_HOLDS) begin
            errors++;
            $display("protocol: start held high repeated the search");
        end
        start = 1'b0;
        if (code_value(trim) != reference_code(-12.5, 4.0)) begin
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
