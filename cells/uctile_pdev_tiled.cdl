* uctile_pdev_tiled: test device, PMOS W 8 um L 0.13 um, tiled style,
* eight units of two 0.5 um fingers
.SUBCKT uctile_pdev_tiled G D VDD
*.PININFO G:I D:B VDD:B
MP0 D G VDD VDD sg13_lv_pmos w=1u l=0.13u ng=2
MP1 D G VDD VDD sg13_lv_pmos w=1u l=0.13u ng=2
MP2 D G VDD VDD sg13_lv_pmos w=1u l=0.13u ng=2
MP3 D G VDD VDD sg13_lv_pmos w=1u l=0.13u ng=2
MP4 D G VDD VDD sg13_lv_pmos w=1u l=0.13u ng=2
MP5 D G VDD VDD sg13_lv_pmos w=1u l=0.13u ng=2
MP6 D G VDD VDD sg13_lv_pmos w=1u l=0.13u ng=2
MP7 D G VDD VDD sg13_lv_pmos w=1u l=0.13u ng=2
.ENDS
