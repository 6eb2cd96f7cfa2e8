// precharged high while PH is high; while PH is low a high A pulls Y low, and otherwise Y
// holds (floating) until the next precharge
module adl_invn (
    input  A,
    input  PH,
    output reg Y
);
    always @(*)
        if (PH) Y = 1'b1;
        else if (A) Y = 1'b0;
endmodule
