// Uctile bit slice
`timescale 1ns/1ps
`celldefine
module uctile_dff (D, CK, Q, VDD, VSS);
    input D;
    input CK;
    output reg Q;
    inout VDD;
    inout VSS;

    // Capture D on the rising edge of CK
    always @(posedge CK)
        Q <= D;

    // Timing from uctile_typ_1p20V_25C.lib, written by char/specify.tcl
    specify
        (posedge CK => (Q +: D)) = (0.247, 0.285);
        $setuphold(posedge CK, posedge D, 0.260, 0.060);
        $setuphold(posedge CK, negedge D, 0.470, -0.170);
        $width(posedge CK, 0.220);
        $width(negedge CK, 0.310);
    endspecify
    // End of generated timing
endmodule
`endcelldefine
