// Uctile bit slice without timing, the model that tests/specify.test places a block in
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
endmodule
`endcelldefine
