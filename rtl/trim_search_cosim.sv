// Trim search with packed ports for the ngspice d_cosim bridge.
`timescale 1ns/1ps

module trim_search_cosim (
    input  [3:0] in,    // {cmp, start, rst_n, clk}
    output [9:0] out    // {done, busy, cmp_en, swap, trim[5:0]}
);

    logic [5:0] trim;
    logic       swap, cmp_en, busy, done;

    trim_search search (
        .clk(in[0]), .rst_n(in[1]), .start(in[2]), .cmp(in[3]),
        .trim(trim), .swap(swap), .cmp_en(cmp_en), .busy(busy), .done(done)
    );

    assign out = {done, busy, cmp_en, swap, trim};

endmodule
