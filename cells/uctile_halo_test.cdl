* uctile_halo_test: rail-halo test cell, an NMOS of W 2.4 um L 0.13 um in
* four finger-style units of two 0.30 um fingers on the VSS rail, with three
* Metal2 and Metal3 lines beside the rail that join nothing, and a bit
* slice on the same VSS rail whose inputs and output join nothing
.SUBCKT uctile_halo_test G D VSS UP3 DN2 DN3 VDD
*.PININFO G:I D:B VSS:B UP3:B DN2:B DN3:B VDD:B
X0 BIT_D BIT_CK BIT_Q VDD VSS uctile_dff
MN0 D G VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=2
MN1 D G VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=2
MN2 D G VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=2
MN3 D G VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=2
.ENDS
