// precharged high while PH is high; the held high floats when A is low
module adl_invn (
    input  A,
    input  PH,
    output Y
);
    assign Y = PH | ~A;
endmodule
