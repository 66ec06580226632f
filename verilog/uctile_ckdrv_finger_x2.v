// Uctile clock driver slice, finger style, for a 8-bit macro
`timescale 1ns/1ps
`celldefine
module uctile_ckdrv_finger_x2 (CK, CKP, CKN, VDD, VSS);
    input CK;
    output CKP;
    output CKN;
    inout VDD;
    inout VSS;

    // CKP follows CK and CKN is its complement
    buf (CKP, CK);
    not (CKN, CK);

    // Timing from uctile_typ_1p20V_25C.lib, written by char/specify.tcl
    specify
        (CK => CKP) = (0.095, 0.099);
        (CK => CKN) = (0.076, 0.071);
    endspecify
    // End of generated timing
endmodule
`endcelldefine
