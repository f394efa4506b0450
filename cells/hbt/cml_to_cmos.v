// CML to CMOS converter: y follows the pair a, a_n at full swing.
`timescale 1ns / 1ps
module cml_to_cmos (
    input  wire a,
    input  wire a_n,
    output wire y,
    input  wire ib,
    inout  wire vdd,
    inout  wire vss
);

    assign y = a & !a_n;

    // typ_1p2V_3p3V_25C at 0.02 ns and 0.005 pF
    specify
        (a => y) = (0.275, 0.300);
        (a_n => y) = (0.275, 0.300);
    endspecify

endmodule
