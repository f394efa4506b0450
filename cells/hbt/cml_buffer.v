// CML buffer: z follows the pair a, a_n, and z_n is its complement.
`timescale 1ns / 1ps
module cml_buffer (
    input  wire a,
    input  wire a_n,
    output wire z,
    output wire z_n,
    input  wire ib,
    inout  wire vdd,
    inout  wire vss
);

    assign z   = a & !a_n;
    assign z_n = a_n & !a;

    // typ_1p2V_3p3V_25C at 0.01 ns and 0.02 pF
    specify
        (a => z) = (0.013, 0.016);
        (a_n => z) = (0.013, 0.016);
        (a => z_n) = (0.013, 0.016);
        (a_n => z_n) = (0.013, 0.016);
    endspecify

endmodule
