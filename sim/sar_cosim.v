// d_cosim wrapper of wicaptrim_sar with one input and one output vector

module sar_cosim (
    input  wire [3:0]  in,
    output wire [18:0] out
);

    // vlnggen reorders separate ports, so the bits are fixed here.
    // in  = {clk, rst_n, start, cmp}
    // out = {done, sat, sign, coarse[5:0], fine[9:0]}
    wicaptrim_sar sar (
        .clk    (in[3]),
        .rst_n  (in[2]),
        .start  (in[1]),
        .cmp    (in[0]),
        .sign   (out[16]),
        .coarse (out[15:10]),
        .fine   (out[9:0]),
        .done   (out[18]),
        .sat    (out[17])
    );

endmodule
