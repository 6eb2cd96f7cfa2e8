// precharged low while PH is low; while PH is high a low A pulls Y high, and otherwise Y
// holds (floating) until the next precharge
module adl_invp (
    input  A,
    input  PH,
    output reg Y
);
    always @(*)
        if (!PH) Y = 1'b0;
        else if (!A) Y = 1'b1;
endmodule
