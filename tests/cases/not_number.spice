* case_not_number, a parameter whose value is not a number
.subckt case_not_number Y A VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=lmin pre_layout=0
.ends case_not_number
