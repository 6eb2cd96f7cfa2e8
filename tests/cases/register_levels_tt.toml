# written by python3 tests/cases/register_levels.py from the signoff runs of array16_load and
# register at tt on commit 5551b90; do not edit

arrays = 4

[array_ff]
ph1_down1 = 573.21
ph1_down2 = 314.40
ph1_down3 = 95.14
ph1_down4 = 63.18
ph1_up0 = 147.38
ph1_up1 = 74.53
ph1_up2 = 287.28
ph1_up3 = 536.88
ph2_down1 = 450.27
ph2_down2 = 310.50
ph2_down3 = 165.74
ph2_down4 = 273.21
ph2_up0 = 149.16
ph2_up1 = 257.36
ph2_up2 = 439.82
ph2_up3 = 353.34
ph3_down1 = 562.63
ph3_down2 = 297.89
ph3_down3 = 178.89
ph3_down4 = 148.03
ph3_up0 = 228.74
ph3_up1 = 146.39
ph3_up2 = 277.40
ph3_up3 = 535.05
ph4_down1 = 357.70
ph4_down2 = 216.96
ph4_down3 = 172.66
ph4_down4 = 284.45
ph4_up0 = 156.76
ph4_up1 = 264.80
ph4_up2 = 357.79
ph4_up3 = 252.39

[driver_ff]
ph1_up0 = 155.37
ph1_down1 = 184.27
ph1_up1 = 154.19
ph1_down2 = 184.55
ph1_up2 = 184.58
ph1_down3 = 154.22
ph1_up3 = 184.35
ph1_down4 = 155.45
ph2_up0 = 171.84
ph2_down1 = 169.04
ph2_up1 = 170.56
ph2_down2 = 169.24
ph2_up2 = 169.21
ph2_down3 = 170.54
ph2_up3 = 168.93
ph2_down4 = 171.74
ph3_up0 = 167.82
ph3_down1 = 165.42
ph3_up1 = 166.67
ph3_down2 = 165.71
ph3_up2 = 165.74
ph3_down3 = 166.71
ph3_up3 = 165.54
ph3_down4 = 167.95
ph4_up0 = 159.08
ph4_down1 = 132.63
ph4_up1 = 157.94
ph4_down2 = 132.77
ph4_up2 = 132.75
ph4_down3 = 157.93
ph4_up3 = 132.57
ph4_down4 = 159.02

[levels_v]
slot_15 = [0.4176, 0.4118, 0.8972, 0.9232]
slot_16 = [-0.0225, 0.5498, 1.1724, 0.5530]
slot_17 = [0.2872, 0.7613, 0.7813, 0.3100]
slot_18 = [0.6462, 1.1860, 0.6613, 0.0150]
slot_19 = [0.8872, 0.9057, 0.3939, 0.3891]
slot_20 = [1.1800, 0.5417, -0.0257, 0.5285]
slot_21 = [0.7794, 0.3110, 0.2944, 0.7547]
slot_22 = [0.5404, 0.0146, 0.5279, 1.1960]
slot_23 = [0.4174, 0.4117, 0.8972, 0.9232]
