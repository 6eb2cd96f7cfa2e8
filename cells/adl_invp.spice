* adl_invp: ADL P-block stage, input stack from Y to PH and a diode-connected NMOS precharge device
.subckt adl_invp A Y PH VDD VSS
XM1 Y A n0_1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM2 n0_1 A PH VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM3 Y Y PH VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1
.ends
