// inverter of 16 unit widths, the driver's chain stage of size 16
`timescale 1ns / 1ps

module gdrv_x16 (
    input  A,
    output Y
);
    assign Y = ~A;

    // delays from the tt Liberty at 0.0966 ns input slew and 374.4 fF load, rise then fall of Y
    specify
        (A => Y) = (0.122, 0.131);
    endspecify
endmodule
