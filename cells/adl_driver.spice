* adl_driver: the stepwise clock driver at its default size (w = 4u). Each switch joins a phase
* to another phase or to a rail and is driven from its control input C_<switch> through its own
* inverter chain to its gate G_<switch>. Z to VSS and Q (Vdd/4) are 4 um NMOS, M (Vdd/2) a 26 um
* NMOS, T (3Vdd/4) a 10 um PMOS and V to VDD a 12 um PMOS, each drawn in equal fingers (m).
* A chain stage of size s is s unit inverters (0.5 um NMOS, 1 um PMOS) in parallel.
.subckt adl_drvinv1 A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends

.subckt adl_drvinv4 A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=4
XMP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=4
.ends

.subckt adl_driver C_Z1 C_Z2 C_Z3 C_Z4 C_Q12 C_Q14 C_Q23 C_Q34 C_M13 C_M24 C_T12 C_T14 C_T23 C_T34
+ C_V1 C_V2 C_V3 C_V4 PH1 PH2 PH3 PH4 VDD VSS
* to VSS: one inverter, closed while the control is low
xcz1 C_Z1 G_Z1 VDD VSS adl_drvinv1
xcz2 C_Z2 G_Z2 VDD VSS adl_drvinv1
xcz3 C_Z3 G_Z3 VDD VSS adl_drvinv1
xcz4 C_Z4 G_Z4 VDD VSS adl_drvinv1
XMZ1 PH1 G_Z1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=2
XMZ2 PH2 G_Z2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=2
XMZ3 PH3 G_Z3 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=2
XMZ4 PH4 G_Z4 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=2

* Vdd/4 between adjacent phases: one inverter, closed while the control is low
xcq12 C_Q12 G_Q12 VDD VSS adl_drvinv1
xcq14 C_Q14 G_Q14 VDD VSS adl_drvinv1
xcq23 C_Q23 G_Q23 VDD VSS adl_drvinv1
xcq34 C_Q34 G_Q34 VDD VSS adl_drvinv1
XMQ12 PH1 G_Q12 PH2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=2
XMQ14 PH1 G_Q14 PH4 VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=2
XMQ23 PH2 G_Q23 PH3 VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=2
XMQ34 PH3 G_Q34 PH4 VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=2

* Vdd/2 between opposing phases: two inverters, closed while the control is high
xcm13a C_M13 M13_1 VDD VSS adl_drvinv1
xcm13b M13_1 G_M13 VDD VSS adl_drvinv4
xcm24a C_M24 M24_1 VDD VSS adl_drvinv1
xcm24b M24_1 G_M24 VDD VSS adl_drvinv4
XMM13 PH1 G_M13 PH3 VSS sg13_lv_nmos w=3.25u l=0.13u ng=1 m=8
XMM24 PH2 G_M24 PH4 VSS sg13_lv_nmos w=3.25u l=0.13u ng=1 m=8

* 3Vdd/4 between adjacent phases: one inverter, closed while the control is high
xct12 C_T12 G_T12 VDD VSS adl_drvinv1
xct14 C_T14 G_T14 VDD VSS adl_drvinv1
xct23 C_T23 G_T23 VDD VSS adl_drvinv1
xct34 C_T34 G_T34 VDD VSS adl_drvinv1
XMT12 PH1 G_T12 PH2 VDD sg13_lv_pmos w=5u l=0.13u ng=1 m=2
XMT14 PH1 G_T14 PH4 VDD sg13_lv_pmos w=5u l=0.13u ng=1 m=2
XMT23 PH2 G_T23 PH3 VDD sg13_lv_pmos w=5u l=0.13u ng=1 m=2
XMT34 PH3 G_T34 PH4 VDD sg13_lv_pmos w=5u l=0.13u ng=1 m=2

* to VDD: two inverters, closed while the control is low
xcv1a C_V1 V1_1 VDD VSS adl_drvinv1
xcv1b V1_1 G_V1 VDD VSS adl_drvinv4
xcv2a C_V2 V2_1 VDD VSS adl_drvinv1
xcv2b V2_1 G_V2 VDD VSS adl_drvinv4
xcv3a C_V3 V3_1 VDD VSS adl_drvinv1
xcv3b V3_1 G_V3 VDD VSS adl_drvinv4
xcv4a C_V4 V4_1 VDD VSS adl_drvinv1
xcv4b V4_1 G_V4 VDD VSS adl_drvinv4
XMV1 PH1 G_V1 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1 m=2
XMV2 PH2 G_V2 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1 m=2
XMV3 PH3 G_V3 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1 m=2
XMV4 PH4 G_V4 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1 m=2
.ends
