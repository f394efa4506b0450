// CMOS to CML converter: the pair z, z_n follows a.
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

endmodule
