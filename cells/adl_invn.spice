* adl_invn: ADL N-block stage, input stack from Y to PH, a diode-connected PMOS precharge device,
* and an NMOS load capacitor from Y to VSS
.subckt adl_invn A Y PH VDD VSS
XM1 Y A n0_1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM2 n0_1 A n0_2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM3 n0_2 A PH VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM4 Y Y PH VDD sg13_lv_pmos w=0.6u l=0.5u ng=1 m=1
XM5 VSS Y VSS VSS sg13_lv_nmos w=1u l=1.25u ng=1 m=1
.ends
