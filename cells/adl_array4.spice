* adl_array4: 4 abutted slices (16 stages), each slice's Q on the next one's D;
* the slice subcircuit is in adl_slice.spice
.subckt adl_array4 D Q PH1 PH2 PH3 PH4 VDD VSS
x1 D b1 PH1 PH2 PH3 PH4 VDD VSS adl_slice
x2 b1 b2 PH1 PH2 PH3 PH4 VDD VSS adl_slice
x3 b2 b3 PH1 PH2 PH3 PH4 VDD VSS adl_slice
x4 b3 Q PH1 PH2 PH3 PH4 VDD VSS adl_slice
.ends
