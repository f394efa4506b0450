// One three-state pad driven by an AND of two core inputs.
module pad_top (
    input  wire a,
    input  wire b,
    input  wire enable,
    output wire pad
);

    wire data;

    assign data = a & b;

    sg13g2_IOPadTriOut16mA driver (
        .c2p    (data),
        .c2p_en (enable),
        .pad    (pad)
    );

endmodule
