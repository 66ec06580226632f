* uctile_ckdrv_tiled_x2_ckn_p: last stage of CKN of a clock driver, PMOS W 1.8 um L 0.13 um,
* tiled style, 2 units of two 0.45 um fingers
.SUBCKT uctile_ckdrv_tiled_x2_ckn_p G D VDD
*.PININFO G:I D:B VDD:B
MP0 D G VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=2
MP1 D G VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=2
.ENDS
