* case_overflow, a width that overflows to Inf
.subckt case_overflow Y A VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=1e400u l=0.13u pre_layout=0
.ends case_overflow
