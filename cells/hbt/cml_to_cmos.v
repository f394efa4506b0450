// CML to CMOS converter: y follows the pair a, a_n at full swing.
module cml_to_cmos (
    input  wire a,
    input  wire a_n,
    output wire y,
    input  wire ib,
    inout  wire vdd,
    inout  wire vss
);

    assign y = a & !a_n;

endmodule
