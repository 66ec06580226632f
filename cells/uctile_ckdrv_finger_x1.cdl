* uctile_ckdrv_finger_x1: clock driver slice for a 4-bit macro, last stages in finger style
* CKP follows CK through two inverters. CKN is CK inverted once by a last
* stage of half the size, which is slower by about the first inverter.
.SUBCKT uctile_ckdrv_finger_x1 CK CKP CKN VDD VSS
*.PININFO CK:I CKP:O CKN:O VDD:B VSS:B
* first inverter
MN1 CKB CK VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=2
MP1 CKB CK VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=2
* last stage of CKP, 1 NMOS and 1 PMOS units of two fingers
MNP0 CKP CKB VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MPP0 CKP CKB VDD VDD sg13_lv_pmos w=1.80u l=0.13u ng=2
* last stage of CKN, 1 NMOS and 1 PMOS units of two fingers
MNN0 CKN CK VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=2
MPN0 CKN CK VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=2
.ENDS
