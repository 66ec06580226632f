// Uctile bit slice
`timescale 1ns/1ps
`celldefine
module uctile_dff (D, CKP, CKN, Q, VDD, VSS);
    input D;
    input CKP;
    input CKN;
    output reg Q;
    inout VDD;
    inout VSS;

    // Capture D on the rising edge of CKP
    always @(posedge CKP)
        Q <= D;

    // Timing from uctile_typ_1p20V_25C.lib, written by char/specify.tcl
    specify
        (posedge CKP => (Q +: D)) = (0.213, 0.248);
        $setuphold(posedge CKP, posedge D, 0.470, -0.150);
        $setuphold(posedge CKP, negedge D, 0.360, -0.090);
        $width(posedge CKP, 0.180);
        $width(negedge CKP, 0.300);
    endspecify
    // End of generated timing
endmodule
`endcelldefine
