* case_wiring_only, a subcircuit of wiring without devices
.subckt case_wiring_only Y A VDD VSS
Cw0 A VDD 1.1028e-16
.ends case_wiring_only
