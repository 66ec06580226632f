* case_short_capacitor, a capacitor with one net
.subckt case_short_capacitor Y A VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
Cw0 A 1.1028e-16
.ends case_short_capacitor
