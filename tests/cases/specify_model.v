// Uctile bit slice without timing, the model that tests/specify.test places a block in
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
endmodule
`endcelldefine
