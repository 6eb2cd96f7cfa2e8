* adl_slice: one bit of the ADL register, four stages N P N P on PH1 PH2 PH3 PH4 in the
* schedule's order; D enters stage 1 and Q leaves stage 4. The stage subcircuits are in
* adl_invn.spice and adl_invp.spice
.subckt adl_slice D Q PH1 PH2 PH3 PH4 VDD VSS
x1 D n1 PH1 VDD VSS adl_invn
x2 n1 n2 PH2 VDD VSS adl_invp
x3 n2 n3 PH3 VDD VSS adl_invn
x4 n3 Q PH4 VDD VSS adl_invp
.ends
