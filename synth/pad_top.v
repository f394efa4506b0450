// A bidirectional pad whose input, gated by a core input, drives a three-state pad.
module pad_top (
    input  wire a,
    input  wire enable,
    inout  wire pad_io,
    output wire pad
);

    wire from_pad;
    wire data;

    sg13g2_IOPadInOut16mA bidirectional (
        .c2p    (a),
        .c2p_en (enable),
        .pad    (pad_io),
        .p2c    (from_pad)
    );

    assign data = a & from_pad;

    sg13g2_IOPadTriOut16mA driver (
        .c2p    (data),
        .c2p_en (enable),
        .pad    (pad)
    );

endmodule
