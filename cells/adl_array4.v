// 4 abutted slices: 16 stages, modelled in adl_chain.vh
`include "adl_chain.vh"
module adl_array4 (
    input  D,
    input  PH1,
    input  PH2,
    input  PH3,
    input  PH4,
    output Q
);
    adl_chain #(.STAGES(16)) chain (.D(D), .PH1(PH1), .PH2(PH2), .PH3(PH3), .PH4(PH4), .Q(Q));
endmodule
