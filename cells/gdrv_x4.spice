* gdrv_x4: inverter of four unit widths (0.5 um NMOS, 1 um PMOS), as the driver's chain stage of
* size 4
.subckt gdrv_x4 A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=4
XMP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=4
.ends
