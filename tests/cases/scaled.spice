* case_scaled, in the form that Magic writes with ext2spice scale on
.option scale=5n
X0 Y A VSS VSS sg13_lv_nmos ad=10.064n pd=0.432m as=10.064n ps=0.432m w=148 l=26
