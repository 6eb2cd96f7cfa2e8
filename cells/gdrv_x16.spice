* gdrv_x16: inverter of sixteen unit widths (0.5 um NMOS, 1 um PMOS), as the driver's chain stage
* of size 16
.subckt gdrv_x16 A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=16
XMP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=16
.ends
