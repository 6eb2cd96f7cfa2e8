* c2mos_sr: generated from flow/c2mos_sr/c2mos_sr.v by
* python -m adlgen.block schematic flow/c2mos_sr/c2mos_sr.v --cells cells --out cells/c2mos_sr.spice
* the cells' subcircuits are in their own files beside this one
.subckt c2mos_sr D Q CLK VDD VSS
xclk_in CLK clk_pre VDD VSS gdrv_x4
xclk_drv clk_pre latch_clk VDD VSS gdrv_x16
xclkn_drv latch_clk latch_clk_n VDD VSS gdrv_x16
xlatp_0 D latch_clk latch_clk_n half_0 VDD VSS c2mos_latp
xlatn_0 half_0 latch_clk latch_clk_n bit_0 VDD VSS c2mos_latn
xlatp_1 bit_0 latch_clk latch_clk_n half_1 VDD VSS c2mos_latp
xlatn_1 half_1 latch_clk latch_clk_n bit_1 VDD VSS c2mos_latn
xlatp_2 bit_1 latch_clk latch_clk_n half_2 VDD VSS c2mos_latp
xlatn_2 half_2 latch_clk latch_clk_n bit_2 VDD VSS c2mos_latn
xlatp_3 bit_2 latch_clk latch_clk_n half_3 VDD VSS c2mos_latp
xlatn_3 half_3 latch_clk latch_clk_n bit_3 VDD VSS c2mos_latn
xlatp_4 bit_3 latch_clk latch_clk_n half_4 VDD VSS c2mos_latp
xlatn_4 half_4 latch_clk latch_clk_n bit_4 VDD VSS c2mos_latn
xlatp_5 bit_4 latch_clk latch_clk_n half_5 VDD VSS c2mos_latp
xlatn_5 half_5 latch_clk latch_clk_n bit_5 VDD VSS c2mos_latn
xlatp_6 bit_5 latch_clk latch_clk_n half_6 VDD VSS c2mos_latp
xlatn_6 half_6 latch_clk latch_clk_n bit_6 VDD VSS c2mos_latn
xlatp_7 bit_6 latch_clk latch_clk_n half_7 VDD VSS c2mos_latp
xlatn_7 half_7 latch_clk latch_clk_n bit_7 VDD VSS c2mos_latn
xlatp_8 bit_7 latch_clk latch_clk_n half_8 VDD VSS c2mos_latp
xlatn_8 half_8 latch_clk latch_clk_n bit_8 VDD VSS c2mos_latn
xlatp_9 bit_8 latch_clk latch_clk_n half_9 VDD VSS c2mos_latp
xlatn_9 half_9 latch_clk latch_clk_n bit_9 VDD VSS c2mos_latn
xlatp_10 bit_9 latch_clk latch_clk_n half_10 VDD VSS c2mos_latp
xlatn_10 half_10 latch_clk latch_clk_n bit_10 VDD VSS c2mos_latn
xlatp_11 bit_10 latch_clk latch_clk_n half_11 VDD VSS c2mos_latp
xlatn_11 half_11 latch_clk latch_clk_n bit_11 VDD VSS c2mos_latn
xlatp_12 bit_11 latch_clk latch_clk_n half_12 VDD VSS c2mos_latp
xlatn_12 half_12 latch_clk latch_clk_n bit_12 VDD VSS c2mos_latn
xlatp_13 bit_12 latch_clk latch_clk_n half_13 VDD VSS c2mos_latp
xlatn_13 half_13 latch_clk latch_clk_n bit_13 VDD VSS c2mos_latn
xlatp_14 bit_13 latch_clk latch_clk_n half_14 VDD VSS c2mos_latp
xlatn_14 half_14 latch_clk latch_clk_n bit_14 VDD VSS c2mos_latn
xlatp_15 bit_14 latch_clk latch_clk_n half_15 VDD VSS c2mos_latp
xlatn_15 half_15 latch_clk latch_clk_n Q VDD VSS c2mos_latn
.ends
