* uctile_ckdrv_x2_first_p: first inverter of a clock driver, PMOS W 1.8 um L 0.13 um,
* finger style, 1 unit of two 0.90 um fingers
.SUBCKT uctile_ckdrv_x2_first_p G D VDD
*.PININFO G:I D:B VDD:B
MP0 D G VDD VDD sg13_lv_pmos w=1.80u l=0.13u ng=2
.ENDS
