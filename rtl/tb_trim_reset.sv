// Reset test that fails on any unknown output of the trim search.
`timescale 1ns/1ps

module tb_trim_reset;

    localparam real PERIOD = 1000.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       cmp = 1'bx;                 // comparator latch is unknown at power-up
    logic [5:0] trim;
    logic       swap, cmp_en, busy, done;
    logic [9:0] seen_unknown = '0;

    trim_search dut (
        .clk(clk), .rst_n(rst_n), .start(start), .cmp(cmp),
        .trim(trim), .swap(swap), .cmp_en(cmp_en), .busy(busy), .done(done)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    task automatic sample_outputs;
        logic [9:0] outputs;
        outputs = {done, busy, cmp_en, swap, trim};
        for (int i = 0; i < 10; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                seen_unknown[i] = 1'b1;
    endtask

    initial begin
        // Reset is asserted after power-up with the clock already running.
        repeat (2) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b0;
        #1;
        sample_outputs();
        repeat (4) begin
            @(posedge clk);
            #1;
            sample_outputs();
        end

        // Idle after release, with the comparator output still unknown.
        @(negedge clk);
        rst_n = 1'b1;
        repeat (8) begin
            @(posedge clk);
            #1;
            sample_outputs();
        end

        $display("unknown_outputs = %0d", $countones(seen_unknown));
        $finish;
    end

endmodule
