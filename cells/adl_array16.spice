* adl_array16: 16 abutted slices (64 stages), each slice's Q on the next one's D;
* the slice subcircuit is in adl_slice.spice
.subckt adl_array16 D Q PH1 PH2 PH3 PH4 VDD VSS
x1 D b1 PH1 PH2 PH3 PH4 VDD VSS adl_slice
x2 b1 b2 PH1 PH2 PH3 PH4 VDD VSS adl_slice
x3 b2 b3 PH1 PH2 PH3 PH4 VDD VSS adl_slice
x4 b3 b4 PH1 PH2 PH3 PH4 VDD VSS adl_slice
x5 b4 b5 PH1 PH2 PH3 PH4 VDD VSS adl_slice
x6 b5 b6 PH1 PH2 PH3 PH4 VDD VSS adl_slice
x7 b6 b7 PH1 PH2 PH3 PH4 VDD VSS adl_slice
x8 b7 b8 PH1 PH2 PH3 PH4 VDD VSS adl_slice
x9 b8 b9 PH1 PH2 PH3 PH4 VDD VSS adl_slice
x10 b9 b10 PH1 PH2 PH3 PH4 VDD VSS adl_slice
x11 b10 b11 PH1 PH2 PH3 PH4 VDD VSS adl_slice
x12 b11 b12 PH1 PH2 PH3 PH4 VDD VSS adl_slice
x13 b12 b13 PH1 PH2 PH3 PH4 VDD VSS adl_slice
x14 b13 b14 PH1 PH2 PH3 PH4 VDD VSS adl_slice
x15 b14 b15 PH1 PH2 PH3 PH4 VDD VSS adl_slice
x16 b15 Q PH1 PH2 PH3 PH4 VDD VSS adl_slice
.ends
