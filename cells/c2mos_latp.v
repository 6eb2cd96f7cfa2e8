// clocked inverter, transparent while CLK is high: Q_N follows the inverse of D; while CLK is low
// Q_N holds (floating) on its own capacitance
`timescale 1ns / 1ps

module c2mos_latp (
    input  D,
    input  CLK,
    input  CLK_N,
    output reg Q_N
);
    always @(*)
        if (CLK) Q_N = ~D;

    // delays from the tt Liberty at 0.0966 ns input slew and 5.85 fF load, rise then fall of Q_N
    specify
        (D => Q_N) = (0.100, 0.103);
        (CLK => Q_N) = (0.091, 0.092);
    endspecify
endmodule
