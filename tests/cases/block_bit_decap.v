module c2mos_sr (CLK,
    D,
    Q);
 input CLK;
 input D;
 output Q;

 wire clk_pre;
 wire half_0;
 wire latch_clk;
 wire latch_clk_n;

 sg13g2_fill_8 FILLER_0_0 ();
 sg13g2_fill_4 FILLER_0_8 ();
 sg13g2_fill_2 FILLER_1_0 ();
 sg13g2_decap_4 FILLER_1_2 ();
 c2mos_latn latn_0 (.D(half_0),
    .CLK(latch_clk),
    .CLK_N(latch_clk_n),
    .Q_N(Q));
 c2mos_latp latp_0 (.D(D),
    .CLK(latch_clk),
    .CLK_N(latch_clk_n),
    .Q_N(half_0));
 gdrv_x16 clk_drv (.A(clk_pre),
    .Y(latch_clk));
 gdrv_x4 clk_in (.A(CLK),
    .Y(clk_pre));
 gdrv_x16 clkn_drv (.A(latch_clk),
    .Y(latch_clk_n));
endmodule
