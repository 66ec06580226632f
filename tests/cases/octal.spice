* case_octal, a width with a leading zero
.subckt case_octal Y A VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=074u l=0.13u pre_layout=0
.ends case_octal
