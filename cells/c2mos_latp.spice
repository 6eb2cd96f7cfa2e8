* c2mos_latp: clocked inverter, transparent while CLK is high. The clock devices sit next to
* Q_N, so while CLK is low Q_N floats and holds the bit on its own capacitance.
.subckt c2mos_latp D CLK CLK_N Q_N VDD VSS
XMP1 up D VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMP2 Q_N CLK_N up VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN2 Q_N CLK dn VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMN1 dn D VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
