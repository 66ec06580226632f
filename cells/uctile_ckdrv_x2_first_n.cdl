* uctile_ckdrv_x2_first_n: first inverter of a clock driver, NMOS W 1.2 um L 0.13 um,
* finger style, 1 unit of two 0.60 um fingers
.SUBCKT uctile_ckdrv_x2_first_n G D VSS
*.PININFO G:I D:B VSS:B
MN0 D G VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
.ENDS
