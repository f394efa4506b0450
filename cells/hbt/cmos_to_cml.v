// CMOS to CML converter: the pair z, z_n follows a.
`timescale 1ns / 1ps
module cmos_to_cml (
    input  wire a,
    output wire z,
    output wire z_n,
    input  wire ib,
    inout  wire vdd,
    inout  wire vss
);

    assign z   = a;
    assign z_n = !a;

    // typ_1p2V_3p3V_25C at 0.24 ns and 0.02 pF, which also lies in the slow_1p08V_3p0V_125C tables' range
    specify
        (a => z) = (0.044, 0.187);
        (a => z_n) = (0.138, 0.173);
    endspecify

endmodule
