* uctile_ndev_finger: test device, NMOS W 3.84 um L 0.13 um, finger style,
* two units of two 0.96 um fingers, one drain strip in each unit
.SUBCKT uctile_ndev_finger G D VSS
*.PININFO G:I D:B VSS:B
MN0 D G VSS VSS sg13_lv_nmos w=1.92u l=0.13u ng=2
MN1 D G VSS VSS sg13_lv_nmos w=1.92u l=0.13u ng=2
.ENDS
