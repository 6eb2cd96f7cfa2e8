// precharged low while PH is low; the held low floats when A is high
module adl_invp (
    input  A,
    input  PH,
    output Y
);
    assign Y = PH & ~A;
endmodule
