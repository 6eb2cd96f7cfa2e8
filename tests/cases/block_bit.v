// one bit of c2mos_sr with its clock tree, for the final-netlist check's tests
module c2mos_sr (
    input  D,
    output Q,
    input  CLK
);
    wire clk_pre, latch_clk, latch_clk_n, half_0;

    gdrv_x4  clk_in   (.A(CLK),       .Y(clk_pre));
    gdrv_x16 clk_drv  (.A(clk_pre),   .Y(latch_clk));
    gdrv_x16 clkn_drv (.A(latch_clk), .Y(latch_clk_n));
    c2mos_latp latp_0 (.D(D), .CLK(latch_clk), .CLK_N(latch_clk_n), .Q_N(half_0));
    c2mos_latn latn_0 (.D(half_0), .CLK(latch_clk), .CLK_N(latch_clk_n), .Q_N(Q));
endmodule
