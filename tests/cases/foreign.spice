* case_foreign, an instance of a subcircuit that is not a kit MOS device
.subckt case_foreign Y A VDD VSS
X0 Y A VDD VSS sg13g2_inv_1
.ends case_foreign
