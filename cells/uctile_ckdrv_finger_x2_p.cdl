* uctile_ckdrv_finger_x2_p: last stage of CKP of a clock driver, PMOS W 3.6 um L 0.13 um,
* finger style, 2 units of two 0.90 um fingers
.SUBCKT uctile_ckdrv_finger_x2_p G D VDD
*.PININFO G:I D:B VDD:B
MP0 D G VDD VDD sg13_lv_pmos w=1.80u l=0.13u ng=2
MP1 D G VDD VDD sg13_lv_pmos w=1.80u l=0.13u ng=2
.ENDS
