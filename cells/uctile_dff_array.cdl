* uctile_dff_array: four bit slices in two rows
* Row 0 holds bits 0 and 1 on CK0, row 1 bits 2 and 3 on CK1. The
* subcircuit uctile_dff is cells/uctile_dff.cdl.
.SUBCKT uctile_dff_array CK0 CK1 D0 D1 D2 D3 Q0 Q1 Q2 Q3 VDD VSS
*.PININFO CK0:I CK1:I D0:I D1:I D2:I D3:I Q0:O Q1:O Q2:O Q3:O VDD:B VSS:B
X0 D0 CK0 Q0 VDD VSS uctile_dff
X1 D1 CK0 Q1 VDD VSS uctile_dff
X2 D2 CK1 Q2 VDD VSS uctile_dff
X3 D3 CK1 Q3 VDD VSS uctile_dff
.ENDS uctile_dff_array
