* uctile_pdev_finger: test device, PMOS W 8 um L 0.13 um, finger style,
* four units of two 1 um fingers
.SUBCKT uctile_pdev_finger G D VDD
*.PININFO G:I D:B VDD:B
MP0 D G VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2
MP1 D G VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2
MP2 D G VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2
MP3 D G VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2
.ENDS
