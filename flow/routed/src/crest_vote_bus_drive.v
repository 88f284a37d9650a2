// ==============================================================================
// crest_vote_bus_drive.v  sixteen three-state drivers on a 4-bit bus
// ==============================================================================

// Written structurally because the flow's synthesis refuses a net with more
// than one driver. It is added to the netlist after synthesis.

module crest_vote_bus_drive (
    input  wire [15:0] agreed,
    input  wire [3:0]  turn,
    output wire [3:0]  bus
);
    crt_rdz_x2 source0_bit0 (.A(agreed[ 0]), .OE(turn[0]), .Z(bus[0]));
    crt_rdz_x2 source0_bit1 (.A(agreed[ 1]), .OE(turn[0]), .Z(bus[1]));
    crt_rdz_x2 source0_bit2 (.A(agreed[ 2]), .OE(turn[0]), .Z(bus[2]));
    crt_rdz_x2 source0_bit3 (.A(agreed[ 3]), .OE(turn[0]), .Z(bus[3]));

    crt_rdz_x2 source1_bit0 (.A(agreed[ 4]), .OE(turn[1]), .Z(bus[0]));
    crt_rdz_x2 source1_bit1 (.A(agreed[ 5]), .OE(turn[1]), .Z(bus[1]));
    crt_rdz_x2 source1_bit2 (.A(agreed[ 6]), .OE(turn[1]), .Z(bus[2]));
    crt_rdz_x2 source1_bit3 (.A(agreed[ 7]), .OE(turn[1]), .Z(bus[3]));

    crt_rdz_x2 source2_bit0 (.A(agreed[ 8]), .OE(turn[2]), .Z(bus[0]));
    crt_rdz_x2 source2_bit1 (.A(agreed[ 9]), .OE(turn[2]), .Z(bus[1]));
    crt_rdz_x2 source2_bit2 (.A(agreed[10]), .OE(turn[2]), .Z(bus[2]));
    crt_rdz_x2 source2_bit3 (.A(agreed[11]), .OE(turn[2]), .Z(bus[3]));

    crt_rdz_x2 source3_bit0 (.A(agreed[12]), .OE(turn[3]), .Z(bus[0]));
    crt_rdz_x2 source3_bit1 (.A(agreed[13]), .OE(turn[3]), .Z(bus[1]));
    crt_rdz_x2 source3_bit2 (.A(agreed[14]), .OE(turn[3]), .Z(bus[2]));
    crt_rdz_x2 source3_bit3 (.A(agreed[15]), .OE(turn[3]), .Z(bus[3]));

endmodule
