// A TriOut and an InOut pad of sg13g2_io closed into a loop over one board net, with kit standard cells.
module pad_ring (
    input  wire clk,
    input  wire reset_n,
    input  wire data_in,
    input  wire enable_in,
    inout  wire board,
    output wire captured
);

    wire data_q;
    wire enable_q;
    wire c2p;
    wire c2p_en;
    wire low;
    wire p2c;
    wire d;

    // LAUNCH
    sg13g2_dfrbp_1 launch_data (.CLK(clk), .D(data_in), .RESET_B(reset_n), .Q(data_q), .Q_N());
    sg13g2_dfrbp_1 launch_enable (.CLK(clk), .D(enable_in), .RESET_B(reset_n), .Q(enable_q), .Q_N());
    sg13g2_buf_4 data_buffer (.A(data_q), .X(c2p));
    sg13g2_buf_4 enable_buffer (.A(enable_q), .X(c2p_en));

    // PADS
    sg13g2_IOPadTriOut16mA driver (.c2p(c2p), .c2p_en(c2p_en), .pad(board));
    sg13g2_tielo receiver_off (.L_LO(low));
    sg13g2_IOPadInOut16mA receiver (.c2p(low), .c2p_en(low), .pad(board), .p2c(p2c));

    // CAPTURE
    sg13g2_buf_1 input_buffer (.A(p2c), .X(d));
    sg13g2_dfrbp_1 capture (.CLK(clk), .D(d), .RESET_B(reset_n), .Q(captured), .Q_N());

endmodule
