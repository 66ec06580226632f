* uctile_ckdrv_finger_x2_n: last stage of CKP of a clock driver, NMOS W 2.4 um L 0.13 um,
* finger style, 2 units of two 0.60 um fingers
.SUBCKT uctile_ckdrv_finger_x2_n G D VSS
*.PININFO G:I D:B VSS:B
MN0 D G VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN1 D G VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
.ENDS
