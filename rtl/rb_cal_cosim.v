// rb_cal behind one input and one output vector for d_cosim
module rb_cal_cosim (
    input  [3:0]  in,
    output [23:0] out
);

    rb_cal cal (
        .clk       (in[3]),
        .rst_n     (in[2]),
        .sleep     (in[1]),
        .cmp       (in[0]),
        .trim_a    (out[5:0]),
        .trim_b    (out[11:6]),
        .rnd_a     (out[12]),
        .rnd_b     (out[13]),
        .fb_a      (out[14]),
        .cm_a      (out[15]),
        .fb_b      (out[16]),
        .cm_b      (out[17]),
        .sel_b     (out[18]),
        .latch_clk (out[19]),
        .run       (out[20]),
        .done      (out[21]),
        .mode      (out[22]),
        .fclk      (out[23])
    );

endmodule
