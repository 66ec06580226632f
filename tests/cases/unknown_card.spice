* case_unknown_card, a dot card the reader does not know
.include models.lib
.subckt case_unknown_card Y A VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
.ends case_unknown_card
