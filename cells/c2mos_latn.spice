* c2mos_latn: clocked inverter, transparent while CLK is low; c2mos_latp with CLK and CLK_N
* exchanged.
.subckt c2mos_latn D CLK CLK_N Q_N VDD VSS
XMP1 up D VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMP2 Q_N CLK up VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN2 Q_N CLK_N dn VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMN1 dn D VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
