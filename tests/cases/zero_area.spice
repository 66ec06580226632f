* case_zero_area, test case in the form that signoff extract writes
.subckt case_zero_area Y A VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.001p ps=1.12u w=0.74u l=0.13u pre_layout=0
X1 Y A VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0 ps=1.5u w=1.12u l=0.13u pre_layout=0
X2 Y A VSS VSS sg13_lv_nmos ad=-0.01p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X3 Y A VDD VDD sg13_lv_pmos pd=2.92u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
.ends case_zero_area
