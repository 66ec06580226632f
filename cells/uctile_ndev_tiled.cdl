* uctile_ndev_tiled: test device, NMOS W 3.84 um L 0.13 um, tiled style,
* four units of two 0.48 um fingers, two on each side of the VSS rail
.SUBCKT uctile_ndev_tiled G D VSS
*.PININFO G:I D:B VSS:B
MN0 D G VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=2
MN1 D G VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=2
MN2 D G VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=2
MN3 D G VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=2
.ENDS
