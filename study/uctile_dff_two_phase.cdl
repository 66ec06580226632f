* uctile_dff_two_phase: the two-phase C2MOS bit slice, kept for the latch study
* This was the schematic of uctile_dff until the single-phase slice replaced
* it. It is not a product cell.
* CKP follows CK and CKN is its complement. Both latches use clocked
* inverters with 0.15 um clock devices; D and Q are buffered by inverters.
.SUBCKT uctile_dff_two_phase D CKP CKN Q VDD VSS
*.PININFO D:I CKP:I CKN:I Q:O VDD:B VSS:B
* input inverter
MN1 DN D VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MP1 DN D VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
* master input, transparent while CKP is low
MNC1C M CKN C1N VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
MNC1D C1N DN VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MPC1C M CKP C1P VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
MPC1D C1P DN VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
* master feedback, holding while CKP is high
MNF1C M CKP F1N VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
MNF1D F1N MB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MPF1C M CKN F1P VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
MPF1D F1P MB VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MN2 MB M VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MP2 MB M VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
* slave input, transparent while CKP is high
MNC2C S CKP C2N VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
MNC2D C2N M VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MPC2C S CKN C2P VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
MPC2D C2P M VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
* slave feedback, holding while CKP is low
MNF2C S CKN F2N VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
MNF2D F2N SB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MPF2C S CKP F2P VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
MPF2D F2P SB VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MN3 SB S VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MP3 SB S VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
* output inverter
MN4 Q S VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MP4 Q S VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
.ENDS uctile_dff_two_phase
