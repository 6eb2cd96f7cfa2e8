// the phases as rail levels: a phase goes to 1 while its switch to VDD is closed and to 0 while
// its switch to VSS is closed, and holds between them; the staircase's intermediate levels and
// the shunts between phases have no Verilog value. The control senses are those of the default
// size (python -m adlgen driver prints them): C_Z* and C_V* close their switches while low
module adl_driver (
    input  C_Z1, C_Z2, C_Z3, C_Z4,
    input  C_Q12, C_Q14, C_Q23, C_Q34,
    input  C_M13, C_M24,
    input  C_T12, C_T14, C_T23, C_T34,
    input  C_V1, C_V2, C_V3, C_V4,
    output reg PH1, PH2, PH3, PH4
);
    always @(*) if (!C_V1) PH1 = 1'b1; else if (!C_Z1) PH1 = 1'b0;
    always @(*) if (!C_V2) PH2 = 1'b1; else if (!C_Z2) PH2 = 1'b0;
    always @(*) if (!C_V3) PH3 = 1'b1; else if (!C_Z3) PH3 = 1'b0;
    always @(*) if (!C_V4) PH4 = 1'b1; else if (!C_Z4) PH4 = 1'b0;
endmodule
