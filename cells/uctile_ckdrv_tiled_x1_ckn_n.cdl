* uctile_ckdrv_tiled_x1_ckn_n: last stage of CKN of a clock driver, NMOS W 0.6 um L 0.13 um,
* tiled style, 1 unit of two 0.30 um fingers
.SUBCKT uctile_ckdrv_tiled_x1_ckn_n G D VSS
*.PININFO G:I D:B VSS:B
MN0 D G VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=2
.ENDS
