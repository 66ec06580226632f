* case_exchanged, test case in the form that signoff extract writes
.subckt case_exchanged Z W A B VDD VSS
X0 Z A VSS VSS sg13_lv_nmos ad=0.3p pd=2.4u as=0.1p ps=1u w=0.74u l=0.13u pre_layout=0
X1 VDD A Z VDD sg13_lv_pmos ad=0.05p pd=0.6u as=0.4p ps=2.9u w=1.12u l=0.13u pre_layout=0
X2 W Z VSS VSS sg13_lv_nmos ad=0.2p pd=1.9u as=0.02p ps=0.5u w=0.74u l=0.13u pre_layout=0
X3 VSS B W VSS sg13_lv_nmos ad=0.01p pd=0.3u as=0.07p ps=0.8u w=0.74u l=0.13u m=2
Cw0 Z W 2.5e-16
.ends case_exchanged
