// both latches of a bit invert, so Q has the polarity of D
module c2mos_sr (
    input  D,
    output Q,
    input  CLK
);
    wire clk_pre, latch_clk, latch_clk_n;
    wire half_0, half_1, half_2, half_3, half_4, half_5, half_6, half_7,
         half_8, half_9, half_10, half_11, half_12, half_13, half_14, half_15;
    wire bit_0, bit_1, bit_2, bit_3, bit_4, bit_5, bit_6, bit_7,
         bit_8, bit_9, bit_10, bit_11, bit_12, bit_13, bit_14;

    // clock tree
    gdrv_x4  clk_in   (.A(CLK),       .Y(clk_pre));
    gdrv_x16 clk_drv  (.A(clk_pre),   .Y(latch_clk));
    gdrv_x16 clkn_drv (.A(latch_clk), .Y(latch_clk_n));

    // register
    c2mos_latp latp_0 (.D(D), .CLK(latch_clk), .CLK_N(latch_clk_n), .Q_N(half_0));
    c2mos_latn latn_0 (.D(half_0), .CLK(latch_clk), .CLK_N(latch_clk_n), .Q_N(bit_0));
    c2mos_latp latp_1 (.D(bit_0), .CLK(latch_clk), .CLK_N(latch_clk_n), .Q_N(half_1));
    c2mos_latn latn_1 (.D(half_1), .CLK(latch_clk), .CLK_N(latch_clk_n), .Q_N(bit_1));
    c2mos_latp latp_2 (.D(bit_1), .CLK(latch_clk), .CLK_N(latch_clk_n), .Q_N(half_2));
    c2mos_latn latn_2 (.D(half_2), .CLK(latch_clk), .CLK_N(latch_clk_n), .Q_N(bit_2));
    c2mos_latp latp_3 (.D(bit_2), .CLK(latch_clk), .CLK_N(latch_clk_n), .Q_N(half_3));
    c2mos_latn latn_3 (.D(half_3), .CLK(latch_clk), .CLK_N(latch_clk_n), .Q_N(bit_3));
    c2mos_latp latp_4 (.D(bit_3), .CLK(latch_clk), .CLK_N(latch_clk_n), .Q_N(half_4));
    c2mos_latn latn_4 (.D(half_4), .CLK(latch_clk), .CLK_N(latch_clk_n), .Q_N(bit_4));
    c2mos_latp latp_5 (.D(bit_4), .CLK(latch_clk), .CLK_N(latch_clk_n), .Q_N(half_5));
    c2mos_latn latn_5 (.D(half_5), .CLK(latch_clk), .CLK_N(latch_clk_n), .Q_N(bit_5));
    c2mos_latp latp_6 (.D(bit_5), .CLK(latch_clk), .CLK_N(latch_clk_n), .Q_N(half_6));
    c2mos_latn latn_6 (.D(half_6), .CLK(latch_clk), .CLK_N(latch_clk_n), .Q_N(bit_6));
    c2mos_latp latp_7 (.D(bit_6), .CLK(latch_clk), .CLK_N(latch_clk_n), .Q_N(half_7));
    c2mos_latn latn_7 (.D(half_7), .CLK(latch_clk), .CLK_N(latch_clk_n), .Q_N(bit_7));
    c2mos_latp latp_8 (.D(bit_7), .CLK(latch_clk), .CLK_N(latch_clk_n), .Q_N(half_8));
    c2mos_latn latn_8 (.D(half_8), .CLK(latch_clk), .CLK_N(latch_clk_n), .Q_N(bit_8));
    c2mos_latp latp_9 (.D(bit_8), .CLK(latch_clk), .CLK_N(latch_clk_n), .Q_N(half_9));
    c2mos_latn latn_9 (.D(half_9), .CLK(latch_clk), .CLK_N(latch_clk_n), .Q_N(bit_9));
    c2mos_latp latp_10 (.D(bit_9), .CLK(latch_clk), .CLK_N(latch_clk_n), .Q_N(half_10));
    c2mos_latn latn_10 (.D(half_10), .CLK(latch_clk), .CLK_N(latch_clk_n), .Q_N(bit_10));
    c2mos_latp latp_11 (.D(bit_10), .CLK(latch_clk), .CLK_N(latch_clk_n), .Q_N(half_11));
    c2mos_latn latn_11 (.D(half_11), .CLK(latch_clk), .CLK_N(latch_clk_n), .Q_N(bit_11));
    c2mos_latp latp_12 (.D(bit_11), .CLK(latch_clk), .CLK_N(latch_clk_n), .Q_N(half_12));
    c2mos_latn latn_12 (.D(half_12), .CLK(latch_clk), .CLK_N(latch_clk_n), .Q_N(bit_12));
    c2mos_latp latp_13 (.D(bit_12), .CLK(latch_clk), .CLK_N(latch_clk_n), .Q_N(half_13));
    c2mos_latn latn_13 (.D(half_13), .CLK(latch_clk), .CLK_N(latch_clk_n), .Q_N(bit_13));
    c2mos_latp latp_14 (.D(bit_13), .CLK(latch_clk), .CLK_N(latch_clk_n), .Q_N(half_14));
    c2mos_latn latn_14 (.D(half_14), .CLK(latch_clk), .CLK_N(latch_clk_n), .Q_N(bit_14));
    c2mos_latp latp_15 (.D(bit_14), .CLK(latch_clk), .CLK_N(latch_clk_n), .Q_N(half_15));
    c2mos_latn latn_15 (.D(half_15), .CLK(latch_clk), .CLK_N(latch_clk_n), .Q_N(Q));
endmodule
