// CML buffer: z follows the pair a, a_n, and z_n is its complement.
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

endmodule
