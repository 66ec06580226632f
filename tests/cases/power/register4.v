// Four-bit register of uctile slices
module register4 (CK, D, Q);
    input CK;
    input [3:0] D;
    output [3:0] Q;

    // Bit slices on the clock, without VDD and VSS, which are not pins of
    // the Liberty cell
    uctile_dff bit0 (.D(D[0]), .CK(CK), .Q(Q[0]));
    uctile_dff bit1 (.D(D[1]), .CK(CK), .Q(Q[1]));
    uctile_dff bit2 (.D(D[2]), .CK(CK), .Q(Q[2]));
    uctile_dff bit3 (.D(D[3]), .CK(CK), .Q(Q[3]));
endmodule
