// Four-bit register of uctile slices
module register4 (CK, D, Q);
    input CK;
    input [3:0] D;
    output [3:0] Q;
    wire CKP;
    wire CKN;

    // Clock driver and bit slices, without VDD and VSS, which are not
    // pins of the Liberty cells
    uctile_ckdrv_finger_x1 driver (.CK(CK), .CKP(CKP), .CKN(CKN));
    uctile_dff bit0 (.D(D[0]), .CKP(CKP), .CKN(CKN), .Q(Q[0]));
    uctile_dff bit1 (.D(D[1]), .CKP(CKP), .CKN(CKN), .Q(Q[1]));
    uctile_dff bit2 (.D(D[2]), .CKP(CKP), .CKN(CKN), .Q(Q[2]));
    uctile_dff bit3 (.D(D[3]), .CKP(CKP), .CKN(CKN), .Q(Q[3]));
endmodule
